# ---------------------------------------------------------------------------
# rx14model.py  Python front of the RX14 receiver model library
# ---------------------------------------------------------------------------

import ctypes
import os
import pathlib
import sys
from dataclasses import dataclass, field, replace

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from rx14 import eye as eyes  # noqa: E402
from rx14.prbs import PERIOD, prbs7  # noqa: E402

# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------

LIBRARY     = ROOT / "build" / "model" / "librx14_ami.so"
BOOSTS      = 8
TAP_CODES   = 64
THR_CODES   = 256
TRIM_CODES  = 128
TRIM_ZERO   = 64          # index of trim code 0
UI_SAMPLES  = 64
WORD_BITS   = 8
Q_1E12      = 7.03
RJ_RMS      = 300e-15
NOISE_RMS   = 1e-3
MESSAGE     = 1024


class ModelError(RuntimeError):
    """The library refused a parameter file, a pulse or a code."""


@dataclass(frozen=True)
class Codes:
    boost: int = 4
    tap: int = 0
    thr: int = 128
    trim_even: int = 0
    trim_odd: int = 0
    trim_error: int = 0


# ---------------------------------------------------------------------------
# Library
# ---------------------------------------------------------------------------

_loaded = {}


def load_library(path=LIBRARY):
    """Load the model library through ctypes and declare its C entries."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing; build it with 'make model'")
    key = str(path.resolve())
    if key in _loaded:
        return _loaded[key]

    lib = ctypes.CDLL(key)
    double_p = ctypes.POINTER(ctypes.c_double)
    int_p = ctypes.POINTER(ctypes.c_int)
    long_p = ctypes.POINTER(ctypes.c_long)
    text, c_int, c_long, c_double = ctypes.c_char_p, ctypes.c_int, ctypes.c_long, ctypes.c_double

    lib.rx14_run.argtypes = [text, double_p, c_long, c_double] + [c_int] * 6 + [
        c_double, c_int, double_p, double_p, double_p, double_p, int_p, int_p, c_long,
        long_p, ctypes.c_char_p, c_long]
    lib.rx14_linear.argtypes = [text, double_p, c_long, c_double, c_int, double_p, text, c_long]
    lib.rx14_value.argtypes = [text, text, c_int, double_p, text, c_long]
    lib.rx14_chain_gain.argtypes = [text, c_int, c_double, double_p, text, c_long]
    lib.rx14_word_open.argtypes = [text, text, ctypes.c_longlong]
    lib.rx14_word_open.restype = ctypes.c_void_p
    lib.rx14_word_codes.argtypes = [ctypes.c_void_p] + [c_int] * 7 + [c_double]
    lib.rx14_word_analog.argtypes = [ctypes.c_void_p] + [c_double] * 4
    lib.rx14_word_next.argtypes = [ctypes.c_void_p, int_p, int_p]
    lib.rx14_word_close.argtypes = [ctypes.c_void_p]
    lib.rx14_last_error.restype = ctypes.c_char_p
    for name in ("rx14_run", "rx14_linear", "rx14_value", "rx14_chain_gain",
                 "rx14_word_codes", "rx14_word_analog", "rx14_word_next"):
        getattr(lib, name).restype = c_int
    _loaded[key] = lib
    return lib


def _pointer(array, kind=ctypes.c_double):
    return array.ctypes.data_as(ctypes.POINTER(kind))


def _check(status, message):
    if status != 0:
        raise ModelError(message.value.decode(errors="replace"))


# ---------------------------------------------------------------------------
# Pulse and pad waveform
# ---------------------------------------------------------------------------

@dataclass(frozen=True, eq=False)
class Pulse:
    """Differential pad response to one +1 symbol, uniform step from 0."""

    dt: float
    volts: np.ndarray

    def resampled(self, dt):
        time = np.arange(int(np.floor((self.volts.size - 1) * self.dt / dt)) + 1) * dt
        return Pulse(dt, np.interp(time, np.arange(self.volts.size) * self.dt, self.volts))


def read_pulse(path):
    """Read a two-column channel pulse file and check its time step."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: pulse file is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ModelError(f"{path} line {number}: expected time and volts")
        try:
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise ModelError(f"{path} line {number}: not a number") from None
    table = np.array(rows)
    if table.shape[0] < 3 or not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: a pulse needs three finite rows or more")
    steps = np.diff(table[:, 0])
    dt = steps[0]
    if dt <= 0 or abs(table[0, 0]) > 1e-3 * dt or np.any(np.abs(steps - dt) > 1e-3 * dt):
        raise ModelError(f"{path}: time must start at 0 with a uniform step")
    return Pulse(float(dt), table[:, 1].copy())


