# ---------------------------------------------------------------------------
# test_offset.py  Trim search, trip points and worst offsets
# ---------------------------------------------------------------------------

import threading
from pathlib import Path

import numpy as np
import pytest

from benches import offset as bench
from rx14 import offset, wave

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7


# ---------------------------------------------------------------------------
# Worst of a set
# ---------------------------------------------------------------------------

def test_worst_picks_in_either_order():
    values = {("a", 1): 2.0e-3, ("b", 2): -7.5e-3, ("c", 3): 5.0e-3}
    backwards = dict(reversed(list(values.items())))
    for case in (values, backwards):
        assert offset.worst_abs(case) == (("b", 2), -7.5e-3)
        assert offset.worst_high(case) == (("c", 3), 5.0e-3)
        assert offset.worst_low(case) == (("b", 2), -7.5e-3)


def test_worst_tie_goes_to_the_first_key():
    assert offset.worst_abs({2: -1.0, 1: 1.0}) == (1, 1.0)
    assert offset.worst_abs({1: 1.0, 2: -1.0}) == (1, 1.0)


def test_worst_refuses_empty_or_non_finite():
    with pytest.raises(offset.OffsetError):
        offset.worst_abs({})
    with pytest.raises(offset.OffsetError):
        offset.worst_high({1: 1.0, 2: float("nan")})
    with pytest.raises(offset.OffsetError):
        offset.worst_low({1: None})


# ---------------------------------------------------------------------------
# Trim search
# ---------------------------------------------------------------------------

def slicer(offset_v, step_v, trim_sign):
    """Decision of a slicer whose trim adds trim_sign x step x code to its input."""
    return lambda code: offset_v + trim_sign * step_v * code > 0


@pytest.mark.parametrize("offset_v, expected", [(10.3e-3, 6), (-10.3e-3, -7), (0.7e-3, 0), (94.0e-3, 62),
                                                (100e-3, 63), (-95.0e-3, -64), (-100e-3, -64)])
def test_search_finds_the_last_code_that_reads_ones(offset_v, expected):
    # the trim acts as a negative input: the search ends on the highest code still reading ones
    assert offset.search(slicer(offset_v, 1.5e-3, -1), trim_sign=-1) == expected


@pytest.mark.parametrize("offset_v, expected", [(10.3e-3, -7), (-10.3e-3, 6), (100e-3, -64), (-100e-3, 63),
                                                (-94.0e-3, 62)])
def test_search_finds_the_last_code_that_reads_zeros(offset_v, expected):
    assert offset.search(slicer(offset_v, 1.5e-3, 1), trim_sign=1) == expected


def test_search_with_the_sign_swapped_runs_to_a_limit():
    for offset_v in (10.3e-3, -10.3e-3):
        right = offset.search(slicer(offset_v, 1.5e-3, -1), trim_sign=-1)
        wrong = offset.search(slicer(offset_v, 1.5e-3, -1), trim_sign=1)
        assert wrong != right
        assert wrong in (offset.TRIM_LOW, offset.TRIM_HIGH)


def test_search_trials_are_msb_first_on_offset_binary():
    state = offset.TrimSearch(-1)
    trials = []
    for reads_one in (True, False, True, True, False, True, True):
        trials.append(state.trial)
        state.update(reads_one)
    # a one keeps the trial bit, because a higher code acts as a negative input
    assert trials == [0, 32, 16, 24, 28, 26, 27]
    assert state.done and state.final == 27
    assert state.tried(27) is True and state.tried(32) is False and state.tried(5) is None
    with pytest.raises(offset.OffsetError):
        state.trial


def test_search_takes_seven_trials_and_ends_at_both_limits():
    for reads_one, final in ((True, 63), (False, -64)):
        state = offset.TrimSearch(-1)
        trials = []
        while not state.done:
            trials.append(state.trial)
            state.update(reads_one)
        assert len(trials) == 7 and trials[0] == 0
        assert state.final == final
    assert (offset.TRIM_LOW, offset.TRIM_HIGH) == (-64, 63)


def test_search_refuses_a_bad_sign_and_an_early_final():
    with pytest.raises(offset.OffsetError):
        offset.TrimSearch(0)
    with pytest.raises(offset.OffsetError):
        offset.TrimSearch(1).final


def test_pin_levels_are_twos_complement_lsb_first():
    assert offset.pin_levels(0) == [0, 0, 0, 0, 0, 0, 0]
    assert offset.pin_levels(-1) == [1, 1, 1, 1, 1, 1, 1]
    assert offset.pin_levels(5) == [1, 0, 1, 0, 0, 0, 0]
    assert offset.pin_levels(-64) == [0, 0, 0, 0, 0, 0, 1]
    assert offset.pin_levels(63) == [1, 1, 1, 1, 1, 1, 0]
    for code in (64, -65):
        with pytest.raises(offset.OffsetError):
            offset.pin_levels(code)


# ---------------------------------------------------------------------------
# One edge
# ---------------------------------------------------------------------------

def edge_case(level, trip, gain=20.0, edge=30e-12, tau=4e-12):
    """Clock ramp, summer level with a kick after the edge, regeneration from the imbalance."""
    time = np.arange(0, 60e-12, 0.25e-12)
    clock = VDD * np.clip((time - (edge - 7.5e-12)) / 15e-12, 0, 1)
    summer = np.full(time.size, level) + np.where(time > edge, 1e-3, 0.0)
    regen = gain * (level - trip) * np.where(time > edge, np.exp((time - edge) / tau) - 1, 0.0)
    regen = np.clip(regen, -0.6, 0.6)
    return time, clock, regen, summer


