# ---------------------------------------------------------------------------
# test_offset.py  Trim search, trip points and worst offsets
# ---------------------------------------------------------------------------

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


@pytest.mark.parametrize("offset_v, expected", [(10.3e-3, 6), (-10.3e-3, -7), (0.7e-3, 0), (100e-3, 31),
                                                (-100e-3, -32)])
def test_search_finds_the_last_code_that_reads_ones(offset_v, expected):
    # the trim acts as a negative input: the search ends on the highest code still reading ones
    assert offset.search(slicer(offset_v, 1.5e-3, -1), trim_sign=-1) == expected


@pytest.mark.parametrize("offset_v, expected", [(10.3e-3, -7), (-10.3e-3, 6), (100e-3, -32), (-100e-3, 31)])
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
    for reads_one in (True, False, True, True, False, True):
        trials.append(state.trial)
        state.update(reads_one)
    # a one keeps the trial bit, because a higher code acts as a negative input
    assert trials == [0, 16, 8, 12, 14, 13]
    assert state.done and state.final == 13
    assert state.tried(13) is True and state.tried(16) is False and state.tried(5) is None
    with pytest.raises(offset.OffsetError):
        state.trial


def test_search_refuses_a_bad_sign_and_an_early_final():
    with pytest.raises(offset.OffsetError):
        offset.TrimSearch(0)
    with pytest.raises(offset.OffsetError):
        offset.TrimSearch(1).final


def test_pin_levels_are_twos_complement_lsb_first():
    assert offset.pin_levels(0) == [0, 0, 0, 0, 0, 0]
    assert offset.pin_levels(-1) == [1, 1, 1, 1, 1, 1]
    assert offset.pin_levels(5) == [1, 0, 1, 0, 0, 0]
    assert offset.pin_levels(-32) == [0, 0, 0, 0, 0, 1]
    with pytest.raises(offset.OffsetError):
        offset.pin_levels(32)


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
    lines = bench.lane_part(VDD, "ck0", {}, 0)
    assert not [line for line in lines if line.split() and line.split()[-1] == "dff"]
    loads = {line.split()[1]: line.split()[3] for line in lines if line.startswith("Cf")}
    assert loads == {"de": "0.22f", "do": "0.22f", "er": "0.22f", "ck0": "3.6e-16", "ck180": "1.8e-16"}
