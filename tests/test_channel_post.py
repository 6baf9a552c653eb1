# ---------------------------------------------------------------------------
# test_channel_post.py  Tests of the channel pulse measurement
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import channel_post as post  # noqa: E402

POLE_HZ    = 5e9
RAMP       = 33.33e-12
TOP        = 38.1e-12
AMPLITUDE  = 0.5
STEP_HZ    = 10e6
TOP_HZ     = 50e9
SAMPLE     = 0.25e-12
STOP       = 2e-9


# ---------------------------------------------------------------------------
# Single-pole RC with a trapezoid pulse
# ---------------------------------------------------------------------------

def trapezoid(time):
    slope = AMPLITUDE / RAMP
    ramp = lambda t: slope * np.clip(t, 0, None)
    return (ramp(time) - ramp(time - RAMP)
            - ramp(time - RAMP - TOP) + ramp(time - 2 * RAMP - TOP))


def rc_pulse(time):
    tau = 1 / (2 * np.pi * POLE_HZ)
    slope = AMPLITUDE / RAMP

    def ramp_response(t):
        t = np.clip(t, 0, None)
        return slope * (t - tau * (1 - np.exp(-t / tau)))

    return (ramp_response(time) - ramp_response(time - RAMP)
            - ramp_response(time - RAMP - TOP) + ramp_response(time - 2 * RAMP - TOP))


def rc_s21(frequency):
    return 1 / (1 + 1j * frequency / POLE_HZ)


def write_ac(folder, frequency, s21):
    lines = [" frequency  sdd21  sdd21"]
    lines += [f" {f:.10e} {s.real:.10e} {s.imag:.10e}" for f, s in zip(frequency, s21)]
    (folder / post.AC_FILE).write_text("\n".join(lines) + "\n")


def write_tran(folder, time, incident, output):
    lines = [" time  incident  output"]
    lines += [f" {t:.10e} {i:.10e} {o:.10e}" for t, i, o in zip(time, incident, output)]
    (folder / post.TRAN_FILE).write_text("\n".join(lines) + "\n")


@pytest.fixture
def rc_folder(tmp_path):
    frequency = np.arange(int(round(TOP_HZ / STEP_HZ)) + 1) * STEP_HZ
    time = np.arange(int(round(STOP / SAMPLE)) + 1) * SAMPLE
    write_ac(tmp_path, frequency, rc_s21(frequency))
    write_tran(tmp_path, time, trapezoid(time), rc_pulse(time))
    return tmp_path


# ---------------------------------------------------------------------------
# Known answer
# ---------------------------------------------------------------------------

def test_rc_pulse_matches_analytic(rc_folder):
    frequency, s21 = post.read_ac(rc_folder / post.AC_FILE)
    time, incident, output = post.read_tran(rc_folder / post.TRAN_FILE)
    grid, response = post.pulse_from_s21(frequency, s21, time, incident)

    expected = rc_pulse(grid[grid <= STOP])
    assert np.max(np.abs(response[grid <= STOP] - expected)) < 0.003 * np.max(expected)
    assert grid[np.argmax(response)] == pytest.approx(grid[np.argmax(expected)], abs=1e-12)
    assert post.measure(rc_folder) < 0.3


def test_doubled_s21_is_caught(rc_folder):
    frequency = np.arange(int(round(TOP_HZ / STEP_HZ)) + 1) * STEP_HZ
    write_ac(rc_folder, frequency, 2 * rc_s21(frequency))
    assert post.measure(rc_folder) > 40


def test_inverted_s21_is_caught(rc_folder):
    frequency = np.arange(int(round(TOP_HZ / STEP_HZ)) + 1) * STEP_HZ
    write_ac(rc_folder, frequency, -rc_s21(frequency))
    assert post.measure(rc_folder) > 150


def test_conjugate_s21_is_caught(rc_folder):
    # a conjugated S21 runs the pole backwards in time
    frequency = np.arange(int(round(TOP_HZ / STEP_HZ)) + 1) * STEP_HZ
    write_ac(rc_folder, frequency, np.conj(rc_s21(frequency)))
    assert post.measure(rc_folder) > 20


def test_error_takes_largest_difference_either_sign():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    reference = np.array([0.0, 1.0, 0.5, 0.0])
    above = np.array([0.0, 1.1, 0.45, 0.0])
    below = np.array([0.0, 0.95, 0.62, 0.0])
    assert post.pulse_error_pct(time, above, time, reference) == pytest.approx(10.0)
    assert post.pulse_error_pct(time, below, time, reference) == pytest.approx(12.0)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_missing_file_fails(rc_folder):
    (rc_folder / post.TRAN_FILE).unlink()
    with pytest.raises(post.ChannelDataError, match="missing"):
        post.measure(rc_folder)


def test_empty_file_fails(rc_folder):
    (rc_folder / post.AC_FILE).write_text("")
    with pytest.raises(post.ChannelDataError, match="fewer than two rows"):
        post.measure(rc_folder)


@pytest.mark.parametrize("line", [
    " 1.0e-12 0.1 zero\n",
    " 1.0e-12 0.1\n",
    " 1.0e-12 0.1 nan\n",
])
def test_garbled_tran_fails(rc_folder, line):
    path = rc_folder / post.TRAN_FILE
    lines = path.read_text().splitlines(keepends=True)
    lines[5] = line
    path.write_text("".join(lines))
    with pytest.raises(post.ChannelDataError):
        post.measure(rc_folder)


def test_uneven_ac_grid_fails(rc_folder):
    path = rc_folder / post.AC_FILE
    lines = path.read_text().splitlines(keepends=True)
    del lines[10]
    path.write_text("".join(lines))
    with pytest.raises(post.ChannelDataError, match="not linear"):
        post.measure(rc_folder)


def test_short_ac_grid_fails(rc_folder):
    path = rc_folder / post.AC_FILE
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:1001]))
    with pytest.raises(post.ChannelDataError, match="stops at"):
        post.measure(rc_folder)


def test_script_exits_nonzero_on_bad_folder(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "channel_post.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "pulse_error_pct" not in result.stdout


def test_script_prints_figure(rc_folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(rc_folder))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "channel_post.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0
    name, value = result.stdout.strip().split(" = ")
    assert name == "pulse_error_pct"
    assert float(value) < 0.3