def test_probe_reads_the_level_before_the_edge_and_the_decision():
    time, clock, regen, summer = edge_case(-2e-3, -3e-3)
    found = offset.probe(time, clock, regen, summer, VDD)
    assert found["edge"] == pytest.approx(30e-12, abs=0.1e-12)
    assert found["level"] == pytest.approx(-2e-3, abs=1e-9)
    assert found["reads_one"] is True
    time, clock, regen, summer = edge_case(-4e-3, -3e-3)
    assert offset.probe(time, clock, regen, summer, VDD)["reads_one"] is False


def test_probe_refuses_a_run_without_an_edge_or_with_a_gap():
    time, clock, regen, summer = edge_case(0.0, 1e-3)
    with pytest.raises(offset.OffsetError):
        offset.probe(time, np.zeros(time.size), regen, summer, VDD)
    with pytest.raises(offset.OffsetError):
        offset.probe(time[:150], clock[:150], regen[:150], summer[:150], VDD)
    summer = summer.copy()
    summer[10] = np.nan
    with pytest.raises(offset.OffsetError):
        offset.probe(time, clock, regen, summer, VDD)


def test_edge_written_by_the_bench_is_read():
    names = ["clock", "regen_even", "summer_even", "regen_error", "summer_error"]
    data = wave.read_wrdata(CASES / "offset_edge.txt", names)
    found = offset.probe(data["time"], data["clock"], data["regen_even"], data["summer_even"], VDD)
    assert 25e-12 < found["edge"] < 35e-12
    assert found["level"] == pytest.approx(-5.597e-3, abs=2e-6)
    assert found["reads_one"] == (found["regen"][-1] > 0)


def test_garbled_or_missing_bench_output_fails():
    names = ["clock", "regen_even", "summer_even", "regen_error", "summer_error"]
    with pytest.raises(ValueError):
        wave.read_wrdata(CASES / "offset_edge_garbled.txt", names)
    with pytest.raises(ValueError):
        wave.read_wrdata(CASES / "no_such_edge.txt", names)
    with pytest.raises(bench.BenchError):
        bench.read_raw(CASES / "offset_nominal_short.txt")
    with pytest.raises(bench.BenchError):
        bench.read_raw(CASES / "no_such_nominal.raw")


# ---------------------------------------------------------------------------
# Trip point
# ---------------------------------------------------------------------------

def two_edges(trip, levels, gain=20.0):
    found = []
    for level in levels:
        time, clock, regen, summer = edge_case(level, trip, gain)
        found.append(offset.probe(time, clock, regen, summer, VDD))
    return found


@pytest.mark.parametrize("levels", [(-1e-3, 2e-3), (2e-3, -1e-3), (0.5e-3, 3e-3)])
def test_trip_point_is_found_between_or_beside_the_edges(levels):
    first, second = two_edges(1.2e-3, levels)
    trip, _ = offset.trip_point(first, second)
    assert trip == pytest.approx(1.2e-3, abs=2e-6)
    assert offset.trip_point(second, first)[0] == pytest.approx(trip, abs=1e-9)


def test_trip_point_uses_an_earlier_delay_when_the_later_ones_saturate():
    first, second = two_edges(0.0, (-6e-3, 6e-3))
    trip, index = offset.trip_point(first, second)
    assert trip == pytest.approx(0.0, abs=2e-6)
    assert index < len(offset.DELAYS) - 1


def test_trip_point_refuses_equal_levels_and_a_falling_slope():
    first, second = two_edges(0.0, (1e-3, 1e-3))
    with pytest.raises(offset.OffsetError):
        offset.trip_point(first, second)
    first, second = two_edges(0.0, (-1e-3, 1e-3))
    second = dict(second, regen=-np.asarray(second["regen"]))
    first = dict(first, regen=-np.asarray(first["regen"]))
    with pytest.raises(offset.OffsetError):
        offset.trip_point(first, second)


def test_trip_from_slope_reads_a_far_edge_early():
    first, second = two_edges(1e-3, (0.0, 2e-3))
    far = two_edges(-1e-3, (5e-3,))[0]
    # the far edge sits 6 mV off its own trip point, on the same slope
    assert offset.trip_from_slope(far, first, second) == pytest.approx(-1e-3, abs=5e-6)


def test_reference_level_is_the_mean_of_the_tap_signs():
    assert offset.reference_level(-0.140, 0.150) == pytest.approx(0.005)
    with pytest.raises(offset.OffsetError):
        offset.reference_level(float("nan"), 0.0)


# ---------------------------------------------------------------------------
# Early stop and deck contents
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value, broken", [(7.2, False), (39.9, False), (40.1, True), (144.0, True)])
def test_only_a_residual_past_40_mv_at_tap_0_stops(value, broken):
    assert bench.trim_broken({"residual_tap0_mv": value, "residual_tap63_mv": 200.0}) is broken


def test_the_early_stop_reads_tap_0_and_not_the_worst_tap():
    assert bench.trim_broken({"residual_tap0_mv": 80.0, "residual_mv": 10.0})
    assert not bench.trim_broken({"residual_tap0_mv": 10.0, "residual_mv": 80.0})


def test_the_early_stop_refuses_a_missing_or_non_finite_residual():
    for figures in ({}, {"residual_tap0_mv": float("nan")}, {"residual_tap0_mv": None}):
        with pytest.raises(bench.BenchError):
            bench.trim_broken(figures)