def pad_wave(bits, pulse, ui, tail_ui=None):
    """Pad waveform sum a_k p(t - k UI) for bits 0/1, at UI/64 a sample.

    The waveform runs tail_ui past the last symbol, by default the length
    of the pulse, so that every symbol's response is whole.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ModelError("bits must be a non-empty sequence of 0 and 1")
    dt = ui / UI_SAMPLES
    p = pulse.resampled(dt).volts
    if tail_ui is None:
        tail_ui = int(np.ceil(p.size / UI_SAMPLES))
    wave = np.zeros((bits.size + tail_ui) * UI_SAMPLES)
    for k, symbol in enumerate(2.0 * bits - 1.0):
        start = k * UI_SAMPLES
        stop = min(wave.size, start + p.size)
        wave[start:stop] += symbol * p[:stop - start]
    return np.arange(wave.size) * dt, wave


# ---------------------------------------------------------------------------
# Whole-waveform runs
# ---------------------------------------------------------------------------

@dataclass(frozen=True, eq=False)
class RunResult:
    time: np.ndarray
    sum_even: np.ndarray
    sum_odd: np.ndarray
    slicer_in: np.ndarray
    instants: np.ndarray
    decisions: np.ndarray        # 1 or 0
    errors: np.ndarray           # error slicer on even instants, -1 on odd


class Model:
    """One parameter file (one corner) through the library."""

    def __init__(self, param_path, library=LIBRARY):
        self.param_path = pathlib.Path(param_path)
        if not self.param_path.is_file():
            raise ModelError(f"{self.param_path}: parameter file is missing")
        self.lib = load_library(library)
        self._path = str(self.param_path).encode()
        self.ui = self.value("ui_s")
        self.dt = self.ui / UI_SAMPLES
        self.clock_delay = self.value("clock_delay_s")
        self.aperture = self.value("aperture_s")
        self.decision_delay = self.value("decision_delay_s")
        self.tap_v = np.array([self.value("sum_tap_v", code) for code in range(TAP_CODES)])
        self.thr_trip_v = np.array([self.value("thr_trip_v", code) for code in range(THR_CODES)])
        self.trim_v = np.array([self.value("trim_v", index) for index in range(TRIM_CODES)])

    def value(self, key, index=0):
        out = ctypes.c_double()
        message = ctypes.create_string_buffer(MESSAGE)
        _check(self.lib.rx14_value(self._path, key.encode(), index, ctypes.byref(out),
                                   message, MESSAGE), message)
        return out.value

    def chain_gain(self, boost, frequency=None):
        """Small-signal gain from the pads to the summer output, at Nyquist by default."""
        frequency = 0.5 / self.ui if frequency is None else frequency
        out = ctypes.c_double()
        message = ctypes.create_string_buffer(MESSAGE)
        _check(self.lib.rx14_chain_gain(self._path, boost, frequency, ctypes.byref(out),
                                        message, MESSAGE), message)
        return out.value

    def run(self, wave, codes, phase_s, dt=None, compression=True):
        """Run a pad waveform through the model with the DFE deciding."""
        dt = self.dt if dt is None else dt
        wave = np.ascontiguousarray(wave, dtype=float)
        size = wave.size
        sums = [np.zeros(size) for _ in range(3)]
        most = int(size * dt / self.ui) + 2
        instants = np.zeros(most)
        decisions = np.zeros(most, dtype=np.intc)
        errors = np.zeros(most, dtype=np.intc)
        count = ctypes.c_long()
        message = ctypes.create_string_buffer(MESSAGE)
        status = self.lib.rx14_run(
            self._path, _pointer(wave), size, dt, codes.boost, codes.tap, codes.thr,
            codes.trim_even, codes.trim_odd, codes.trim_error, phase_s, 0 if compression else 1,
            _pointer(sums[0]), _pointer(sums[1]), _pointer(sums[2]), _pointer(instants),
            _pointer(decisions, ctypes.c_int), _pointer(errors, ctypes.c_int), most,
            ctypes.byref(count), message, MESSAGE)
        _check(status, message)
        n = count.value
        return RunResult(np.arange(size) * dt, sums[0], sums[1], sums[2], instants[:n].copy(),
                         decisions[:n].copy(), errors[:n].copy())

    def linear(self, wave, boost, dt=None):
        """Summer output through the chain with every curve at its slope, no DFE."""
        dt = self.dt if dt is None else dt
        wave = np.ascontiguousarray(wave, dtype=float)
        out = np.zeros(wave.size)
        message = ctypes.create_string_buffer(MESSAGE)
        _check(self.lib.rx14_linear(self._path, _pointer(wave), wave.size, dt, boost,
                                    _pointer(out), message, MESSAGE), message)
        return out


def slicer_eyes(result, bits, ui, first=0):
    """Eye of each slice at the instants from `first` on, one bit each, and the worse."""
    bits = np.asarray(bits)
    instants = result.instants[first:first + bits.size]
    if bits.size != instants.size:
        raise ModelError(f"{bits.size} bits for {instants.size} sampling instants")
    inside = (instants - ui / 2 >= result.time[0]) & (instants + ui / 2 <= result.time[-1])
    slices = []
    for parity in (0, 1):
        pick = inside & ((np.arange(instants.size) + first) % 2 == parity)
        slices.append(eyes.eye(result.time, result.slicer_in, instants[pick], bits[pick], ui))
    return slices[0], slices[1], eyes.worst_eye(slices)


# ---------------------------------------------------------------------------
# Peak distortion
# ---------------------------------------------------------------------------

@dataclass(frozen=True, eq=False)
class PdaResult:
    height_mv: float
    width_ui: float
    centre_s: float              # sampling instant of symbol 0, pulse time
    phases_s: np.ndarray
    heights_mv: np.ndarray
    codes: Codes
    compression: bool


def _worst_patterns(cursors, first_post, tap_level):
    """Bits before and after the cursor that pull a one down, and the zero's mirror."""
    shaped = np.array(cursors, dtype=float)
    shaped[first_post] -= tap_level
    one = np.where(shaped > 0, 0, 1).astype(np.uint8)
    one[0] = 1
    return one, 1 - one


