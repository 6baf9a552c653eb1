# ---------------------------------------------------------------------------
# test_model_fit.py  Block fits and characterization readers
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from model import characterize, fit

CASES = Path(__file__).resolve().parent / "cases"
TWO_PI = 2 * np.pi
FREQ = np.logspace(3, np.log10(4e10), 307)


# ---------------------------------------------------------------------------
# CTLE
# ---------------------------------------------------------------------------

def test_ctle_fit_recovers_poles_and_zero():
    truth = dict(gain=1.58, wz=TWO_PI * 1.1e9, wp1=TWO_PI * 2.8e9, wp2=TWO_PI * 24e9, tau=0.6e-12)
    result = fit.fit_ctle(FREQ, fit.ctle_response(FREQ, **truth))
    assert result["G"] == pytest.approx(truth["gain"], rel=1e-3)
    assert result["wz"] == pytest.approx(truth["wz"], rel=1e-2)
    assert result["wp1"] == pytest.approx(truth["wp1"], rel=1e-2)
    assert result["wp2"] == pytest.approx(truth["wp2"], rel=1e-2)
    assert result["tau"] == pytest.approx(truth["tau"], abs=0.05e-12)
    assert result["error_db"] < 1e-3 and result["error_gd_ps"] < 0.01


def test_ctle_fit_sees_a_doubled_pole_and_the_gain_sign():
    base = dict(gain=-2.0, wz=TWO_PI * 2e9, wp1=TWO_PI * 5e9, wp2=TWO_PI * 30e9, tau=3e-12)
    doubled = dict(base, wp1=2 * base["wp1"])
    first = fit.fit_ctle(FREQ, fit.ctle_response(FREQ, **base))
    second = fit.fit_ctle(FREQ, fit.ctle_response(FREQ, **doubled))
    assert first["G"] == pytest.approx(-2.0, rel=1e-3)
    assert first["wp1"] == pytest.approx(base["wp1"], rel=1e-2)
    assert second["wp1"] == pytest.approx(doubled["wp1"], rel=1e-2)
    assert first["tau"] == pytest.approx(3e-12, abs=0.05e-12)


# ---------------------------------------------------------------------------
# Gain stage
# ---------------------------------------------------------------------------

def test_gain_fit_recovers_separate_n0_pole():
    truth = dict(gain=-1.2, stage=1.9, af0=0.28, af1=0.12, w0=TWO_PI * 30e9, w00=TWO_PI * 15e9,
                 tau=2e-12, corner_hz=4e5)
    measured = fit.gain_response(FREQ, **truth)
    result = fit.fit_gain(FREQ, measured, truth["stage"], truth["corner_hz"])
    assert result["G"] == pytest.approx(truth["gain"], rel=1e-2)
    assert result["w0"] == pytest.approx(truth["w0"], rel=1e-2)
    assert result["w00"] == pytest.approx(truth["w00"], rel=1e-2)
    assert result["Af0"] == pytest.approx(truth["af0"], rel=2e-2)
    assert result["Af1"] == pytest.approx(truth["af1"], rel=2e-2)
    assert result["tau"] == pytest.approx(truth["tau"], abs=0.1e-12)


def test_gain_form_differs_from_equal_pole_form():
    # p0 (p^3 + 2 A^2 Af) and the general form agree only at w00 = w0
    w0 = TWO_PI * 30e9
    general = fit.gain_response(FREQ, -1.0, 2.0, 0.125, 0.125, w0, w0 / 2, 0.0)
    s = 1j * TWO_PI * FREQ
    simple = 8.0 / ((1 + s / (w0 / 2)) * ((1 + s / w0) ** 3 + 1.0))
    assert not np.allclose(general, simple, rtol=1e-2)
    same = fit.gain_response(FREQ, -1.0, 2.0, 0.125, 0.125, w0, w0, 0.0)
    assert np.allclose(same, 8.0 / ((1 + s / w0) * ((1 + s / w0) ** 3 + 1.0)))


# ---------------------------------------------------------------------------
# Summer and fit errors
# ---------------------------------------------------------------------------

def test_summer_fit_recovers_pole_and_delay():
    measured = fit.summer_response(FREQ, 2.2, TWO_PI * 12e9, 4e-12)
    result = fit.fit_summer(FREQ, measured, 2.2)
    assert result["w_sum"] == pytest.approx(TWO_PI * 12e9, rel=1e-2)
    assert result["tau"] == pytest.approx(4e-12, abs=0.05e-12)


def test_fit_errors_report_a_known_delay_and_gain():
    measured = fit.ctle_response(FREQ, 1.0, TWO_PI * 2e9, TWO_PI * 6e9, TWO_PI * 25e9, 0.0)
    late = measured * np.exp(-1j * TWO_PI * FREQ * 3e-12)
    error_db, error_gd = fit.fit_errors(FREQ, measured, late)
    assert error_db == pytest.approx(0.0, abs=1e-9)
    assert error_gd == pytest.approx(3.0, rel=1e-3)
    assert fit.fit_errors(FREQ, late, measured)[1] == pytest.approx(3.0, rel=1e-3)
    louder = measured * 10 ** (0.5 / 20)
    assert fit.fit_errors(FREQ, measured, louder)[0] == pytest.approx(0.5, rel=1e-6)
    assert fit.fit_errors(FREQ, louder, measured)[0] == pytest.approx(0.5, rel=1e-6)