def test_lane_deck_loads_the_decisions_with_the_flop_inputs():
    lines = bench.lane_part(VDD, "ck0", {}, 0, 4)
    assert not [line for line in lines if line.split() and line.split()[-1] == "dff"]
    loads = {line.split()[1]: line.split()[3] for line in lines if line.startswith("Cf")}
    assert loads == {"de": "0.22f", "do": "0.22f", "er": "0.22f", "ck0": "3.6e-16", "ck180": "1.8e-16"}


def sources(lines):
    return {line.split()[0]: float(line.split()[3]) for line in lines
            if line.startswith(("Vboost", "Vtrim", "Vtap"))}


@pytest.mark.parametrize("part", [lambda boost: bench.lane_part(VDD, "ck0", {"even": -64, "odd": 63}, 5, boost),
                                  lambda boost: bench.held_part(VDD, boost)])
def test_every_deck_runs_at_the_boost_code(part):
    for boost, levels in ((5, (1, 0, 1)), (6, (0, 1, 1)), (1, (1, 0, 0))):
        lines = part(boost)
        found = sources(lines)
        assert [found[f"Vboost{index}"] for index in range(3)] == [level * VDD for level in levels]
        afe = [line.split() for line in lines if line.startswith("Xafe")]
        assert len(afe) == 1 and afe[0][4:7] == ["boost0", "boost1", "boost2"]


def test_lane_deck_drives_seven_trim_pins_and_the_tap_code():
    found = sources(bench.lane_part(VDD, "ck0", {"even": -64, "odd": 63, "error": 5}, 37, 0))
    assert [found[f"Vtrime{index}"] for index in range(7)] == [0, 0, 0, 0, 0, 0, VDD]
    assert [found[f"Vtrimo{index}"] for index in range(7)] == [VDD] * 6 + [0]
    assert [found[f"Vtrimx{index}"] for index in range(7)] == [VDD, 0, VDD, 0, 0, 0, 0]
    assert [found[f"Vtap{index}"] for index in range(6)] == [VDD, 0, VDD, 0, 0, VDD]


def test_a_boost_code_outside_three_bits_is_refused():
    for boost in (-1, 8):
        with pytest.raises(bench.BenchError):
            bench.boost_levels(boost)


# ---------------------------------------------------------------------------
# Probes around a trip point
# ---------------------------------------------------------------------------
# The stand-in summer moves 0.5 mV down for each microampere of probe current.

PER_AMP = -500.0


def edge(level, trip, current=0.0, code=0, state=1, gain=20.0):
    time, clock, regen, summer = edge_case(level, trip, gain)
    found = offset.probe(time, clock, regen, summer, VDD)
    found.update(current=current, code=code, state=state)
    return found


def probed(base, trip, current, gain=20.0, state=1):
    return edge(base + PER_AMP * current, trip, current=current, state=state, gain=gain)


def test_crossing_pair_is_the_adjacent_pair_that_decides_apart():
    edges = [edge(-1e-3, -2e-3), probed(-1e-3, -2e-3, 6e-6), probed(-1e-3, -2e-3, 12e-6)]
    for order in (edges, edges[::-1]):
        low, high = offset.crossing_pair(order)
        assert (low["current"], high["current"]) == (6e-6, 0.0)
    assert offset.crossing_pair(edges[:1]) is None
    assert offset.crossing_pair([edges[0], probed(-1e-3, -2e-3, 1e-6)]) is None


def test_crossing_pair_refuses_no_edges_two_crossings_or_a_falling_decision():
    with pytest.raises(offset.OffsetError):
        offset.crossing_pair([])
    with pytest.raises(offset.OffsetError):
        offset.crossing_pair([edge(-1e-3, -2e-3), edge(-4e-3, -2e-3), edge(-7e-3, -8e-3)])
    with pytest.raises(offset.OffsetError):
        offset.crossing_pair([edge(-1e-3, 0.0), edge(-4e-3, -6e-3)])


def test_bracketing_pairs_are_those_whose_line_crosses_between_them():
    edges = [edge(-1e-3, -2e-3), probed(-1e-3, -2e-3, 6e-6), probed(-1e-3, -2e-3, 12e-6)]
    for order in (edges, edges[::-1]):
        found = offset.bracketing_pairs(order)
        assert len(found) == 1
        trip, (low, high) = found[0]
        assert trip == pytest.approx(-2e-3, abs=2e-6) and (low["current"], high["current"]) == (6e-6, 0.0)
    assert offset.bracketing_pairs([edge(-1e-3, -2e-3), probed(-1e-3, -2e-3, 1e-6)]) == []


def test_the_first_probe_goes_the_way_the_decision_points():
    # reads one: the trip point is under the level, so the current pulls the level down
    assert offset.resolve_trip([edge(-1e-3, -2e-3)], PER_AMP, 4e-3, 0.2) == ("probe", pytest.approx(8e-6), None)
    assert offset.resolve_trip([edge(-1e-3, 0.0)], PER_AMP, 4e-3, 0.2) == ("probe", pytest.approx(-8e-6), None)


@pytest.mark.parametrize("trip", [-2e-3, 0.5e-3])
def test_a_trip_point_is_bracketed_on_either_side(trip):
    current = 8e-6 if trip < -1e-3 else -8e-6
    edges = [edge(-1e-3, trip), probed(-1e-3, trip, current)]
    for order in (edges, edges[::-1]):
        kind, found, pair = offset.resolve_trip(order, PER_AMP, 4e-3, 0.2)
        assert kind == "bracketed" and found == pytest.approx(trip, abs=2e-6)
        assert {item["current"] for item in pair} == {0.0, current}