def _open_runs(phases, heights):
    """Open spans (width, left, right) of a height scan, edges at zero height."""
    is_open = heights > 0
    runs, k = [], 0
    while k < phases.size:
        if not is_open[k]:
            k += 1
            continue
        first = k
        while k + 1 < phases.size and is_open[k + 1]:
            k += 1
        left = phases[first] if first == 0 else np.interp(
            0.0, [heights[first - 1], heights[first]], [phases[first - 1], phases[first]])
        right = phases[k] if k == phases.size - 1 else np.interp(
            0.0, [heights[k + 1], heights[k]], [phases[k + 1], phases[k]])
        runs.append((right - left, left, right))
        k += 1
    return runs


def _linear_centre(model, linear_out, tap):
    """Middle of the widest linear peak-distortion eye within a UI of the peak."""
    ui, dt = model.ui, model.dt
    time = np.arange(linear_out.size) * dt
    peak = int(np.argmax(linear_out)) * dt
    phases = peak + np.arange(-UI_SAMPLES, UI_SAMPLES + 1) * dt
    phases = phases[(phases >= 0) & (phases < time[-1])]
    heights = []
    for phase in phases:
        js = np.arange(-int(np.floor(phase / ui)), int(np.floor((time[-1] - phase) / ui)) + 1)
        cursors = np.interp(phase + js * ui, time, linear_out)
        cursors[js == 1] -= model.tap_v[tap]
        heights.append(2 * (cursors[js == 0][0] - np.abs(cursors[js != 0]).sum()))
    runs = _open_runs(phases, np.array(heights))
    if not runs:
        return peak
    _, left, right = max(runs)
    return (left + right) / 2


