# ---------------------------------------------------------------------------
# test_tx.py  Tests of the NRZ transmitter waveform
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from rx14.tx import pwl_points, write_pwl

UI = 1 / 14e9
EDGE = 20e-12
START = 1e-9
SWING = 1.6
VCM = 0.45
BITS = [1, 0, 0, 1, 1, 1, 0, 1]


def waveform(points, time):
    """Interpolate vp and vn of the PWL corners."""
    table = np.array(points)
    return np.interp(time, table[:, 0], table[:, 1]), np.interp(time, table[:, 0], table[:, 2])


@pytest.fixture
def points():
    return pwl_points(BITS, UI, START, SWING, EDGE, VCM)


def test_levels_at_bit_centres(points):
    centres = START + (np.arange(len(BITS)) + 0.5) * UI
    vp, vn = waveform(points, centres)
    expected = np.where(np.array(BITS) == 1, 0.8, -0.8)
    assert np.allclose(vp - vn, expected, atol=1e-12)
    assert np.allclose((vp + vn) / 2, VCM, atol=1e-12)


def test_zero_differential_before_start(points):
    time = np.linspace(0, START, 50)
    vp, vn = waveform(points, time)
    assert np.allclose(vp, VCM) and np.allclose(vn, VCM)
    assert points[0][0] == 0.0


def test_edges_cross_zero_on_bit_boundaries(points):
    time = np.linspace(START - UI / 4, START + len(BITS) * UI, 200001)
    vp, vn = waveform(points, time)
    difference = vp - vn
    sign = np.signbit(difference[1:]) != np.signbit(difference[:-1])
    crossings = time[1:][sign]

    expected = START + np.array([1, 3, 6, 7]) * UI
    assert len(crossings) == len(expected)
    assert np.allclose(crossings, expected, atol=0.05e-12)


def test_first_edge_leaves_zero_at_start(points):
    ramp = EDGE / 0.6
    vp, vn = waveform(points, np.array([START, START + ramp / 4, START + ramp / 2]))
    assert np.allclose(vp - vn, [0.0, 0.4, 0.8], atol=1e-12)


def test_edge_2080_time(points):
    boundary = START + 1 * UI
    time = np.linspace(boundary - UI / 2, boundary + UI / 2, 100001)
    vp, vn = waveform(points, time)
    difference = vp - vn
    at_80 = time[np.argmax(difference <= 0.8 - 0.2 * 1.6)]
    at_20 = time[np.argmax(difference <= 0.8 - 0.8 * 1.6)]
    assert at_20 - at_80 == pytest.approx(EDGE, abs=0.01e-12)


def test_ends_on_last_bit(points):
    assert points[-1][0] == pytest.approx(START + len(BITS) * UI)
    assert points[-1][1] - points[-1][2] == pytest.approx(0.8)
    times = [point[0] for point in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_write_pwl(tmp_path, points):
    path = tmp_path / "tx.inc"
    write_pwl(path, points)
    text = path.read_text()
    assert text.startswith("VTXP txp_open 0 pwl(")
    assert "VTXN txn_open 0 pwl(" in text

    # Read the corners back
    sources = text.split("VTXN")
    for block, column in ((sources[0], 1), (sources[1], 2)):
        rows = [line.split()[1:] for line in block.splitlines() if line.startswith("+ ") and
                len(line.split()) == 3]
        values = np.array(rows, dtype=float)
        assert np.allclose(values[:, 0], [point[0] for point in points], rtol=1e-11, atol=0)
        assert np.allclose(values[:, 1], [point[column] for point in points], atol=1e-9)


@pytest.mark.parametrize("arguments", [
    ([], UI, START, SWING, EDGE, VCM),
    ([1, 2, 0], UI, START, SWING, EDGE, VCM),
    ([1, 0], -UI, START, SWING, EDGE, VCM),
    ([1, 0], UI, 0.0, SWING, EDGE, VCM),
    ([1, 0], UI, START, 0.0, EDGE, VCM),
    ([1, 0], UI, START, SWING, 0.6 * UI, VCM),
    ([1, 0], UI, START, SWING, EDGE, float("nan")),
])
def test_bad_arguments_raise(arguments):
    with pytest.raises(ValueError):
        pwl_points(*arguments)


def test_write_pwl_rejects_bad_points(tmp_path):
    with pytest.raises(ValueError):
        write_pwl(tmp_path / "a.inc", [(0.0, 0.45, 0.45), (0.0, 0.5, 0.4)])
    with pytest.raises(ValueError):
        write_pwl(tmp_path / "b.inc", [(0.0, 0.45, 0.45)])
    with pytest.raises(ValueError):
        write_pwl(tmp_path / "c.inc", [(0.0, 0.45), (1e-9, 0.5)])