def test_a_probe_that_falls_short_asks_for_a_farther_one():
    # the trip lies 10 mV under the level and a 4 mV probe fell short: 15 mV is asked for
    edges = [edge(0.0, -10e-3, gain=2.0), probed(0.0, -10e-3, 8e-6, gain=2.0)]
    assert offset.resolve_trip(edges, PER_AMP, 4e-3, 0.2) == ("probe", pytest.approx(30e-6), None)
    # the move measured is half the nominal one, so twice the current is asked for
    edges = [edge(0.0, -10e-3, gain=2.0), edge(-4e-3, -10e-3, current=16e-6, gain=2.0)]
    assert offset.resolve_trip(edges, PER_AMP, 4e-3, 0.2) == ("probe", pytest.approx(60e-6), None)
    # with no line through the two, three times the probe's move is asked for
    edges = [edge(0.0, -40e-3), probed(0.0, -40e-3, 8e-6)]
    assert offset.resolve_trip(edges, PER_AMP, 4e-3, 0.2) == ("probe", pytest.approx(24e-6), None)
    # and on the upper side the current turns round
    edges = [edge(0.0, 10e-3, gain=2.0), probed(0.0, 10e-3, -8e-6, gain=2.0)]
    assert offset.resolve_trip(edges, PER_AMP, 4e-3, 0.2) == ("probe", pytest.approx(-30e-6), None)


def test_a_trip_point_past_the_largest_probe_is_a_bound():
    edges = [edge(0.0, -300e-3, gain=0.1), probed(0.0, -300e-3, 400e-6, gain=0.1)]
    kind, bound, _ = offset.resolve_trip(edges, PER_AMP, 4e-3, 0.2)
    assert kind == "beyond" and bound == pytest.approx(-200e-3, abs=1e-6)
    # short of the largest probe, the largest probe is asked for
    edges = [edge(0.0, -300e-3, gain=0.1), probed(0.0, -300e-3, 100e-6, gain=0.1)]
    assert offset.resolve_trip(edges, PER_AMP, 4e-3, 0.2) == ("probe", pytest.approx(400e-6), None)


def marginal(level, regen_before, regen_last, current=0.0):
    """An edge whose regeneration turns over near its last delay, as one at its trip point does."""
    regen = np.full(len(offset.DELAYS), regen_before)
    regen[-1] = regen_last
    return {"level": level, "regen": regen, "reads_one": regen_last > 0, "current": current, "code": 0,
            "state": 0}


def test_the_line_decides_where_a_marginal_edge_turns_over_late():
    # the edge reads one by 0.4 mV of regeneration, but its line with a probe over it
    # crosses zero 0.4 mV over it, between the two
    base = marginal(0.0, -2e-3, 0.4e-3)
    probe = marginal(6e-3, 28e-3, 0.3, current=-12e-6)
    kind, trip, _ = offset.resolve_trip([base, probe], PER_AMP, 4e-3, 0.2)
    assert kind == "bracketed" and trip == pytest.approx(0.4e-3, abs=1e-9)


def test_edges_that_decide_apart_without_a_line_between_are_split():
    base = marginal(0.0, -2e-3, 0.4e-3)
    probe = marginal(-9e-3, -0.08, -0.3, current=18e-6)
    assert offset.resolve_trip([base, probe], PER_AMP, 4e-3, 0.2) == ("probe", pytest.approx(9e-6), None)


def test_resolve_trip_refuses_a_probe_moving_the_wrong_way_or_a_missing_base():
    with pytest.raises(offset.OffsetError):
        offset.resolve_trip([edge(-1e-3, -2e-3), edge(5e-3, -2e-3, current=8e-6)], PER_AMP, 4e-3, 0.2)
    with pytest.raises(offset.OffsetError):
        offset.resolve_trip([probed(-1e-3, -2e-3, 8e-6)], PER_AMP, 4e-3, 0.2)
    with pytest.raises(offset.OffsetError):
        offset.resolve_trip([edge(-1e-3, -2e-3), edge(-1e-3, -2e-3)], PER_AMP, 4e-3, 0.2)
    with pytest.raises(offset.OffsetError):
        offset.resolve_trip([edge(-1e-3, -2e-3)], 500.0, 4e-3, 0.2)
    # two pairs whose lines cross zero 5 mV apart
    edges = [marginal(0.0, 0.01, 0.01), marginal(-4e-3, -0.01, -0.01, current=8e-6),
             marginal(-6e-3, 0.01, 0.01, current=12e-6), marginal(-8e-3, -0.01, -0.01, current=16e-6)]
    with pytest.raises(offset.OffsetError):
        offset.resolve_trip(edges, PER_AMP, 4e-3, 0.2)


# ---------------------------------------------------------------------------
# Probe rounds on a stand-in lane
# ---------------------------------------------------------------------------

class Final:
    def __init__(self, final):
        self.final = final


class StandInLane:
    """Edges of slicers with known trip points, the level moving PER_AMP with the probe current."""

    def __init__(self, base, trips, gain=2.0, per_amp=PER_AMP):
        self.base, self.trips, self.gain, self.per_amp = base, trips, gain, per_amp
        self.decks = {}
        self.rounds = []

    def lane_deck(self, phase, seed, codes, state=1, current=0.0):
        return (phase, seed, dict(codes), state, current)

    def run_many(self, jobs):
        self.rounds.append(sorted((name, deck[3], deck[4]) for name, deck in jobs))
        self.decks.update(jobs)

    def read_lane(self, phase, name):
        _, seed, codes, state, current = self.decks[name]
        return {slicer: edge(self.base[(seed, slicer)] + self.per_amp * current,
                             self.trips[(seed, slicer, state)], gain=self.gain)
                for slicer in bench.PHASES[phase]}


