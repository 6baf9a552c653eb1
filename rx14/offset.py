# ---------------------------------------------------------------------------
# offset.py  Trim search, slicer trip points and worst offsets
# ---------------------------------------------------------------------------

import math

import numpy as np

TRIM_BITS   = 7
TRIM_LOW    = -(1 << (TRIM_BITS - 1))
TRIM_HIGH   = (1 << (TRIM_BITS - 1)) - 1
LINEAR_MAX  = 0.1             # V, largest regeneration signal used for interpolation


class OffsetError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Worst of a set
# ---------------------------------------------------------------------------
# Each returns (key, value) of the worst entry. Ties go to the first key in
# sorted order, so the answer does not depend on the order of the entries.

def _checked(values):
    if not values:
        raise OffsetError("no values to pick the worst of")
    for key, value in values.items():
        if value is None or not math.isfinite(value):
            raise OffsetError(f"value of {key!r} is {value!r}")
    return sorted(values)


def worst_abs(values):
    keys = _checked(values)
    key = max(keys, key=lambda item: (abs(values[item]), -keys.index(item)))
    return key, values[key]


def worst_high(values):
    keys = _checked(values)
    key = max(keys, key=lambda item: (values[item], -keys.index(item)))
    return key, values[key]


def worst_low(values):
    keys = _checked(values)
    key = min(keys, key=lambda item: (values[item], keys.index(item)))
    return key, values[key]


# ---------------------------------------------------------------------------
# Trim search
# ---------------------------------------------------------------------------
# Successive approximation MSB first on the offset-binary code (code + 64).
# Each trial sets the next bit. A slicer that reads more ones than zeros has
# a positive effective input, so the trim must push it down: the trial bit
# is cleared where a higher code acts as a positive input (trim_sign +1)
# and kept where it acts as a negative one (trim_sign -1). The final code is
# the last kept one.

class TrimSearch:
    def __init__(self, trim_sign=1, bits=TRIM_BITS):
        if trim_sign not in (1, -1):
            raise OffsetError(f"trim sign must be +1 or -1, got {trim_sign!r}")
        self.trim_sign = trim_sign
        self.bits = bits
        self.kept = 0
        self.bit = bits - 1
        self.trials = []          # (two's-complement code, reads_one)

    @property
    def done(self):
        return self.bit < 0

    @property
    def trial(self):
        if self.done:
            raise OffsetError("the search has ended")
        return (self.kept | (1 << self.bit)) - (1 << (self.bits - 1))

    def update(self, reads_one):
        code = self.trial
        self.trials.append((code, bool(reads_one)))
        if bool(reads_one) != (self.trim_sign > 0):
            self.kept |= 1 << self.bit
        self.bit -= 1

    @property
    def final(self):
        if not self.done:
            raise OffsetError("the search has not ended")
        return self.kept - (1 << (self.bits - 1))

    @property
    def final_reads_one(self):
        """Decision that the final code gives, away from the code limits."""
        return self.trim_sign < 0

    def tried(self, code):
        """Decision already taken at a code, or None."""
        for trial, reads_one in self.trials:
            if trial == code:
                return reads_one
        return None


def search(decide, trim_sign=1, bits=TRIM_BITS):
    """Final two's-complement code of a search whose decisions come from decide(code)."""
    state = TrimSearch(trim_sign, bits)
    while not state.done:
        state.update(decide(state.trial))
    return state.final


def pin_levels(code, bits=TRIM_BITS):
    """Two's-complement code as pin levels P0 first."""
    if not TRIM_LOW <= code <= TRIM_HIGH:
        raise OffsetError(f"trim code {code} outside {TRIM_LOW} to {TRIM_HIGH}")
    word = code & ((1 << bits) - 1)
    return [(word >> index) & 1 for index in range(bits)]


# ---------------------------------------------------------------------------
# One slicer decision in a transient
# ---------------------------------------------------------------------------
# The slicer samples its input on the clock's rising crossing of vdd/2. Its
# input is read a few ps before that crossing, where the slicer's own
# kickback has not started. Its regenerating pair (LP - LN) is read on a
# grid of delays after the crossing; its sign at the last delay is the
# decision.

PRE_EDGE = 5e-12
DELAYS   = tuple(np.arange(2, 17) * 1e-12)


