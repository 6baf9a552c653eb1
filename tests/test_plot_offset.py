# ---------------------------------------------------------------------------
# test_plot_offset.py  Seed table reader of the offset histogram
# ---------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("plot_offset", ROOT / "tools" / "plot_offset.py")
plot = importlib.util.module_from_spec(spec)
sys.modules["plot_offset"] = plot
spec.loader.exec_module(plot)

HEAD = "# seed slicer code trip_mv res_tap0_mv res_tap24_mv res_tap48_mv res_tap63_mv\n"
ROWS = ("   1 even      0   -0.759   -0.825   -0.818   -0.803   -0.788\n"
        "   1 error     5   -0.411   -0.478   -0.470   -0.455   -0.440\n"
        "   1 odd       3    3.675   -0.933   -0.885   -0.803    6.500\n")


def write(tmp_path, text):
    path = tmp_path / "offset_seeds.txt"
    path.write_text(text)
    return path


def test_residuals_of_every_slicer_and_tap(tmp_path):
    residuals, seeds = plot.read_seeds(write(tmp_path, HEAD + ROWS))
    assert seeds == 1
    assert len(residuals) == 12
    assert max(abs(residuals)) == pytest.approx(6.5)
    assert min(residuals) == pytest.approx(-0.933)


@pytest.mark.parametrize("text", [
    ROWS,                                                   # no header
    HEAD + ROWS.replace("-0.885", "-0.8x5"),                # garbled value
    HEAD + ROWS.replace("odd ", "odds"),                    # unknown slicer
    HEAD + ROWS.splitlines(keepends=True)[0] + ROWS.splitlines(keepends=True)[1],   # odd slicer missing
    HEAD + ROWS + ROWS.splitlines(keepends=True)[0],        # a row twice
    HEAD + ROWS.replace("-0.788", "nan"),                   # not finite
    HEAD,                                                   # no rows
])
def test_bad_tables_fail(tmp_path, text):
    with pytest.raises(plot.SeedTableError):
        plot.read_seeds(write(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(plot.SeedTableError):
        plot.read_seeds(tmp_path / "none.txt")