def searched(lane, seeds, finals, untried=()):
    edges = {seed: {slicer: [] for slicer in bench.SLICERS} for seed in seeds}
    for seed in seeds:
        for slicer in bench.SLICERS:
            if (seed, slicer) not in untried:
                found = edge(lane.base[(seed, slicer)], lane.trips[(seed, slicer, 1)], gain=lane.gain)
                found.update(code=finals[(seed, slicer)], state=1, current=0.0)
                edges[seed][slicer].append(found)
    return {seed: {slicer: Final(finals[(seed, slicer)]) for slicer in bench.SLICERS} for seed in seeds}, edges


PER_PHASE = {phase: PER_AMP for phase in bench.PHASES}


def test_two_rounds_bracket_both_resting_states_on_either_side():
    base = {(1, "even"): 2e-3, (1, "error"): 2e-3, (1, "odd"): -3e-3}
    trips = {(1, "even", 1): 1e-3, (1, "even", 0): 2.5e-3,
             (1, "error", 1): 0.2e-3, (1, "error", 0): 1.5e-3,
             (1, "odd", 1): -3.3e-3, (1, "odd", 0): -3.6e-3}
    lane = StandInLane(base, trips)
    finals = {(1, "even"): 3, (1, "error"): -7, (1, "odd"): 12}
    searches, edges = searched(lane, (1,), finals)
    results, rounds = bench.trip_rounds(lane, (1,), searches, edges, PER_PHASE)
    assert rounds == 2
    # the edges without current of the other state, and an 8 uA probe pulling the searched state down
    assert lane.rounds[0] == [("trip1a_r0_ck0_1", 0, 0.0), ("trip1a_r0_ck180_1", 0, 0.0),
                              ("trip1b_r1_ck0_1", 1, 8e-6), ("trip1b_r1_ck180_1", 1, 8e-6)]
    # then the other state's probes, up where it reads zero and down where it reads one
    assert lane.rounds[1] == [("trip2a_r0_ck0_1", 0, -8e-6), ("trip2a_r0_ck180_1", 0, 8e-6),
                              ("trip2b_r0_ck0_1", 0, 8e-6)]
    assert {value[0] for value in results.values()} == {"bracketed"}
    for key, value in results.items():
        assert value[1] == pytest.approx(trips[key], abs=5e-6)


def test_a_far_trip_point_takes_a_farther_probe():
    base = {(2, "even"): 0.0, (2, "error"): 0.0, (2, "odd"): 0.0}
    trips = {(2, "even", 1): -1e-3, (2, "even", 0): 0.5e-3, (2, "error", 1): -1e-3, (2, "error", 0): 0.5e-3,
             (2, "odd", 1): -10e-3, (2, "odd", 0): -9e-3}
    lane = StandInLane(base, trips)
    searches, edges = searched(lane, (2,), {(2, "even"): 0, (2, "error"): 0, (2, "odd"): 63})
    results, rounds = bench.trip_rounds(lane, (2,), searches, edges, PER_PHASE)
    assert ("trip2a_r0_ck180_2", 0, pytest.approx(8e-6)) in lane.rounds[1]
    assert ("trip2b_r1_ck180_2", 1, pytest.approx(30e-6)) in lane.rounds[1]
    assert results[(2, "odd", 1)][0] == "bracketed"
    assert results[(2, "odd", 1)][1] == pytest.approx(-10e-3, abs=5e-6)
    assert results[(2, "odd", 0)][1] == pytest.approx(-9e-3, abs=5e-6)
    assert rounds == 3


def test_a_broken_trim_skips_its_other_state_and_an_untried_final_code_is_run():
    base = {(3, "even"): 0.0, (3, "error"): 0.0, (3, "odd"): 0.0}
    trips = {(3, "even", 1): -1e-3, (3, "even", 0): 0.5e-3, (3, "error", 1): -50e-3, (3, "error", 0): -49e-3,
             (3, "odd", 1): 1e-3, (3, "odd", 0): 1.5e-3}
    lane = StandInLane(base, trips, gain=0.5)
    finals = {(3, "even"): 0, (3, "error"): 63, (3, "odd"): -64}
    searches, edges = searched(lane, (3,), finals, untried={(3, "odd")})
    results, rounds = bench.trip_rounds(lane, (3,), searches, edges, PER_PHASE)
    assert ("trip1a_r0_ck180_3", 0, 0.0) in lane.rounds[0] and ("trip1b_r1_ck180_3", 1, 0.0) in lane.rounds[0]
    assert results[(3, "error", 1)][0] == "bracketed"
    assert results[(3, "error", 1)][1] == pytest.approx(-50e-3, abs=2e-5)
    assert results[(3, "error", 0)] == ("skipped", None, None)
    # the odd slicer ended at the bottom code with both trip points over the level
    assert results[(3, "odd", 1)][1] == pytest.approx(1e-3, abs=5e-6)
    assert results[(3, "odd", 0)][1] == pytest.approx(1.5e-3, abs=5e-6)
    assert rounds <= bench.PROBE_ROUNDS


