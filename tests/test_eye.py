# ---------------------------------------------------------------------------
# test_eye.py  Tests of edges, sampling and eye opening
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from rx14.eye import EyeResult, eye, falling_edges, rising_edges, sample, worst_eye
from rx14.prbs import prbs7

UI = 1 / 14e9
STEP = 0.1e-12


def jittered_nrz(bits, amplitude, ramp, jitter, preamble):
    """NRZ with linear edges, early by jitter on even boundaries, late on odd."""
    time = np.arange(0, preamble + (len(bits) + 1) * UI, STEP)
    corners_t = [0.0]
    corners_v = [amplitude if bits[0] else -amplitude]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            boundary = preamble + k * UI + (jitter if k % 2 else -jitter)
            corners_t += [boundary - ramp / 2, boundary + ramp / 2]
            corners_v += [corners_v[-1], -corners_v[-1]]
    corners_t.append(time[-1])
    corners_v.append(corners_v[-1])
    return time, np.interp(time, corners_t, corners_v)


def test_rising_and_falling_edges():
    time = np.linspace(0, 4e-9, 40001)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * 1e9 * time)
    rising = rising_edges(time, v, 0.5)
    falling = falling_edges(time, v, 0.5)
    phase = np.arcsin((0.5 - 0.35) / 0.3) / (2 * np.pi * 1e9)
    assert np.allclose(rising, phase + np.arange(4) * 1e-9, atol=0.02e-12)
    assert np.allclose(falling, 0.5e-9 - phase + np.arange(4) * 1e-9, atol=0.02e-12)


def test_edges_on_a_triangle():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(rising_edges(time, v, 0.25), [0.25, 2.25])
    assert np.allclose(falling_edges(time, v, 0.25), [1.75, 3.75])
    assert rising_edges(time, v, 2.0).size == 0


def test_sample_interpolates():
    time = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 0.7, 0.1])
    assert np.allclose(sample(time, v, [0.25e-9, 1.5e-9, 2e-9]), [0.175, 0.4, 0.1])


@pytest.mark.parametrize("instants", [[-1e-12], [2.001e-9], [np.nan], []])
def test_sample_outside_raises(instants):
    with pytest.raises(ValueError):
        sample([0.0, 1e-9, 2e-9], [0.0, 0.7, 0.1], instants)


@pytest.mark.parametrize("time, v", [
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0]),
])
def test_garbled_waveform_raises(time, v):
    with pytest.raises(ValueError):
        rising_edges(time, v, 0.5)


@pytest.mark.parametrize("offset", [10e-12, -10e-12])
def test_open_eye_with_known_centre(offset):
    bits = prbs7(127)
    preamble = 2 * UI
    time, v = jittered_nrz(bits, 0.1, 20e-12, 15e-12, preamble)

    # Sampling instants early by offset, so the centre sits at +offset
    centres = preamble + (np.arange(1, 126) + 0.5) * UI
    result = eye(time, v, centres - offset, bits[1:126], UI)
    assert result.height_mv == pytest.approx(200.0, abs=0.5)
    assert result.width_ui == pytest.approx((UI - 30e-12) / UI, abs=0.005)
    assert result.centre_ps == pytest.approx(offset * 1e12, abs=0.3)
    assert result.heights.shape == (141,)
    assert result.heights.max() == pytest.approx(200.0, abs=0.5)


def test_closed_eye_reports_best_tau():
    bits = np.array(prbs7(40))
    time = np.arange(0, 41 * UI, STEP)
    index = np.minimum((time / UI).astype(int), 39)
    centre = (index + 0.5) * UI
    shape = -0.01 - 1e9 * np.abs(time - centre - 5e-12)
    v = np.where(bits[index] == 1, shape, -shape)
    result = eye(time, v, (np.arange(1, 39) + 0.5) * UI, bits[1:39], UI)
    assert result.width_ui == 0.0
    assert result.height_mv == pytest.approx(-20.0, abs=0.6)
    assert result.centre_ps == pytest.approx(5.0, abs=0.3)


def test_eye_needs_ones_and_zeros():
    time = np.linspace(0, 1e-9, 1001)
    v = np.ones_like(time)
    with pytest.raises(ValueError, match="ones and zeros"):
        eye(time, v, [0.3e-9, 0.5e-9], [1, 1], UI)
    with pytest.raises(ValueError, match="ones and zeros"):
        eye(time, v, [0.3e-9, 0.5e-9], [0, 0], UI)


@pytest.mark.parametrize("instants, bits, ui, steps", [
    ([0.3e-9, 0.5e-9], [1, 0, 1], UI, 141),
    ([0.3e-9, 0.5e-9], [1, 2], UI, 141),
    ([0.3e-9, 0.5e-9], [1, 0], -UI, 141),
    ([0.3e-9, 0.5e-9], [1, 0], UI, 2),
    ([0.01e-9, 0.5e-9], [1, 0], UI, 141),
])
def test_bad_eye_input_raises(instants, bits, ui, steps):
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(ValueError):
        eye(time, np.sin(time * 1e10), instants, bits, ui, steps)


def test_worst_eye_in_both_orders():
    low = EyeResult(30.0, 0.6, 0.0, np.zeros(3))
    high = EyeResult(50.0, 0.4, 0.0, np.zeros(3))
    assert worst_eye([low, high]) is low
    assert worst_eye([high, low]) is low

    narrow = EyeResult(30.0, 0.5, 0.0, np.zeros(3))
    assert worst_eye([low, narrow]) is narrow
    assert worst_eye([narrow, low]) is narrow


def test_worst_eye_bad_input_raises():
    with pytest.raises(ValueError):
        worst_eye([])
    with pytest.raises(ValueError):
        worst_eye([EyeResult(30.0, 0.6, 0.0, np.zeros(3)), 25.0])