def test_fit_refuses_bad_responses():
    measured = fit.summer_response(FREQ, 1.0, TWO_PI * 10e9, 0.0)
    broken = measured.copy()
    broken[200] = np.nan
    with pytest.raises(ValueError):
        fit.fit_summer(FREQ, broken, 1.0)
    with pytest.raises(ValueError):
        fit.fit_summer(FREQ[::-1], measured, 1.0)
    with pytest.raises(ValueError):
        fit.fit_ctle(np.logspace(3, 7, 50), measured[:50])


# ---------------------------------------------------------------------------
# Simulator output
# ---------------------------------------------------------------------------

def test_missing_and_garbled_simulator_output_fail(tmp_path):
    with pytest.raises(characterize.CharacterizationError):
        characterize.read_complex(tmp_path / "front_ac.txt", ["hg"])
    with pytest.raises(characterize.CharacterizationError):
        characterize.read_complex(CASES / "fit_garbled_ac.txt", ["hg"])
    with pytest.raises(characterize.CharacterizationError):
        characterize.read_complex(CASES / "fit_names_only_ac.txt", ["hg"])
    with pytest.raises(characterize.CharacterizationError):
        characterize.echoed("tap0 = 1.2e-3\ntap1 = garbage\n", ["tap0", "tap1"])
    with pytest.raises(characterize.CharacterizationError):
        characterize.echoed("tap0 = 1.2e-3\n", ["tap0", "tap1"])
    assert characterize.echoed("x\ntap1 = -2.5e-3\n", ["tap1"]) == {"tap1": -2.5e-3}


def test_ngspice_log_with_an_abort_fails():
    with pytest.raises(characterize.CharacterizationError):
        characterize.check_log("doAnalyses: TRAN:  Timestep too small\n", "clock")
    characterize.check_log("Warning: singular matrix:  check node x\n", "clock")


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def test_aperture_boundary_in_either_order():
    offsets = np.arange(-10e-12, 20e-12, 2e-12)
    early = offsets < 3.2e-12
    boundary, wrong = characterize.flip_offset(offsets, early)
    assert boundary == pytest.approx(3e-12, abs=1.01e-12) and wrong == 0
    shuffled = np.random.default_rng(7).permutation(offsets.size)
    assert characterize.flip_offset(offsets[shuffled], early[shuffled])[0] == pytest.approx(boundary)
    assert characterize.flip_offset(offsets[::-1], early[::-1])[0] == pytest.approx(boundary)
    with pytest.raises(characterize.CharacterizationError):
        characterize.flip_offset(offsets, np.ones(offsets.size, dtype=bool))


def test_pulse_from_step_is_half_the_difference():
    ui = characterize.UI
    time = np.linspace(0, 2e-9, 20001)
    edge_at = 0.1e-9
    ramp = np.clip((time - edge_at - 0.3e-9) / 20e-12, 0, 1)
    step = -0.4 + 0.8 * ramp
    grid, pulse = characterize.pulse_from_step(time, step, edge_at, ui / 64, 1e-9)
    assert grid[1] - grid[0] == pytest.approx(ui / 64)
    assert pulse.max() == pytest.approx(0.4, rel=1e-3)
    top = grid[pulse > 0.399]
    assert top[0] == pytest.approx(0.32e-9, abs=2e-12)
    assert top[-1] == pytest.approx(0.3e-9 + ui, abs=2e-12)
    assert np.abs(pulse[grid < 0.29e-9]).max() == 0


def test_compression_table_sorts_and_refuses_nan():
    x = np.linspace(0.4, -0.4, 9)
    linear, actual = characterize.compression_table(-2.0 * x, np.tanh(-2.0 * x))
    assert np.all(np.diff(linear) > 0)
    assert actual[0] < 0 < actual[-1]
    with pytest.raises(characterize.CharacterizationError):
        characterize.compression_table(x, np.where(x > 0.3, np.nan, x))
    assert characterize.slope_at_zero(linear, 3 * linear) == pytest.approx(3.0)
    sweep = np.linspace(-0.2, 0.2, 41)
    assert characterize.slope_at_zero(sweep, 0.1 * np.tanh(30 * sweep)) == pytest.approx(3.0, rel=2e-2)


def test_loop_corner_of_a_known_high_pass():
    response = 2.0 * (1j * FREQ) / (1j * FREQ + 4e5) / (1 + 1j * FREQ / 20e9)
    assert characterize.loop_corner_hz(FREQ, response) == pytest.approx(4e5, rel=2e-2)


def test_crossings_in_both_directions():
    time = np.linspace(0, 1e-9, 10001)
    wave = np.sin(TWO_PI * 3e9 * time)
    rising = characterize.crossings(time, wave, 0.0, True)
    falling = characterize.crossings(time, wave, 0.0, False)
    assert rising[0] == pytest.approx(1 / 3e9, rel=1e-4)
    assert falling[0] == pytest.approx(0.5 / 3e9, rel=1e-4)