def test_a_probe_moving_the_level_the_wrong_way_fails_the_bench():
    base = {(4, slicer): 0.0 for slicer in bench.SLICERS}
    trips = {(4, slicer, state): -1e-3 for slicer in bench.SLICERS for state in (0, 1)}
    lane = StandInLane(base, trips, per_amp=-PER_AMP)
    searches, edges = searched(lane, (4,), {(4, slicer): 0 for slicer in bench.SLICERS})
    with pytest.raises(bench.BenchError):
        bench.trip_rounds(lane, (4,), searches, edges, PER_PHASE)


def test_a_trip_point_never_bracketed_fails_the_bench_after_the_last_round():
    class Stubborn(StandInLane):
        def read_lane(self, phase, name):
            found = super().read_lane(phase, name)
            # regeneration that never lines up with the decisions
            for item in found.values():
                item["regen"] = np.where(np.arange(len(offset.DELAYS)) < len(offset.DELAYS) - 1,
                                         -0.05 if item["reads_one"] else 0.05, item["regen"])
            return found

    base = {(6, slicer): 0.0 for slicer in bench.SLICERS}
    trips = {(6, slicer, state): -1e-3 for slicer in bench.SLICERS for state in (0, 1)}
    lane = Stubborn(base, trips)
    searches, edges = searched(lane, (6,), {(6, slicer): 0 for slicer in bench.SLICERS})
    with pytest.raises(bench.BenchError):
        bench.trip_rounds(lane, (6,), searches, edges, PER_PHASE)


def test_a_search_on_the_stand_in_lane_ends_at_the_known_codes():
    class Searching(StandInLane):
        def read_lane(self, phase, name):
            _, seed, codes, state, current = self.decks[name]
            # a trim step of 1.2 mV, a higher code raising the trip point
            return {slicer: edge(self.base[(seed, slicer)], 1.2e-3 * codes[slicer])
                    for slicer in bench.PHASES[phase]}

    base = {(5, "even"): 10.3e-3, (5, "error"): -75.0e-3, (5, "odd"): 80e-3}
    lane = Searching(base, {})
    searches, edges = bench.search_rounds(lane, (5,))
    assert {slicer: searches[5][slicer].final for slicer in bench.SLICERS} == {"even": 8, "error": -63, "odd": 63}
    assert len(lane.rounds) == 7
    assert all(item["current"] == 0 and item["state"] == 1 for item in edges[5]["odd"])


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
# Three seeds with known parts in mV: a summer offset common to every level
# of a seed, the shift of each summer's zero-input level at the shifted tap
# codes and under CAL, and for each slicer the trip point of the searched
# state over that offset (r), the kick of the other state (k), the level of
# the search's final edge over its trip point (e) and the untrimmed offset (u).

SEEDS = (1, 2, 3)
COMMON = {1: 5.0, 2: -3.0, 3: 7.0}
TAP_SHIFT = {("e", 1): (0.2, 0.4, 0.6), ("e", 2): (-0.2, -0.4, -0.6), ("e", 3): (0.0, 0.0, 0.0),
             ("o", 1): (0.1, 0.2, 0.3), ("o", 2): (-0.1, -0.2, -0.3), ("o", 3): (0.0, 0.0, 0.0)}
CAL_SHIFT = {("e", 1): 1.0, ("e", 2): -1.0, ("e", 3): 0.0, ("o", 1): 2.0, ("o", 2): -2.0, ("o", 3): 0.0}
PARTS = {(1, "even"): (-8.6, 0.0, 0.5, 10.0), (1, "error"): (-2.0, 0.0, 0.3, -10.0),
         (1, "odd"): (0.5, -0.2, 0.9, 5.0), (2, "even"): (0.3, 0.0, 0.2, -5.0),
         (2, "error"): (1.0, 0.2, 1.1, 0.0), (2, "odd"): (-4.0, 0.4, 0.6, 2.0),
         (3, "even"): (2.0, -0.4, 0.4, -2.0), (3, "error"): (3.0, 0.0, 0.7, 0.0),
         (3, "odd"): (-1.0, 0.6, 0.8, 0.0)}
FINALS = {(1, "even"): -64, (1, "error"): 0, (1, "odd"): 2, (2, "even"): 5, (2, "error"): 63,
          (2, "odd"): -1, (3, "even"): 0, (3, "error"): -3, (3, "odd"): 63}
SUMMER = {"even": "e", "error": "e", "odd": "o"}


def held_levels(cm_worst=3.0):
    levels = {}
    for seed in SEEDS:
        for summer in ("e", "o"):
            common = COMMON[seed]
            for tap in bench.TAPS:
                shift = 0.0 if tap == 0 else TAP_SHIFT[(summer, seed)][bench.SHIFT_TAPS.index(tap)]
                for sign, side in ((1, "p"), (-1, "n")):
                    levels[f"s{seed}_t{tap}{side}_{summer}"] = 1e-3 * (common + shift + sign * 1.5 * tap)
                    levels[f"s{seed}_t{tap}{side}_c{summer}"] = 0.45 + 0.5e-3
            levels[f"s{seed}_cal_{summer}"] = 1e-3 * (common + CAL_SHIFT[(summer, seed)])
            levels[f"s{seed}_cal_c{summer}"] = 0.45
            levels[f"s{seed}_sum_{summer}"] = 2.0
        levels[f"s{seed}_t0p_g"] = 1e-3 * seed
    levels["s2_t63n_co"] = 0.45 + 1e-3 * cm_worst
    return levels


