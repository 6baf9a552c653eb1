# ---------------------------------------------------------------------------
# test_cal_leak.py  Tests of the CAL leak measurement
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import cal_leak  # noqa: E402

CASES  = ROOT / "tests" / "cases"
UI     = cal_leak.UI
PERIOD = 127 * UI
STEP   = 1e-12
START  = 1e-9


def grid(stop=START + PERIOD + 1e-9):
    return np.arange(0.0, stop, STEP)


# ---------------------------------------------------------------------------
# Swing over a window
# ---------------------------------------------------------------------------

def test_sine_swing():
    time = grid()
    values = 0.1 + 0.4e-3 * np.sin(2 * np.pi * 3.5e9 * time)
    peak_to_peak, excursion = cal_leak.window_swing(time, values, START, START + PERIOD)
    assert peak_to_peak == pytest.approx(0.8e-3, rel=0.01)
    assert excursion == pytest.approx(0.4e-3, rel=0.02)


def test_square_swing_from_its_mean():
    # A quarter-duty pulse sits three quarters of its height from its mean,
    # which half the peak-to-peak would miss.
    time = grid()
    phase = (time / (4 * UI)) % 1.0
    values = np.where(phase < 0.25, 1e-3, 0.0)
    peak_to_peak, excursion = cal_leak.window_swing(time, values, START, START + PERIOD)
    assert peak_to_peak == pytest.approx(1e-3, rel=1e-6)
    assert excursion == pytest.approx(0.75e-3, rel=0.02)

    low, low_excursion = cal_leak.window_swing(time, -values, START, START + PERIOD)
    assert low == pytest.approx(peak_to_peak)
    assert low_excursion == pytest.approx(excursion)


def test_swing_ignores_outside_window():
    time = grid()
    values = 0.2e-3 * np.sin(2 * np.pi * 3.5e9 * time)
    values[time < START] += 50e-3
    values[time > START + PERIOD + 10e-12] -= 50e-3
    peak_to_peak, _ = cal_leak.window_swing(time, values, START, START + PERIOD)
    assert peak_to_peak == pytest.approx(0.4e-3, rel=0.01)


def test_short_window_fails():
    time = grid()
    values = np.zeros_like(time)
    with pytest.raises(ValueError, match="shorter than one PRBS7 period"):
        cal_leak.window_swing(time, values, START, START + 126 * UI)


def test_window_past_the_run_fails():
    time = grid(START + PERIOD / 2)
    with pytest.raises(ValueError, match="outside"):
        cal_leak.window_swing(time, np.zeros_like(time), START, START + PERIOD)


def test_nan_fails():
    time = grid()
    values = np.zeros_like(time)
    values[len(values) // 2] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        cal_leak.window_swing(time, values, START, START + PERIOD)


# ---------------------------------------------------------------------------
# Worse summer
# ---------------------------------------------------------------------------

def test_worse_summer_in_both_orders():
    even = (0.9e-3, 0.5e-3)
    odd = (0.6e-3, 0.3e-3)
    assert cal_leak.worst_summer({"sume": even, "sumo": odd}) == ("sume", even)
    assert cal_leak.worst_summer({"sumo": odd, "sume": even}) == ("sume", even)
    assert cal_leak.worst_summer({"sume": odd, "sumo": even}) == ("sumo", even)
    assert cal_leak.worst_summer({"sumo": even, "sume": odd}) == ("sumo", even)


def test_no_summer_fails():
    with pytest.raises(ValueError):
        cal_leak.worst_summer({})


# ---------------------------------------------------------------------------
# Whole measurement on a waveform file
# ---------------------------------------------------------------------------

ARRIVAL = 2.7e-9


def write_run(path, stop, even_mv, odd_mv):
    """Pads that start a 700 mVppd pattern at ARRIVAL, summers that settle after it."""
    time = np.arange(0.0, stop, STEP)
    started = time > ARRIVAL
    pattern = np.where(((time - ARRIVAL) / UI).astype(int) % 3 == 0, 0.35, -0.35)
    vin = np.where(started, pattern, 0.0)
    tone = np.sin(2 * np.pi * 3.5e9 * time)
    spike = np.where((time > ARRIVAL) & (time < ARRIVAL + 5 * UI), 40e-3, 0.0)
    sume = even_mv * 1e-3 * tone * started + spike
    sumo = odd_mv * 1e-3 * tone * started - spike
    columns = np.column_stack([time, vin, 0.9 * vin, 0.1 * vin, sume, sumo])
    np.savetxt(path, columns, header="time vin short gout sume sumo", comments="")
    return path


def full_run_stop():
    return ARRIVAL + (cal_leak.SETTLE_BITS + 127 + 2) * UI


def test_measure_picks_odd(tmp_path):
    path = write_run(tmp_path / "run.dat", full_run_stop(), even_mv=0.3, odd_mv=0.45)
    figures = cal_leak.measure(path)
    assert figures["pad_mvpp"] == pytest.approx(700.0, rel=1e-3)
    assert figures["leak_mvpp"] == pytest.approx(0.9, rel=0.01)
    assert figures["leak_mv"] == pytest.approx(0.45, rel=0.02)
    assert figures["leak_even_mvpp"] == pytest.approx(0.6, rel=0.01)
    assert figures["leak_odd"] == 1


def test_measure_picks_even(tmp_path):
    path = write_run(tmp_path / "run.dat", full_run_stop(), even_mv=0.45, odd_mv=0.3)
    figures = cal_leak.measure(path)
    assert figures["leak_mvpp"] == pytest.approx(0.9, rel=0.01)
    assert figures["leak_odd"] == 0


def test_run_shorter_than_a_period_fails(tmp_path):
    path = write_run(tmp_path / "run.dat", ARRIVAL + 100 * UI, even_mv=0.3, odd_mv=0.3)
    with pytest.raises(ValueError, match="run ends"):
        cal_leak.measure(path)


def test_quiet_pads_fail(tmp_path):
    time = np.arange(0.0, full_run_stop(), STEP)
    zero = np.zeros_like(time)
    columns = np.column_stack([time, zero, zero, zero, zero, zero])
    path = tmp_path / "run.dat"
    np.savetxt(path, columns, header="time vin short gout sume sumo", comments="")
    with pytest.raises(ValueError, match="no data reached the pads"):
        cal_leak.measure(path)


def test_garbled_file_fails():
    with pytest.raises(ValueError, match="non-numeric"):
        cal_leak.measure(CASES / "cal_leak_garbled.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        cal_leak.measure(tmp_path / "absent.dat")


def test_missing_summer_fails(tmp_path):
    time = np.arange(0.0, full_run_stop(), STEP)
    columns = np.column_stack([time, np.zeros_like(time)])
    path = tmp_path / "run.dat"
    np.savetxt(path, columns, header="time vin", comments="")
    with pytest.raises(ValueError, match="not in"):
        cal_leak.measure(path)