def _pda_height(model, pulse, codes, linear_out, phase, compression, noise_v=0.0):
    """Worst one less worst zero at the summer output, sampled at phase.

    noise_v is an input offset at the pads set against each level, down for
    the one patterns and up for the zero patterns.
    """
    ui, dt = model.ui, model.dt
    span = linear_out.size * dt

    # Cursors y(phase + j UI), j from the earliest to the last in the response
    j_first = -int(np.floor(phase / ui))
    j_last = int(np.floor((span - dt - phase) / ui))
    js = np.arange(j_first, j_last + 1)
    cursors = np.interp(phase + js * ui, np.arange(linear_out.size) * dt, linear_out)
    main = int(np.nonzero(js == 0)[0][0])
    order = np.concatenate(([main], np.delete(np.arange(js.size), main)))
    post = int(np.nonzero(js[order] == 1)[0][0]) if 1 in js else 0
    one, zero = _worst_patterns(cursors[order], post, model.tap_v[codes.tap] if post else 0.0)

    # Bit m - j carries cursor j, with the cursor bit m on an even instant
    m = j_last + (j_last % 2)
    instant = phase + m * ui

    def sampled(pattern, against):
        bits = np.zeros(m - j_first + 1, dtype=np.uint8)
        bits[m - js[order]] = pattern
        _, wave = pad_wave(bits, pulse, ui, tail_ui=2)
        result = model.run(wave + against, codes, instant % (2 * ui), compression=compression)
        return eyes.sample(result.time, result.slicer_in, [instant])[0]

    # The bit the tap answers runs both ways and the worse counts, because a
    # limiting summer removes the post-cursor that the linear chain shows,
    # and the linear sign then picks the better case.
    levels = []
    for pattern, against in ((one, -noise_v), (zero, noise_v)):
        choices = [pattern]
        if post:
            flipped = pattern.copy()
            flipped[post] ^= 1
            choices.append(flipped)
        levels.append([sampled(choice, against) for choice in choices])
    return min(levels[0]) - max(levels[1])


def peak_distortion(model, pulse, codes, compression=True, steps=33, tail_ui=8, noise_v=0.0):
    """Peak-distortion eye at the summer output, scanned over the sampling phase.

    The worst one and zero patterns come from the pulse response through the
    linear chain (every curve at its slope, the tap level taken off the first
    post-cursor). Both are then run through the nonlinear model with the DFE
    deciding, with the bit before the cursor taken both ways, and the height
    is the worst one less the worst zero at the sampling instant. The scan covers one UI around the centre of the linear
    eye. The width is the open span of the scan and the centre its middle,
    where the height is taken again.
    """
    if steps < 5:
        raise ModelError("peak distortion needs five phases or more")
    ui, dt = model.ui, model.dt
    pulse = pulse.resampled(dt)
    padded = np.concatenate((pulse.volts, np.zeros(tail_ui * UI_SAMPLES)))
    linear_out = model.linear(padded, codes.boost)
    if -linear_out.min() > linear_out.max():
        raise ModelError(f"the chain inverts the pulse at boost {codes.boost}; "
                         "the signs of G in the parameter file disagree")
    centre = _linear_centre(model, linear_out, codes.tap)

    phases = centre + np.linspace(-ui / 2, ui / 2, steps)
    phases = phases[phases >= 0]
    heights = np.array([_pda_height(model, pulse, codes, linear_out, phase, compression, noise_v)
                        for phase in phases])

    # Widest open run, edges interpolated to zero height
    runs = _open_runs(phases, heights)
    if not runs:
        best = int(np.argmax(heights))
        return PdaResult(heights[best] * 1e3, 0.0, phases[best], phases, heights * 1e3,
                         codes, compression)
    width, left, right = max(runs)
    centre = (left + right) / 2
    height = _pda_height(model, pulse, codes, linear_out, centre, compression, noise_v)
    return PdaResult(height * 1e3, width / ui, centre, phases, heights * 1e3, codes, compression)