def figures_of(parts=PARTS, finals=FINALS, levels=None):
    searches, edges, outcomes = {}, {}, {}
    for seed in SEEDS:
        searches[seed], edges[seed] = {}, {}
        for slicer in bench.SLICERS:
            r, k, e, u = (1e-3 * value for value in parts[(seed, slicer)])
            common = 1e-3 * COMMON[seed]
            searched, other = common + r, common + r + k
            base = edge(searched + e, searched, gain=2.0)
            base.update(code=finals[(seed, slicer)])
            low = edge(searched + e - 6e-3, searched, current=12e-6, gain=2.0)
            low.update(code=finals[(seed, slicer)])
            untrimmed = edge(searched + e, common + u, gain=2.0)
            edges[seed][slicer] = [untrimmed, base] if finals[(seed, slicer)] else [base]
            if not finals[(seed, slicer)]:
                untrimmed = base
            searches[seed][slicer] = Final(finals[(seed, slicer)])
            outcomes[(seed, slicer, 1)] = ("bracketed", searched, (low, base))
            outcomes[(seed, slicer, 0)] = ("bracketed", other, (low, base))
    return bench.assemble(SEEDS, searches, edges, outcomes, levels or held_levels())


def test_residual_is_the_trip_point_less_the_summer_level_at_each_tap():
    found = figures_of()["figures"]
    # seed 1 even: -8.6 mV at tap 0, and its summer's level rises 0.6 mV by tap 63
    assert found["residual_mv"] == pytest.approx(9.2, abs=1e-9)
    assert (found["residual_seed"], found["residual_tap"]) == (1, 63)
    assert found["residual_tap0_mv"] == pytest.approx(8.6, abs=1e-9)
    assert found["residual_tap24_mv"] == pytest.approx(8.8, abs=1e-9)
    assert found["residual_even_mv"] == pytest.approx(9.2, abs=1e-9)
    # seed 2 odd: -4.0 with half of a 0.4 mV kick, at tap 0 before its summer falls 0.3 mV
    assert found["residual_odd_mv"] == pytest.approx(3.8, abs=1e-9)
    assert found["seeds"] == 3


def test_the_worst_residual_follows_the_larger_value_in_either_place():
    parts = dict(PARTS)
    parts[(3, "error")] = (9.5, 0.0, 0.7, 0.0)
    found = figures_of(parts)["figures"]
    assert found["residual_mv"] == pytest.approx(9.5, abs=1e-9)
    assert (found["residual_seed"], found["residual_tap"]) == (3, 0)
    parts[(3, "error")] = (-9.0, 0.0, 0.7, 0.0)
    found = figures_of(parts)["figures"]
    assert (found["residual_mv"], found["residual_seed"]) == (pytest.approx(9.2, abs=1e-9), 1)


def test_tap_and_cal_shares_measure_their_own_shift_alone():
    found = figures_of()["figures"]
    assert found["share_tap24_sigma_mv"] == pytest.approx(np.sqrt(0.1 / 5), abs=1e-9)
    assert found["share_tap63_sigma_mv"] == pytest.approx(np.sqrt(0.9 / 5), abs=1e-9)
    assert found["share_tap_sigma_mv"] == pytest.approx(np.sqrt(0.9 / 5), abs=1e-9)
    assert found["share_cal_sigma_mv"] == pytest.approx(np.sqrt(10.0 / 5), abs=1e-9)
    # neither moves with the other's levels nor with the trip points
    levels = held_levels()
    for seed in SEEDS:
        for summer in ("e", "o"):
            levels[f"s{seed}_cal_{summer}"] += 1e-3 * seed
    parts = {key: (value[0] + 3.0,) + value[1:] for key, value in PARTS.items()}
    moved = figures_of(parts, levels=levels)["figures"]
    assert moved["share_tap_sigma_mv"] == pytest.approx(found["share_tap_sigma_mv"], abs=1e-9)
    assert moved["share_cal_sigma_mv"] != pytest.approx(found["share_cal_sigma_mv"], abs=1e-3)
    levels = held_levels()
    for seed in SEEDS:
        for side in ("p", "n"):
            levels[f"s{seed}_t63{side}_e"] += 2e-3 * seed
    moved = figures_of(levels=levels)["figures"]
    assert moved["share_cal_sigma_mv"] == pytest.approx(found["share_cal_sigma_mv"], abs=1e-9)
    assert moved["share_tap24_sigma_mv"] == pytest.approx(found["share_tap24_sigma_mv"], abs=1e-9)
    assert moved["share_tap63_sigma_mv"] > found["share_tap63_sigma_mv"] + 0.5


def test_kick_trim_and_untrimmed_shares_have_their_known_sigmas():
    found = figures_of()["figures"]
    kicks = [value[1] for value in PARTS.values()]
    assert found["share_kick_sigma_mv"] == pytest.approx(np.std(kicks, ddof=1), abs=1e-5)
    assert found["share_trim_sigma_mv"] == pytest.approx(np.std([-value[2] for value in PARTS.values()],
                                                                ddof=1), abs=1e-5)
    assert found["trim_error_mv"] == pytest.approx(1.1, abs=1e-5)
    untrimmed = [value[3] - value[0] - value[2] if FINALS[key] else -value[2] for key, value in PARTS.items()]
    assert found["share_untrimmed_sigma_mv"] == pytest.approx(np.std(untrimmed, ddof=1), abs=1e-3)
    assert found["share_loop_sigma_mv"] == pytest.approx(2.0 * np.std([1, 1, 2, 2, 3, 3], ddof=1), abs=1e-9)


