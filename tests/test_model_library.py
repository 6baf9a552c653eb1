# ---------------------------------------------------------------------------
# test_model_library.py  Receiver model library: blocks, words, refusals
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
PULSE = CASES / "model_pulse.txt"
CENTRE = 260.8e-12              # main plateau 250 ps plus 10.5 ps of latency


@pytest.fixture(scope="module", autouse=True)
def library():
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)


@pytest.fixture(scope="module")
def unity():
    return rm.Model(UNITY)


def step_input(model, volts, at=10e-12, samples=4000):
    time = np.arange(samples) * model.dt
    return time, np.where(time >= at, volts, 0.0)


def crossing(time, v, level):
    k = int(np.argmax(v >= level))
    return time[k - 1] + (level - v[k - 1]) / (v[k] - v[k - 1]) * (time[k] - time[k - 1])


# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------

def test_step_gain_and_time_constant(unity):
    time, wave = step_input(unity, 0.1)
    out = unity.run(wave, rm.Codes(boost=0), 0.0).sum_even

    # G = 2, tau = 20 ps after 10 ps of gain-stage delay
    assert out[-1] == pytest.approx(0.2, rel=0.01)
    assert crossing(time, out, 0.63 * 0.2) == pytest.approx(40e-12, abs=1.5e-12)
    assert np.all(out[time < 18.5e-12] == pytest.approx(0.0, abs=1e-6))


def test_negative_step_keeps_its_sign(unity):
    _, wave = step_input(unity, -0.1)
    out = unity.run(wave, rm.Codes(boost=0), 0.0).sum_odd
    assert out[-1] == pytest.approx(-0.2, rel=0.01)


def test_compression_and_its_removal(unity):
    _, wave = step_input(unity, 0.5)
    kept = unity.run(wave, rm.Codes(boost=6), 0.0).sum_even
    removed = unity.run(wave, rm.Codes(boost=6), 0.0, compression=False).sum_even

    # Linear output 1.0 V; the curve gives 0.25 V there
    assert kept[-1] == pytest.approx(0.25, rel=0.01)
    assert removed[-1] == pytest.approx(1.0, rel=0.01)


def test_linear_chain_matches_small_signal_run(unity):
    _, wave = step_input(unity, 0.01)
    run = unity.run(wave, rm.Codes(boost=6), 0.0).sum_even
    linear = unity.linear(wave, 6)
    assert np.max(np.abs(run - linear)) < 1e-6


def test_chain_gain_at_nyquist(unity):
    # Code 0: 2 / |1 + j w/5e10| at 7 GHz, the fast poles add under 0.2 %
    w = 2 * np.pi * 7e9
    expected = 2 / np.hypot(1, w / 5e10)
    assert unity.chain_gain(0) == pytest.approx(expected, rel=0.005)
    assert unity.chain_gain(7) == pytest.approx(1.0, rel=0.005)


# ---------------------------------------------------------------------------
# DFE timing
# ---------------------------------------------------------------------------

def test_tap_follows_the_other_slice_after_decision_delay(unity):
    # A lone +0.2 V level from 100 ps, sampled by the even slicer at 142.9 ps
    time = np.arange(600) * unity.dt
    wave = np.where(time >= 100e-12, 0.2, -0.2)
    result = unity.run(wave, rm.Codes(boost=7, tap=25), 2 * unity.ui)
    decided = result.instants[0]
    assert decided == pytest.approx(2 * unity.ui, abs=1e-15)
    assert result.decisions[0] == 1

    # Even decision +1 drives the odd summer down by 50 mV from 30 ps later
    before = np.interp(decided + 28e-12, time, result.sum_odd)
    after = np.interp(decided + 33e-12, time, result.sum_odd)
    even = np.interp(decided + 33e-12, time, result.sum_even)
    assert before - after == pytest.approx(0.1, abs=0.01)
    assert np.interp(decided + 33e-12, time, wave) - even == pytest.approx(-0.05, abs=0.01)


# ---------------------------------------------------------------------------
# Word entry
# ---------------------------------------------------------------------------

def aligned_errors(bits):
    reference = prbs7(127 + bits.size)
    return min(int(np.sum(reference[shift:shift + bits.size] != bits)) for shift in range(127))