# ---------------------------------------------------------------------------
# Timing margin
# ---------------------------------------------------------------------------

@dataclass(frozen=True, eq=False)
class MarginResult:
    margin_ui: float
    noise_mv: float              # input-referred rms
    pda: PdaResult               # heights with the noise set against each level
    note: str


def margin_ui(model, pulse, codes, rj_rms=RJ_RMS, noise_rms=NOISE_RMS, q=Q_1E12, steps=65,
              compression=True, show=True):
    """Timing margin at 1e-12, an estimate from the peak-distortion eye.

    Assumptions: the worst-case patterns of the peak-distortion eye bound the
    deterministic part, so the estimate is conservative against a statistical
    eye. The input-referred noise (1 mV rms by default) is Gaussian, and at
    1e-12 it is taken as Q sigma at the pads, set against each level: the one
    patterns are lowered and the zero patterns raised by Q sigma before they
    go through the nonlinear chain. The chain limits, so noise at the pads is
    compressed with the signal wherever the signal is large, and only near
    the eye's edges does it pass at the small-signal gain. The random jitter
    (300 fs rms by default) is Gaussian and independent of the noise. The
    margin is the width of the phase span where the eye stays open with the
    noise against it, less 2 Q sigma_t, with Q = 7.03.
    """
    pda = peak_distortion(model, pulse, codes, compression=compression, steps=steps,
                          noise_v=q * noise_rms)
    margin = pda.width_ui - 2 * q * rj_rms / model.ui

    note = (f"timing margin {margin:.3f} UI at 1e-12 is a model estimate: peak-distortion eye "
            f"at boost {codes.boost}, tap {codes.tap}, {rj_rms * 1e15:.0f} fs rms random jitter, "
            f"{noise_rms * 1e3:.2f} mV rms input-referred noise set at Q sigma against each "
            f"level at the pads, both Gaussian, Q = {q}")
    if show:
        print(note)
    return MarginResult(margin, noise_rms * 1e3, pda, note)


# ---------------------------------------------------------------------------
# Word entry
# ---------------------------------------------------------------------------

class WordModel:
    """The word-level entry: 8 bits and ERR of each 1.75 GHz word."""

    def __init__(self, param_path, pulse_path, seed=1, library=LIBRARY):
        self.handle = None
        self.lib = load_library(library)
        handle = self.lib.rx14_word_open(str(param_path).encode(), str(pulse_path).encode(), seed)
        if not handle:
            raise ModelError(self.lib.rx14_last_error().decode(errors="replace"))
        self.handle = ctypes.c_void_p(handle)

    def codes(self, codes, phase_s, cal=False):
        status = self.lib.rx14_word_codes(self.handle, codes.boost, codes.tap, codes.thr,
                                          codes.trim_even, codes.trim_odd, codes.trim_error,
                                          int(cal), phase_s)
        if status:
            raise ModelError(self.lib.rx14_last_error().decode(errors="replace"))

    def analog(self, offset_even=0.0, offset_odd=0.0, offset_error=0.0, noise_rms=0.0):
        status = self.lib.rx14_word_analog(self.handle, offset_even, offset_odd, offset_error,
                                           noise_rms)
        if status:
            raise ModelError(self.lib.rx14_last_error().decode(errors="replace"))

    def next(self):
        """Return the word's bits D[0]..D[7] (D[0] earliest) and ERR."""
        data, err = ctypes.c_int(), ctypes.c_int()
        if self.lib.rx14_word_next(self.handle, ctypes.byref(data), ctypes.byref(err)):
            raise ModelError(self.lib.rx14_last_error().decode(errors="replace"))
        return [(data.value >> bit) & 1 for bit in range(WORD_BITS)], err.value

    def close(self):
        if self.handle:
            self.lib.rx14_word_close(self.handle)
            self.handle = None

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def __del__(self):
        self.close()


# ---------------------------------------------------------------------------
# Sign-sign LMS of the tap and the error threshold
# ---------------------------------------------------------------------------

