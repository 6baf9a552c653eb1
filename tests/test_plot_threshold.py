# ---------------------------------------------------------------------------
# test_plot_threshold.py  Tests of the threshold plot's table reading
# ---------------------------------------------------------------------------

import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))

import plot_threshold  # noqa: E402


def table(tmp_path, values, extra=""):
    path = tmp_path / "rx14_tt.par"
    path.write_text("format = rx14-model-1\n" + extra
                    + "thr_trip_v = " + " ".join(f"{value:.6e}" for value in values) + "\n")
    return path


def test_trip_in_millivolts(tmp_path):
    values = 0.002 + 0.0015 * np.arange(256)
    trip = plot_threshold.read_trip(table(tmp_path, values))
    assert trip[0] == pytest.approx(2.0)
    assert trip[255] == pytest.approx(384.5)


def test_largest_step_and_rise():
    trip = np.arange(256) * 1.5
    trip[100:] += 0.6
    assert plot_threshold.steps(trip) == (pytest.approx(2.1), True)
    trip[200] -= 3.0
    largest, rising = plot_threshold.steps(trip)
    assert largest == pytest.approx(4.5)
    assert not rising


@pytest.mark.parametrize("count", [64, 255, 257])
def test_wrong_count_fails(tmp_path, count):
    with pytest.raises(plot_threshold.TableError, match="not 256"):
        plot_threshold.read_trip(table(tmp_path, np.zeros(count)))


def test_missing_repeated_or_garbled_table_fails(tmp_path):
    with pytest.raises(plot_threshold.TableError):
        plot_threshold.read_trip(tmp_path / "none.par")
    path = table(tmp_path, np.zeros(256), extra="thr_trip_v = 1 2\n")
    with pytest.raises(plot_threshold.TableError, match="found 2"):
        plot_threshold.read_trip(path)
    path.write_text("thr_trip_v = " + "1.0 " * 255 + "x\n")
    with pytest.raises(plot_threshold.TableError, match="parse"):
        plot_threshold.read_trip(path)