def test_word_entry_returns_prbs7(unity):
    phase = CENTRE % (2 * unity.ui)
    with rm.WordModel(UNITY, PULSE, seed=5) as word:
        word.codes(rm.Codes(boost=7, tap=25, thr=80), phase)
        words = [word.next() for _ in range(80)]
    bits = np.concatenate([np.array(d) for d, _ in words[16:]])
    assert aligned_errors(bits) == 0
    assert aligned_errors(1 - bits) > 100

    # Threshold 100 mV below every one: ERR equals D[0]
    assert all(err == d[0] for d, err in words[16:])


def test_word_entry_error_slicer_above_the_ones(unity):
    phase = CENTRE % (2 * unity.ui)
    with rm.WordModel(UNITY, PULSE, seed=5) as word:
        word.codes(rm.Codes(boost=7, tap=25, thr=252), phase)
        errors = [word.next()[1] for _ in range(60)]
    assert errors[16:] == [0] * 44


@pytest.mark.parametrize("even, odd", [(0.010, -0.006), (-0.006, 0.010)])
def test_cal_vote_follows_offset(unity, even, odd):
    with rm.WordModel(UNITY, PULSE, seed=7) as word:
        word.codes(rm.Codes(boost=7), 0.5 * unity.ui, cal=True)
        word.analog(offset_even=even, offset_odd=odd, noise_rms=0.5e-3)
        words = np.array([word.next()[0] for _ in range(40)])
    assert words[8:, 0::2].mean() == (1.0 if even > 0 else 0.0)
    assert words[8:, 1::2].mean() == (1.0 if odd > 0 else 0.0)


def test_cal_trim_cancels_offset(unity):
    # +10 mV offset against trim -6 (-12 mV) reads zeros; trim -4 (-8 mV) reads ones
    with rm.WordModel(UNITY, PULSE, seed=7) as word:
        word.analog(offset_even=0.010)
        word.codes(rm.Codes(boost=7, trim_even=-6), 0.5 * unity.ui, cal=True)
        low = np.array([word.next()[0] for _ in range(20)])[4:, 0::2].mean()
        word.codes(rm.Codes(boost=7, trim_even=-4), 0.5 * unity.ui, cal=True)
        high = np.array([word.next()[0] for _ in range(20)])[4:, 0::2].mean()
    assert (low, high) == (0.0, 1.0)


def test_word_noise_compressed_at_limited_levels(unity):
    # The summer is flat beyond 0.1 V, so its small-signal gain there is 0
    # and noise from the pads cannot move a limited one or zero, while at
    # zero input under CAL the same noise splits the votes.
    limit = CASES / "model_limit.par"
    phase = CENTRE % (2 * unity.ui)
    with rm.WordModel(limit, PULSE, seed=3) as word:
        word.codes(rm.Codes(boost=7, tap=0, thr=80), phase)
        word.analog(noise_rms=50e-3)
        words = [word.next() for _ in range(80)]
        bits = np.concatenate([np.array(d) for d, _ in words[16:]])
        assert aligned_errors(bits) == 0

        word.codes(rm.Codes(boost=7), phase, cal=True)
        votes = np.array([word.next()[0] for _ in range(40)])[8:]
    assert 0.3 < votes.mean() < 0.7


def test_word_noise_is_seeded(unity):
    def votes(seed):
        with rm.WordModel(UNITY, PULSE, seed=seed) as word:
            word.codes(rm.Codes(boost=7), 0.5 * unity.ui, cal=True)
            word.analog(noise_rms=2e-3)
            return [word.next()[0] for _ in range(50)]
    first = votes(11)
    assert first == votes(11)
    share = np.mean(first)
    assert 0.3 < share < 0.7


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

def edited(tmp_path, old, new):
    text = UNITY.read_text()
    assert old in text
    path = tmp_path / "edited.par"
    path.write_text(text.replace(old, new, 1))
    return path


def refusal(path):
    with pytest.raises(rm.ModelError) as caught:
        rm.Model(path).run(np.zeros(100), rm.Codes(), 0.0)
    return str(caught.value)