@dataclass(frozen=True, eq=False)
class LmsResult:
    tap: int
    thr: int
    converged: bool
    pinned: list
    trace: np.ndarray = field(repr=False)   # rows: word, tap, thr, both adapting


class _Accumulator:
    """Steps the code once the sum of signs reaches 2^shift either way."""

    def __init__(self, shift):
        self.limit = 1 << shift
        self.total = 0

    def add(self, sign):
        self.total += sign
        if abs(self.total) >= self.limit:
            step = int(np.sign(self.total))
            self.total = 0
            return step
        return 0


def one_level_code(model, pulse, codes, phase_s, compression=True):
    """Threshold code nearest the median one level of a PRBS7 run."""
    span = pulse.volts.size * pulse.dt
    bits = np.tile(prbs7(PERIOD), int(np.ceil(span / model.ui / PERIOD)) + 2)
    _, wave = pad_wave(bits, pulse, model.ui, tail_ui=0)
    result = model.run(wave, codes, phase_s, compression=compression)

    # Only instants that every earlier symbol has reached
    even = result.errors >= 0
    late = result.instants > span
    values = eyes.sample(result.time, result.sum_even, result.instants[even & late])
    ones = values[result.decisions[even & late] == 1]
    if ones.size == 0:
        raise ModelError("no data ones reached the error slicer")
    return int(np.argmin(np.abs(model.thr_trip_v - np.median(ones))))


