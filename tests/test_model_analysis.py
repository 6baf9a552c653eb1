# ---------------------------------------------------------------------------
# test_model_analysis.py  Peak distortion, margin, LMS and code choice
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import rx14model as rm  # noqa: E402
from rx14.prbs import prbs7  # noqa: E402

CASES = ROOT / "tests" / "cases"
UNITY = CASES / "model_unity.par"
GAINS = CASES / "model_gains.par"
PULSE = CASES / "model_pulse.txt"
MIRROR = CASES / "model_pulse_mirror.txt"
POST = CASES / "model_pulse_post.txt"
CENTRE = 260.8e-12              # main plateau 250 ps plus 10.5 ps of latency


@pytest.fixture(scope="module", autouse=True)
def library():
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)


@pytest.fixture(scope="module")
def unity():
    return rm.Model(UNITY)


# ---------------------------------------------------------------------------
# Peak distortion
# ---------------------------------------------------------------------------
# Code 7 is close to a wire, so the height is 2 (c0 - sum |c_j|) with the
# tap level taken off the first post-cursor.

@pytest.mark.parametrize("pulse, tap, height", [
    (PULSE, 0, 240.0),          # 2 (200 - 20 - 50 - 10)
    (PULSE, 25, 340.0),         # tap cancels 50
    (PULSE, 35, 300.0),         # 70 mV tap leaves -20
    (MIRROR, 0, 220.0),         # 2 (200 - 30 - 50 - 10)
    (MIRROR, 10, 180.0),        # tap adds to a negative post-cursor
])
def test_peak_distortion_of_known_cursors(unity, pulse, tap, height):
    pda = rm.peak_distortion(unity, rm.read_pulse(pulse), rm.Codes(boost=7, tap=tap))
    assert pda.height_mv == pytest.approx(height, abs=2.0)
    assert pda.centre_s == pytest.approx(CENTRE, abs=3e-12)
    assert pda.width_ui == pytest.approx(0.98, abs=0.03)


def test_peak_distortion_with_compression(unity):
    # Code 6 has the only curve: the worst one y and worst zero -y of the
    # linear run come out as f(y) and -f(y), with f = 0.15 + 0.125 (y - 0.2)
    # between 0.2 and 1 V
    pulse = rm.read_pulse(POST)
    kept = rm.peak_distortion(unity, pulse, rm.Codes(boost=6))
    removed = rm.peak_distortion(unity, pulse, rm.Codes(boost=6), compression=False)
    level = removed.height_mv / 2e3
    assert 0.2 < level < 1.0
    assert kept.height_mv == pytest.approx(2e3 * (0.15 + 0.125 * (level - 0.2)), abs=1.0)
    assert kept.centre_s == pytest.approx(removed.centre_s, abs=1e-12)


def test_waveform_eye_matches_peak_distortion(unity):
    pulse = rm.read_pulse(PULSE)
    bits = np.tile(prbs7(127), 2)
    _, wave = rm.pad_wave(bits, pulse, unity.ui)
    result = unity.run(wave, rm.Codes(boost=7, tap=25), CENTRE % (2 * unity.ui))
    # Instant n = 2 samples symbol 0
    assert np.array_equal(result.decisions[2:bits.size], bits[:bits.size - 2])
    first = 8
    decided = result.decisions[first:bits.size]
    even, odd, worst = rm.slicer_eyes(result, decided, unity.ui, first)
    assert worst.height_mv == pytest.approx(340.0, abs=3.0)
    assert worst.height_mv == min(even.height_mv, odd.height_mv)
    assert worst.centre_ps == pytest.approx(0.0, abs=3.0)


def test_pad_wave_is_a_sum_of_pulses(unity):
    pulse = rm.read_pulse(POST)
    time, wave = rm.pad_wave([1, 0, 0], pulse, unity.ui)
    # Symbol 0 = +1 and symbol 1 = -1 overlap at UI 4: 50 mV post-cursor less 200 mV
    assert np.interp(4.5 * unity.ui, time, wave) == pytest.approx(0.05 - 0.2, abs=1e-6)
    with pytest.raises(rm.ModelError):
        rm.pad_wave([1, 2], pulse, unity.ui)


# ---------------------------------------------------------------------------
# Timing margin
# ---------------------------------------------------------------------------

def test_margin_jitter_and_noise(unity, capsys):
    pulse = rm.read_pulse(PULSE)
    codes = rm.Codes(boost=7, tap=25)
    clean = rm.margin_ui(unity, pulse, codes, rj_rms=0.0)
    jittered = rm.margin_ui(unity, pulse, codes)
    assert "estimate" in capsys.readouterr().out

    # 2 Q sigma_t = 2 x 7.03 x 300 fs
    assert clean.margin_ui - jittered.margin_ui == pytest.approx(4.218e-12 / unity.ui, rel=1e-6)
    assert jittered.noise_mv == pytest.approx(1.0, rel=0.01)
    assert 0.85 < jittered.margin_ui < 0.95

    # 30 mV rms needs 422 mV against a 340 mV eye: only the jitter term is left
    closed = rm.margin_ui(unity, pulse, codes, noise_rms=30e-3, show=False)
    assert closed.margin_ui == pytest.approx(-4.218e-12 / unity.ui, rel=1e-6)