def line_of(text, key):
    return next(n for n, line in enumerate(text.splitlines(), 1) if line.startswith(key))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(rm.ModelError, match="missing"):
        rm.Model(tmp_path / "none.par")
    lib = rm.load_library()
    message = rm.ctypes.create_string_buffer(256)
    value = rm.ctypes.c_double()
    assert lib.rx14_value(str(tmp_path / "none.par").encode(), b"ui_s", 0,
                          rm.ctypes.byref(value), message, 256) == 1
    assert b"cannot open" in message.value


def test_missing_key_fails(tmp_path):
    message = refusal(edited(tmp_path, "aperture_s        = 5e-12\n", ""))
    assert "missing key aperture_s" in message


def test_garbled_value_fails(tmp_path):
    path = edited(tmp_path, "gain              = -1 1 0 0", "gain              = -1 1 0 0x")
    message = refusal(path)
    assert "gain" in message and "'0x'" in message
    assert f"line {line_of(path.read_text(), 'gain ')}" in message


def test_wrong_count_fails(tmp_path):
    path = edited(tmp_path, "sum_tap_v         = 0 ", "sum_tap_v         = ")
    message = refusal(path)
    assert "sum_tap_v takes 64 values, got 63" in message
    assert f"line {line_of(path.read_text(), 'sum_tap_v')}" in message


def test_short_curve_fails(tmp_path):
    path = edited(tmp_path, "ctle_comp_out_k2   = -1 -0.5 0 0.5 1", "ctle_comp_out_k2   = -1 -0.5 0 0.5")
    assert "ctle_comp_out_k2 takes 5 values, got 4" in refusal(path)


def test_decreasing_table_fails(tmp_path):
    path = edited(tmp_path, "gain_comp_in      = -1 -0.5 0 0.5 1", "gain_comp_in      = -1 0.5 0 0.5 1")
    assert "gain_comp_in: input is not strictly increasing" in refusal(path)


def test_unknown_key_fails(tmp_path):
    path = edited(tmp_path, "corner            = unity", "corner            = unity\nctle_k8 = 1 1 1 1 0")
    assert "unknown key ctle_k8" in refusal(path)


def test_code_out_of_range_fails(unity):
    with pytest.raises(rm.ModelError, match="tap code 64"):
        unity.run(np.zeros(100), rm.Codes(tap=64), 0.0)
    with pytest.raises(rm.ModelError, match="trim_odd code -65 is outside -64 to 63"):
        unity.run(np.zeros(100), rm.Codes(trim_odd=-65), 0.0)
    with pytest.raises(rm.ModelError, match="trim_even code 64 is outside -64 to 63"):
        unity.run(np.zeros(100), rm.Codes(trim_even=64), 0.0)
    with rm.WordModel(UNITY, PULSE) as word:
        with pytest.raises(rm.ModelError, match="trim_error code 64"):
            word.codes(rm.Codes(trim_error=64), 0.0)


# ---------------------------------------------------------------------------
# Trim table of 128 codes
# ---------------------------------------------------------------------------

def test_trim_table_runs_from_code_minus_64_to_63(unity):
    assert unity.trim_v.size == rm.TRIM_CODES == 128
    assert unity.trim_v[0] == pytest.approx(-0.128)
    assert unity.trim_v[rm.TRIM_ZERO] == 0.0
    assert unity.trim_v[-1] == pytest.approx(0.126)
    with pytest.raises(rm.ModelError, match="index 128 is outside 0 to 127"):
        unity.value("trim_v", 128)


# ---------------------------------------------------------------------------
# Threshold table of 256 codes
# ---------------------------------------------------------------------------

def test_threshold_table_runs_from_code_0_to_255(unity):
    assert unity.thr_trip_v.size == rm.THR_CODES == 256
    assert unity.thr_trip_v[0] == 0.0
    assert unity.thr_trip_v[128] == pytest.approx(0.160)
    assert unity.thr_trip_v[255] == pytest.approx(0.31875)
    with pytest.raises(rm.ModelError, match="index 256 is outside 0 to 255"):
        unity.value("thr_trip_v", 256)