def lms(model, pulse, pulse_path, codes, phase_s, shift_thr=2, shift_tap=3, thr_start=None,
        reversals=6, both_words=6000, settle_words=64, stuck_steps=16, noise_rms=NOISE_RMS,
        seed=1):
    """Sign-sign LMS of the tap and the threshold on PRBS7 through the word entry.

    Error samples count on data ones only (D[0] = 1). The threshold steps by
    sign(e) and the tap by sign(e) d(n-1), with d(n-1) the odd bit before
    D[0], each through an accumulator of 2^shift. The threshold adapts alone
    until it has reversed direction `reversals` times, then both adapt for
    `both_words` words. The equilibrium is the median code of the last half.
    A code at a limit over that half is reported in `pinned`, and a threshold
    pushed against a limit for `stuck_steps` steps in a row ends the run
    there, unconverged. The slicers see
    the input-referred noise (1 mV rms by default) referred to the summer
    output. Noise narrows the dead band that discrete cursors leave around
    the tap's equilibrium, where sign(e) does not depend on d(n-1).
    """
    if thr_start is None:
        thr_start = one_level_code(model, pulse, codes, phase_s)
    current = replace(codes, thr=thr_start)
    trace = []
    with WordModel(model.param_path, pulse_path, seed) as word:
        word.analog(noise_rms=noise_rms)
        word.codes(current, phase_s)
        for _ in range(settle_words):
            previous, _ = word.next()

        thr_acc, tap_acc = _Accumulator(shift_thr), _Accumulator(shift_tap)
        last_step, turns, both, both_count, count, stuck = 0, 0, False, 0, 0, 0
        limit_words = settle_words + 40 * THR_CODES * (1 << shift_thr) + both_words
        while count < limit_words and (not both or both_count < both_words) and stuck < stuck_steps:
            bits, err = word.next()
            count += 1
            if both:
                both_count += 1
            if bits[0] == 1:
                e = 1 if err else -1
                thr_step = thr_acc.add(e)
                tap_step = tap_acc.add(e * (2 * previous[-1] - 1)) if both else 0
                if thr_step:
                    if last_step and thr_step != last_step:
                        turns += 1
                    last_step = thr_step
                    both = both or turns >= reversals
                    stuck = stuck + 1 if current.thr + thr_step in (-1, THR_CODES) else 0
                if thr_step or tap_step:
                    current = replace(current,
                                      thr=int(np.clip(current.thr + thr_step, 0, THR_CODES - 1)),
                                      tap=int(np.clip(current.tap + tap_step, 0, TAP_CODES - 1)))
                    word.codes(current, phase_s)
            trace.append((count, current.tap, current.thr, int(both)))
            previous = bits

    trace = np.array(trace)
    tail = trace[trace[:, 3] == 1]
    tail = tail[tail.shape[0] // 2:] if tail.size else trace[trace.shape[0] // 2:]
    tap = int(np.round(np.median(tail[:, 1])))
    thr = int(np.round(np.median(tail[:, 2])))
    pinned = []
    if stuck >= stuck_steps or np.all(tail[:, 2] == 0) or np.all(tail[:, 2] == THR_CODES - 1):
        pinned.append("thr")
    if np.all(tail[:, 1] == TAP_CODES - 1):
        pinned.append("tap")
    if stuck >= stuck_steps:
        thr = current.thr
    return LmsResult(tap, thr, bool(both) and stuck < stuck_steps, pinned, trace)


# ---------------------------------------------------------------------------
# CTLE code choice and bench clock phase
# ---------------------------------------------------------------------------

@dataclass(frozen=True, eq=False)
class BoostChoice:
    boost: int
    codes: Codes
    pda: PdaResult
    rows: list                   # (boost, tap, thr, height_mv, width_ui, centre_s, pinned)


def _area(pda, ui):
    """Open area of a peak-distortion eye, mV times UI."""
    heights = np.clip(pda.heights_mv, 0.0, None)
    return float(np.sum((heights[1:] + heights[:-1]) / 2 * np.diff(pda.phases_s))) / ui


def choose_boost(model, pulse, pulse_path, steps=33, **lms_options):
    """LMS codes and peak-distortion eye at every boost code; the largest eye area wins.

    The chain limits, so the eye height barely moves with the boost while the
    width carries the equalization. The open area of the eye weighs both.
    """
    rows, best = [], None
    for boost in range(BOOSTS):
        start = peak_distortion(model, pulse, Codes(boost=boost), steps=steps)
        phase = start.centre_s % (2 * model.ui)
        adapted = lms(model, pulse, pulse_path, Codes(boost=boost), phase, **lms_options)
        codes = Codes(boost=boost, tap=adapted.tap, thr=adapted.thr)
        pda = peak_distortion(model, pulse, codes, steps=steps)
        rows.append((boost, adapted.tap, adapted.thr, pda.height_mv, pda.width_ui, pda.centre_s,
                     adapted.pinned))
        if best is None or _area(pda, model.ui) > _area(best.pda, model.ui):
            best = BoostChoice(boost, codes, pda, rows)
    return replace(best, rows=rows)


def clock_phase_ps(model, centre_s):
    """CKP rising crossing after a transmitter symbol boundary, modulo 2 UI, in ps."""
    return ((centre_s - model.clock_delay) % (2 * model.ui)) * 1e12


# ---------------------------------------------------------------------------
# IBIS-AMI through pyibis-ami
# ---------------------------------------------------------------------------

def ami_params(param_path, codes, phase_s=0.0, compression=True):
    """Model_Specific values of the AMI parameter string, with the file as an absolute path."""
    return {"root_name": "rx14", "param_file": os.path.abspath(param_path), "boost": codes.boost,
            "tap": codes.tap, "thr": codes.thr, "trim_even": codes.trim_even,
            "trim_odd": codes.trim_odd, "trim_error": codes.trim_error,
            "phase_ps": phase_s * 1e12, "compression": bool(compression)}


def ami_model(param_path, codes, impulse, dt, ui, phase_s=0.0, compression=True,
              library=LIBRARY):
    """Load the library through pyibis-ami's AMIModel and run AMI_Init."""
    from pyibisami.ami.model import AMIModel, AMIModelInitializer

    if not pathlib.Path(library).is_file():
        raise ModelError(f"{library} is missing; build it with 'make model'")
    model = AMIModel(str(library))
    impulse = np.asarray(impulse, dtype=float)
    init = AMIModelInitializer(ami_params(param_path, codes, phase_s, compression),
                               channel_response=(ctypes.c_double * impulse.size)(*impulse),
                               row_size=impulse.size,
                               num_aggressors=0, sample_interval=ctypes.c_double(dt),
                               bit_time=ctypes.c_double(ui))
    model.initialize(init)
    message = model.msg.decode(errors="replace") if model.msg else ""
    if message.startswith("rx14: error"):
        raise ModelError(message)
    return model