def test_trims_at_a_limit_are_counted_apart_for_data_and_error_slicers():
    found = figures_of()["figures"]
    assert (found["trim_at_limit_data"], found["trim_at_limit_error"]) == (2, 1)
    assert found["trim_max_code"] == 64
    finals = dict(FINALS)
    finals[(1, "even")], finals[(1, "error")] = 0, -64
    found = figures_of(finals=finals)["figures"]
    assert (found["trim_at_limit_data"], found["trim_at_limit_error"]) == (1, 2)


def test_summer_common_mode_shift_is_the_worst_against_cal():
    assert figures_of()["figures"]["summer_cm_shift_mv"] == pytest.approx(3.0, abs=1e-9)
    assert figures_of(levels=held_levels(-4.0))["figures"]["summer_cm_shift_mv"] == pytest.approx(4.0, abs=1e-9)
    assert figures_of(levels=held_levels(0.2))["figures"]["summer_cm_shift_mv"] == pytest.approx(0.5, abs=1e-9)


def test_figures_refuse_a_missing_level_or_an_unresolved_trip():
    levels = held_levels()
    del levels["s2_t48n_o"]
    with pytest.raises(KeyError):
        figures_of(levels=levels)
    levels = held_levels()
    levels["s3_cal_e"] = float("nan")
    with pytest.raises(offset.OffsetError):
        figures_of(levels=levels)


# ---------------------------------------------------------------------------
# Held operating points as the bench prints them
# ---------------------------------------------------------------------------

def held_reader():
    return bench.Bench.__new__(bench.Bench)


def test_held_levels_written_by_the_bench_are_read():
    text = (CASES / "offset_held_t0p.txt").read_text()
    found = held_reader().read_held("t0p", text, (1, 2))
    assert found["s1_t0p_e"] == pytest.approx(-0.00206135, abs=1e-12)
    assert found["s2_t0p_co"] == pytest.approx(0.494915, abs=1e-12)
    assert found["s2_sum_o"] == pytest.approx(1.68903, abs=1e-12)
    assert len(found) == 14


def test_a_garbled_or_missing_held_level_fails():
    for name in ("offset_held_t0p_garbled.txt", "offset_held_t0p_short.txt"):
        with pytest.raises(bench.BenchError):
            held_reader().read_held("t0p", (CASES / name).read_text(), (1, 2))
    # a seed the deck never ran is missing too
    with pytest.raises(bench.BenchError):
        held_reader().read_held("t0p", (CASES / "offset_held_t0p.txt").read_text(), (1, 2, 3))


def test_probe_reach_comes_from_the_nominal_levels():
    stand_in = bench.Bench.__new__(bench.Bench)
    stand_in.levels = {"ck0_r1": 1e-3, "ck0_r1_probe": -2e-3, "ck180_r1": -2e-3, "ck180_r1_probe": -4.5e-3}
    assert stand_in.per_amp() == {"ck0": pytest.approx(-600.0), "ck180": pytest.approx(-500.0)}
    stand_in.levels["ck180_r1_probe"] = -1.95e-3
    with pytest.raises(bench.BenchError):
        stand_in.per_amp()


def test_the_probe_current_is_drawn_from_the_phase_summer():
    assert bench.probe_line("ck0", 8e-6) == "Iprobe xdfe.sep xdfe.sen 8.000000e-06"
    assert bench.probe_line("ck180", -3e-6) == "Iprobe xdfe.sop xdfe.son -3.000000e-06"


@pytest.mark.parametrize("outcome, level, expected", [(("bracketed", -41e-3, None), 0.0, True),
                                                      (("bracketed", -39e-3, None), 0.0, False),
                                                      (("bracketed", 52e-3, None), 11e-3, True),
                                                      (("beyond", -20e-3, None), 0.0, True)])
def test_a_trim_is_broken_past_40_mv_from_its_level_or_beyond_every_probe(outcome, level, expected):
    assert bench.broken(outcome, level) is expected


def test_a_stopped_run_shortens_the_step_of_the_runs_after_it(monkeypatch, tmp_path):
    steps = []

    def stopping(folder, name, deck):
        step = next(line for line in deck if line.startswith("tran ")).split()[-1]
        steps.append((name, step))
        (folder / name).mkdir(parents=True, exist_ok=True)
        (folder / name / f"{name}.err").write_text("")
        if step != "1p":
            raise bench.TransientStopped(name, 0.1)
        return "", 0.2

    monkeypatch.setattr(bench, "run_deck", stopping)
    runner = bench.Bench.__new__(bench.Bench)
    runner.folder, runner.cpu, runner.retries, runner.step = tmp_path, {}, 0, 0
    runner.lock = threading.Lock()
    deck = ["tran 0.5p 60p 0 3p"]
    runner.run("trim0", deck)
    runner.run("trim1", deck)
    assert steps == [("trim0", "3p"), ("trim0", "2p"), ("trim0", "1p"), ("trim1", "1p")]
    assert runner.step == 2 and runner.retries == 2
    assert runner.cpu == {"trim0": pytest.approx(0.4), "trim1": pytest.approx(0.2)}

    def always_stopping(folder, name, deck):
        (folder / name).mkdir(parents=True, exist_ok=True)
        (folder / name / f"{name}.err").write_text("")
        raise bench.TransientStopped(name, 0.1)

    # a run that stops at the shortest step fails the bench
    monkeypatch.setattr(bench, "run_deck", always_stopping)
    with pytest.raises(bench.BenchError):
        runner.run("trim2", deck)
