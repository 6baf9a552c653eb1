# ---------------------------------------------------------------------------
# test_energy.py  Tests of the energy per bit
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from rx14.energy import energy_pj_per_bit

RATE = 14e9


def test_constant_current():
    time = np.linspace(0, 2e-9, 201)
    current = np.full_like(time, -14.5e-3)
    energy = energy_pj_per_bit(time, current, 0.7, 0.5e-9, 1.5e-9, RATE)
    assert energy == pytest.approx(0.725, rel=1e-9)


def test_window_between_samples():
    time = np.array([0.0, 1e-9])
    current = np.array([-1e-3, -3e-3])
    assert energy_pj_per_bit(time, current, 0.7, 0.25e-9, 0.75e-9, RATE) == pytest.approx(0.1)
    assert energy_pj_per_bit(time, current, 0.7, 0.0, 0.5e-9, RATE) == pytest.approx(0.075)


def test_pulsed_current():
    time = np.array([0.0, 1e-9, 1e-9 + 1e-15, 2e-9, 2e-9 + 1e-15, 4e-9])
    current = np.array([-4e-3, -4e-3, 0.0, 0.0, -4e-3, -4e-3])
    energy = energy_pj_per_bit(time, current, 0.7, 0.0, 2e-9, RATE)
    assert energy == pytest.approx(0.7 * 2e-3 / RATE * 1e12, rel=1e-5)


def test_wrong_sign_raises():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="not positive"):
        energy_pj_per_bit(time, np.full_like(time, 2e-3), 0.7, 0.0, 1e-9, RATE)
    with pytest.raises(ValueError, match="not positive"):
        energy_pj_per_bit(time, np.zeros_like(time), 0.7, 0.0, 1e-9, RATE)


@pytest.mark.parametrize("t0, t1, vdd, rate", [
    (-0.1e-9, 1e-9, 0.7, RATE),
    (0.0, 1.1e-9, 0.7, RATE),
    (0.5e-9, 0.5e-9, 0.7, RATE),
    (0.6e-9, 0.5e-9, 0.7, RATE),
    (0.0, 1e-9, 0.0, RATE),
    (0.0, 1e-9, 0.7, 0.0),
    (0.0, np.nan, 0.7, RATE),
])
def test_bad_window_or_values_raise(t0, t1, vdd, rate):
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        energy_pj_per_bit(time, np.full_like(time, -1e-3), vdd, t0, t1, rate)


def test_garbled_data_raises():
    with pytest.raises(ValueError):
        energy_pj_per_bit([0.0, 1e-9, 0.5e-9], [-1e-3] * 3, 0.7, 0.0, 0.5e-9, RATE)
    with pytest.raises(ValueError):
        energy_pj_per_bit([0.0, 1e-9], [-1e-3], 0.7, 0.0, 0.5e-9, RATE)
    with pytest.raises(ValueError):
        energy_pj_per_bit([], [], 0.7, 0.0, 0.5e-9, RATE)