@pytest.mark.parametrize("thr, accepted", [(0, True), (255, True), (256, False), (-1, False)])
def test_threshold_codes_0_to_255(unity, thr, accepted):
    if accepted:
        unity.run(np.zeros(100), rm.Codes(thr=thr), 0.0)
    else:
        with pytest.raises(rm.ModelError, match=f"thr code {thr} is outside 0 to 255"):
            unity.run(np.zeros(100), rm.Codes(thr=thr), 0.0)


def test_threshold_table_of_64_codes_fails(tmp_path):
    text = UNITY.read_text()
    old = next(line for line in text.splitlines() if line.startswith("thr_trip_v"))
    path = tmp_path / "thr64.par"
    path.write_text(text.replace(old, "thr_trip_v = " + " ".join(f"{0.005 * code:g}" for code in range(64))))
    assert "thr_trip_v takes 256 values, got 64" in refusal(path)


@pytest.mark.parametrize("thr, ones", [(159, 1.0), (161, 0.0)])
def test_error_slicer_resolves_one_threshold_code(unity, thr, ones):
    # Tap 25 cancels the 50 mV post-cursor, so every one is 200 mV, which
    # lies between codes 159 (198.75 mV) and 161 (201.25 mV)
    post = CASES / "model_pulse_post.txt"
    with rm.WordModel(UNITY, post, seed=5) as word:
        word.codes(rm.Codes(boost=7, tap=25, thr=thr), CENTRE % (2 * unity.ui))
        words = [word.next() for _ in range(60)]
    errors = [err for d, err in words[16:] if d[0] == 1]
    assert len(errors) > 15 and np.mean(errors) == ones


@pytest.mark.parametrize("offset, zeros, ones", [(0.125, -63, -62), (-0.123, 61, 62)])
def test_cal_trim_at_the_ends_of_the_range(unity, offset, zeros, ones):
    # +125 mV reads zeros against trim -63 (-126 mV) and ones against -62
    # (-124 mV); -123 mV reads zeros against 61 (122 mV) and ones against 62
    with rm.WordModel(UNITY, PULSE, seed=7) as word:
        word.analog(offset_odd=offset)
        word.codes(rm.Codes(boost=7, trim_odd=zeros), 0.5 * unity.ui, cal=True)
        low = np.array([word.next()[0] for _ in range(20)])[4:, 1::2].mean()
        word.codes(rm.Codes(boost=7, trim_odd=ones), 0.5 * unity.ui, cal=True)
        high = np.array([word.next()[0] for _ in range(20)])[4:, 1::2].mean()
    assert (low, high) == (0.0, 1.0)


@pytest.mark.parametrize("codes", [rm.Codes(trim_even=-64, trim_odd=63, trim_error=-64),
                                   rm.Codes(trim_even=63, trim_odd=-64, trim_error=63)])
def test_end_codes_are_accepted(unity, codes):
    result = unity.run(np.zeros(400), codes, 0.0)
    assert result.time.size == 400


def test_short_trim_table_fails(tmp_path):
    text = UNITY.read_text()
    line = next(line for line in text.splitlines() if line.startswith("trim_v"))
    head, values = line.split("=")
    path = tmp_path / "short.par"
    path.write_text(text.replace(line, head + "= " + " ".join(values.split()[32:96])))
    assert "trim_v takes 128 values, got 64" in refusal(path)


def test_word_entry_refuses_bad_pulse(tmp_path):
    bad = tmp_path / "pulse.txt"
    bad.write_text("0 0\n1e-12 0.1\n3e-12 0.2\n")
    with pytest.raises(rm.ModelError, match="not uniform"):
        rm.WordModel(UNITY, bad)
    with pytest.raises(rm.ModelError, match="cannot open"):
        rm.WordModel(UNITY, tmp_path / "none.txt")


# ---------------------------------------------------------------------------
# Gain stage against its equation
# ---------------------------------------------------------------------------

def afb_response(frequency, boost_g, boost_poles, Af0, Af1):
    s = 2j * np.pi * frequency
    G, A, w0, w00 = -2.0, 1.2, 2 * np.pi * 20e9, 2 * np.pi * 10e9
    p0, p = 1 + s / w00, 1 + s / w0
    ctle = boost_g * (1 + s / boost_poles[0]) / ((1 + s / boost_poles[1]) * (1 + s / boost_poles[2]))
    gain = -G * A**3 / (p0 * p**3 + A**2 * (Af1 * p0 + Af0 * p))
    offset = s / (s + 2 * np.pi * 1e6)
    summer = 1 / (1 + s / (2 * np.pi * 15e9))
    return ctle * gain * offset * summer * np.exp(-s * 8e-12)