def rising_crossing(time, signal, level, after):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal - level
    index = np.nonzero((time[:-1] >= after) & (above[:-1] < 0) & (above[1:] >= 0))[0]
    if index.size == 0:
        raise OffsetError(f"no rising clock crossing after {after * 1e12:.1f} ps")
    first = index[0]
    share = -above[first] / (above[first + 1] - above[first])
    return float(time[first] + share * (time[first + 1] - time[first]))


def probe(time, clock, regen, summer, vdd, after=0.0, delays=DELAYS):
    """Input level, regeneration on the delay grid and decision of one clock edge."""
    time = np.asarray(time, dtype=float)
    for name, values in (("clock", clock), ("regen", regen), ("summer", summer)):
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise OffsetError(f"{name} waveform is missing, short or not finite")
    if time.size < 4 or np.any(np.diff(time) <= 0):
        raise OffsetError("time is too short or not increasing")
    edge = rising_crossing(time, clock, vdd / 2, after)
    if edge - PRE_EDGE < time[0] or edge + delays[-1] > time[-1]:
        raise OffsetError(f"the run does not cover the edge at {edge * 1e12:.1f} ps and its read-out")
    level = float(np.interp(edge - PRE_EDGE, time, summer))
    grid = np.interp(edge + np.asarray(delays), time, regen)
    return {"edge": edge, "level": level, "regen": grid, "reads_one": bool(grid[-1] > 0)}


# ---------------------------------------------------------------------------
# Trip point from two decisions
# ---------------------------------------------------------------------------
# The regeneration grows from the slicer's imbalance, so at a fixed delay
# after the edge it is proportional to the input less the trip point while
# it stays small. Two edges of the same slicer at the same code and two
# input levels give the trip point by a straight line through the
# regeneration at the latest delay where both are still within LINEAR_MAX.

def trip_point(first, second, limit=LINEAR_MAX):
    """Input level where the regeneration of two probes crosses zero."""
    level_a, level_b = first["level"], second["level"]
    regen_a = np.asarray(first["regen"], dtype=float)
    regen_b = np.asarray(second["regen"], dtype=float)
    if regen_a.shape != regen_b.shape or regen_a.size == 0:
        raise OffsetError("the two probes have different delay grids")
    if not all(math.isfinite(value) for value in (level_a, level_b)):
        raise OffsetError("a probe level is not finite")
    if abs(level_b - level_a) < 1e-6:
        raise OffsetError("the two probes sit at the same input level")
    usable = np.nonzero((np.abs(regen_a) <= limit) & (np.abs(regen_b) <= limit)
                        & (np.abs(regen_b - regen_a) > 1e-6))[0]
    if usable.size == 0:
        raise OffsetError("no delay keeps both probes in the linear range")
    index = usable[-1]
    slope = (regen_b[index] - regen_a[index]) / (level_b - level_a)
    if slope <= 0:
        raise OffsetError("the regeneration falls with a rising input")
    return float(level_a - regen_a[index] / slope), int(index)


def trip_from_slope(edge, first, second, limit=LINEAR_MAX):
    """Trip point of an edge at another code, on the slope that two probes give.

    The slope of the pair is taken at the latest delay where the edge is
    still within the linear range, so a large offset is read early. It
    serves to split an untrimmed offset into its parts, not as a trip
    point after the trim.
    """
    regen = np.asarray(edge["regen"], dtype=float)
    regen_a = np.asarray(first["regen"], dtype=float)
    regen_b = np.asarray(second["regen"], dtype=float)
    if not regen.shape == regen_a.shape == regen_b.shape:
        raise OffsetError("the probes have different delay grids")
    span = second["level"] - first["level"]
    if abs(span) < 1e-6:
        raise OffsetError("the two probes sit at the same input level")
    usable = np.nonzero((np.abs(regen) <= limit) & ((regen_b - regen_a) / span > 0))[0]
    if usable.size == 0:
        raise OffsetError("no delay keeps the edge in the linear range")
    index = usable[-1]
    return float(edge["level"] - regen[index] * span / (regen_b[index] - regen_a[index]))


# ---------------------------------------------------------------------------
# Probes around a trip point
# ---------------------------------------------------------------------------
# The trip point of a slicer at its final code and one resting state of the
# other phase comes from edges at that code and state: one with no probe
# current and probes with a bench current drawn from the summer's plus
# output into its minus output, which moves the level either way. A trip
# point is bracketed where the line through two edges adjacent in level
# crosses zero between them. Near its trip point an edge regenerates slowly
# and the other phase's kick bends its regeneration, so the line, taken at
# the latest delay where both edges are linear, and the decision at the last
# delay can disagree by a fraction of a millivolt; the line decides. Where no
# pair brackets the trip point, the next probe goes between two edges that
# decide apart, whose line is then taken later, or past the outermost edge
# on the side that every decision points to.