# ---------------------------------------------------------------------------
# Sign-sign LMS
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("thr_start", [None, 32])
def test_lms_reaches_known_equilibrium(unity, thr_start):
    # One level 200 mV is threshold code 160, the 50 mV post-cursor is tap code 25
    result = rm.lms(unity, rm.read_pulse(POST), POST, rm.Codes(boost=7),
                    CENTRE % (2 * unity.ui), thr_start=thr_start, both_words=3000)
    assert result.converged and not result.pinned
    assert abs(result.tap - 25) <= 1
    assert abs(result.thr - 160) <= 2

    # Unset, the start is the median one level: 150, 200 or 250 mV
    assert result.trace[0, 2] in ((120, 160, 200) if thr_start is None else (thr_start,))


def test_lms_settles_tap_at_zero_without_post_cursor(unity, tmp_path):
    # A pulse with no post-cursor: the tap leaves code 0 only by a code or two
    text = POST.read_text().splitlines()
    rows = [line.split() for line in text if not line.startswith("#")]
    ui = unity.ui
    flat = tmp_path / "flat.txt"
    flat.write_text("\n".join(
        f"{t} {float(v) if float(t) < 4 * ui - 3e-12 else 0.0}" for t, v in rows) + "\n")
    result = rm.lms(unity, rm.read_pulse(flat), flat, rm.Codes(boost=7),
                    CENTRE % (2 * ui), both_words=2000)
    assert result.tap <= 1
    assert abs(result.thr - 160) <= 2


# ---------------------------------------------------------------------------
# Code choice and bench clock phase
# ---------------------------------------------------------------------------

def test_eye_area_weighs_height_and_width():
    ui = 1 / 14e9
    phases = np.linspace(-ui / 2, ui / 2, 101)
    triangle = 100.0 * (1 - np.abs(phases) / (ui / 2))
    wide = rm.PdaResult(100.0, 1.0, 0.0, phases, triangle, rm.Codes(), True)
    narrow = rm.PdaResult(120.0, 0.5, 0.0, phases, 2.4 * triangle - 120.0, rm.Codes(), True)
    assert rm._area(wide, ui) == pytest.approx(50.0, rel=1e-3)
    assert rm._area(narrow, ui) == pytest.approx(30.0, rel=2e-2)
    assert rm._area(narrow, ui) < rm._area(wide, ui)


def test_code_choice_takes_the_largest_eye():
    model = rm.Model(GAINS)
    choice = rm.choose_boost(model, rm.read_pulse(POST), POST, steps=17, both_words=1600)
    assert choice.boost == 5
    heights = [row[3] for row in choice.rows]
    assert heights[5] == pytest.approx(2 * 1.4 * 200, abs=8)
    assert heights[0] == pytest.approx(2 * 0.5 * 200, abs=8)
    assert abs(choice.codes.tap - 35) <= 2


def test_clock_phase_from_eye_centre(unity):
    # CKP crossing = centre - 20 ps, modulo 142.857 ps
    assert rm.clock_phase_ps(unity, 100e-12) == pytest.approx(80.0, abs=1e-6)
    assert rm.clock_phase_ps(unity, 10e-12) == pytest.approx(132.857143, abs=1e-5)
    assert rm.clock_phase_ps(unity, CENTRE) == pytest.approx(97.943, abs=1e-3)


@pytest.mark.parametrize("tap, height", [(0, 200.0), (10, 160.0), (25, 100.0)])
def test_peak_distortion_with_limiting_summer(tap, height):
    # Every summer input exceeds 100 mV, so the levels are +/-(100 mV -/+ tap)
    # and the tap trades 2 mV of height for each 1 mV of level
    model = rm.Model(CASES / "model_limit.par")
    pulse = rm.read_pulse(POST)
    pda = rm.peak_distortion(model, pulse, rm.Codes(boost=7, tap=tap))
    assert pda.height_mv == pytest.approx(height, abs=2.0)
    linear = rm.peak_distortion(model, pulse, rm.Codes(boost=7, tap=tap), compression=False)
    assert linear.height_mv == pytest.approx(2 * (200 - abs(50 - 2 * tap)), abs=2.0)


def test_lms_reports_threshold_out_of_reach(unity, tmp_path):
    # Trip points end at 100 mV, under the 150 and 250 mV one levels
    text = UNITY.read_text()
    old = next(line for line in text.splitlines() if line.startswith("thr_trip_v"))
    new = "thr_trip_v        = " + " ".join(f"{0.1 * code / 255:.6g}" for code in range(256))
    path = tmp_path / "short_dac.par"
    path.write_text(text.replace(old, new))
    model = rm.Model(path)
    result = rm.lms(model, rm.read_pulse(POST), POST, rm.Codes(boost=7), CENTRE % (2 * model.ui))
    assert result.pinned == ["thr"] and not result.converged
    assert result.thr == 255