@pytest.mark.parametrize("frequency", [2e9, 7e9, 12e9])
def test_gain_stage_follows_its_equation(frequency):
    model = rm.Model(CASES / "model_afb.par")
    time = np.arange(40 * 64 * 4) * model.dt
    out = model.linear(np.sin(2 * np.pi * frequency * time), 7)

    # Complex amplitude over the last whole periods
    tail = time > time[-1] / 2
    periods = int(np.floor((time[-1] - time[tail][0]) * frequency))
    window = tail & (time < time[tail][0] + periods / frequency)
    measured = 2 * np.mean(out[window] * np.exp(-2j * np.pi * frequency * time[window]))
    measured *= 1j

    expected = afb_response(frequency, 1.0, (1e13, 2e13, 1e13), 0.3, 0.1)
    swapped = afb_response(frequency, 1.0, (1e13, 2e13, 1e13), 0.1, 0.3)
    assert abs(measured) == pytest.approx(abs(expected), rel=0.005)
    assert np.angle(measured / expected) == pytest.approx(0.0, abs=0.01)
    assert abs(measured / swapped - 1) > 0.015


def test_negative_block_delay_within_a_causal_path(tmp_path):
    # CTLE tau -5 ps against the gain stage's 10 ps moves the 63 % point to 35 ps
    text = UNITY.read_text().replace("5e10 1e13 0\n", "5e10 1e13 -5e-12\n")
    path = tmp_path / "early.par"
    path.write_text(text)
    model = rm.Model(path)
    time, wave = step_input(model, 0.1)
    out = model.run(wave, rm.Codes(boost=0), 0.0).sum_even
    assert crossing(time, out, 0.63 * 0.2) == pytest.approx(35e-12, abs=1.5e-12)


def test_negative_path_delay_fails(tmp_path):
    path = edited(tmp_path, "ctle_k3           = 2 1e13 5e10 1e13 0", "ctle_k3           = 2 1e13 5e10 1e13 -2e-11")
    message = refusal(path)
    assert "ctle_k3" in message and "negative delay" in message
    assert f"line {line_of(path.read_text(), 'ctle_k3')}" in message


# ---------------------------------------------------------------------------
# Slicer kickback
# ---------------------------------------------------------------------------

def kicked_model(tmp_path, even, error, odd):
    lines = []
    for line in UNITY.read_text().splitlines():
        key = line.split("=")[0].strip()
        table = {"kick_even_v": even, "kick_error_v": error, "kick_odd_v": odd}.get(key)
        lines.append(f"{key} = {' '.join(str(value) for value in table)}" if table else line)
    path = tmp_path / "kicked.par"
    path.write_text("\n".join(lines) + "\n")
    return rm.Model(path)


@pytest.mark.parametrize("volts", [0.1, -0.1])
def test_kickback_follows_the_decision(unity, tmp_path, volts):
    # 10 mV against a +1 decision on the odd summer, 3 mV and 1 mV on the even one
    dip = [0.0] + [-0.010] * 31
    model = kicked_model(tmp_path, [0.0] + [-0.003] * 31, [0.0] + [-0.001] * 31, dip)
    time, wave = step_input(model, volts, samples=3000)
    phase = 5e-12
    plain = unity.run(wave, rm.Codes(boost=0), phase)
    kicked = model.run(wave, rm.Codes(boost=0), phase)
    d = 1 if volts > 0 else -1

    # the error slicer decides 1 on the ones and 0 on the zeros at threshold
    # code 128, so its kick adds to the data slicer's either way
    late = time > 2e-9
    odd = (kicked.sum_odd - plain.sum_odd)[late]
    even = (kicked.sum_even - plain.sum_even)[late]
    assert np.median(odd) == pytest.approx(-0.010 * d, abs=2e-4)
    expected_even = -0.003 * d + (-0.001 if volts > 0 else 0.001)
    assert np.median(even) == pytest.approx(expected_even, abs=2e-4)