PROBE_MARGIN  = 1.5           # next probe's move over the distance still to cover
BRACKET_AGREE = 0.1e-3        # largest spread of two pairs that bracket one trip point


def crossing_pair(edges):
    """The two edges adjacent in level that decide apart, lower first, or None."""
    if not edges:
        raise OffsetError("no edges to bracket a trip point")
    ordered = sorted(edges, key=lambda item: item["level"])
    pairs = [(low, high) for low, high in zip(ordered, ordered[1:]) if low["reads_one"] != high["reads_one"]]
    if not pairs:
        return None
    if len(pairs) > 1:
        raise OffsetError("the decisions change more than once along the summer level")
    low, high = pairs[0]
    if low["reads_one"]:
        raise OffsetError("a lower summer level reads one where a higher one reads zero")
    return low, high


def bracketing_pairs(edges, limit=LINEAR_MAX):
    """(trip, (low, high)) of every pair adjacent in level whose line crosses zero between them."""
    ordered = sorted(edges, key=lambda item: item["level"])
    found = []
    for low, high in zip(ordered, ordered[1:]):
        try:
            trip, _ = trip_point(low, high, limit)
        except OffsetError:
            continue
        if low["level"] <= trip <= high["level"]:
            found.append((trip, (low, high)))
    return found


def resolve_trip(edges, per_amp, first_move, max_move):
    """Trip point of one slicer, code and resting state, or the probe current to run next.

    edges hold the level, regeneration, decision and probe current of every
    edge at that code and state; per_amp is the nominal move of the summer
    level for each ampere of probe current (negative). Returns one of
    ("bracketed", trip, (low, high)), ("beyond", bound, (base, outer)) or
    ("probe", current, None).
    """
    if not per_amp < 0:
        raise OffsetError(f"the probe current must lower the summer level, got {per_amp!r} V/A")
    bases = [item for item in edges if item["current"] == 0]
    if len(bases) != 1:
        raise OffsetError(f"{len(bases)} edges without probe current, one expected")
    base = bases[0]
    probes = [item for item in edges if item["current"] != 0]
    if not probes:
        return "probe", (-first_move if base["reads_one"] else first_move) / per_amp, None
    measured = [(item["level"] - base["level"]) / item["current"] for item in probes]
    if any(value >= 0 for value in measured):
        raise OffsetError("a probe current moves the summer level the wrong way")
    per_amp = min(measured, key=abs)

    # bracketed by a line
    found = bracketing_pairs(edges)
    if found:
        trips = [trip for trip, _ in found]
        if max(trips) - min(trips) > BRACKET_AGREE:
            raise OffsetError("two probe pairs bracket trip points "
                              f"{min(trips) * 1e3:.3f} and {max(trips) * 1e3:.3f} mV apart")
        trip, pair = found[0]
        return "bracketed", trip, pair

    # decided apart with no line between: a probe between them
    pair = crossing_pair(edges)
    if pair is not None:
        return "probe", 0.5 * (pair[0]["current"] + pair[1]["current"]), None

    # every edge decides alike: past the outermost one
    ordered = sorted(edges, key=lambda item: item["level"])
    below = base["reads_one"]
    outer, inner = (ordered[0], ordered[1]) if below else (ordered[-1], ordered[-2])
    span = abs(outer["level"] - base["level"])
    distance = 2 * span
    try:
        trip, _ = trip_point(inner, outer)
        if (trip < outer["level"]) == below:
            distance = abs(trip - base["level"])
    except OffsetError:
        pass
    move = max(PROBE_MARGIN * distance, 2 * span)
    if move > max_move:
        if span >= max_move * (1 - 1e-6):
            return "beyond", outer["level"], (base, outer)
        move = max_move
    return "probe", (-move if below else move) / per_amp, None


# ---------------------------------------------------------------------------
# Summer levels
# ---------------------------------------------------------------------------

def reference_level(plus, minus):
    """Summer output at zero input, the mean of its two tap sign states."""
    if not (math.isfinite(plus) and math.isfinite(minus)):
        raise OffsetError("a summer level is not finite")
    return 0.5 * (plus + minus)


def sigma(values):
    values = np.asarray(list(values), dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise OffsetError("too few or non-finite values for a sigma")
    return float(np.std(values, ddof=1))
