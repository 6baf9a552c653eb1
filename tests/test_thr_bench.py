# ---------------------------------------------------------------------------
# test_thr_bench.py  Readers and figures of the threshold DAC bench
# ---------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from benches import thr
from model import characterize
from rx14 import mismatch

CASES = pathlib.Path(__file__).resolve().parent / "cases"

CELL = """* two-bit stand-in for the DAC
.subckt thr_dac T0 T1 THP THN VBN VDD VSS
N1 TB0 T0 VDD VDD pmos_lvt l=20n nfin=4
N2 TB0 T0 VSS VSS nmos_lvt l=20n
+ nfin=4
R1 THP TB0 {40k*res_scale} m=1
C1 THP VSS {0.15f*wire_scale} m=1
.ends
.subckt other A B
N1 A B B B nmos_lvt l=20n nfin=1
.ends
"""


# ---------------------------------------------------------------------------
# Sweep file
# ---------------------------------------------------------------------------

def read_sweep(path, codes=range(4)):
    return thr.sweep_levels(thr.read_raw(path), codes, path.name)


def test_sweep_gives_the_difference_and_common_mode_of_each_code():
    diff, common = read_sweep(CASES / "thr_sweep.txt")
    assert diff == pytest.approx([0.0, 1.1e-3, 2.2e-3, 3.3e-3], abs=1e-12)
    assert common == pytest.approx([0.49] * 4, abs=1e-12)


@pytest.mark.parametrize("name, message", [("thr_sweep_garbled.txt", "not a number"),
                                           ("thr_sweep_short.txt", "9 variables announced"),
                                           ("thr_sweep_none.txt", "no sweep output")])
def test_sweep_refuses_a_broken_file(name, message):
    with pytest.raises(thr.BenchError, match=message):
        read_sweep(CASES / name)


def test_sweep_refuses_a_missing_code():
    with pytest.raises(thr.BenchError, match="code 4 is missing"):
        read_sweep(CASES / "thr_sweep.txt", range(5))


def test_sweep_refuses_a_file_of_two_points(tmp_path):
    text = (CASES / "thr_sweep.txt").read_text().replace("No. Points: 1", "No. Points: 2")
    (tmp_path / "two.raw").write_text(text)
    with pytest.raises(thr.BenchError, match="2 points"):
        read_sweep(tmp_path / "two.raw")


# ---------------------------------------------------------------------------
# DAC curve
# ---------------------------------------------------------------------------

def test_even_steps_are_monotonic_with_the_step_they_have():
    figures = thr.dac_figures(1.1e-3 * np.arange(256))
    assert figures["monotonic"] == 1
    assert figures["step_max"] == pytest.approx(1.1e-3)
    assert figures["step_min"] == pytest.approx(1.1e-3)
    assert figures["top"] == pytest.approx(280.5e-3)


def test_a_coarse_carry_sets_the_largest_step():
    levels = 1.1e-3 * np.arange(256)
    levels[128:] += 0.8e-3
    figures = thr.dac_figures(levels)
    assert figures["monotonic"] == 1
    assert figures["step_max"] == pytest.approx(1.9e-3)


@pytest.mark.parametrize("fall", [0.0, 0.1e-3])
def test_a_step_that_does_not_rise_is_not_monotonic(fall):
    levels = 1.1e-3 * np.arange(256)
    levels[128:] -= 1.1e-3 + fall
    figures = thr.dac_figures(levels)
    assert figures["monotonic"] == 0
    assert figures["step_min"] == pytest.approx(-fall, abs=1e-12)


@pytest.mark.parametrize("levels", [[1.0], [0.0, float("nan"), 2.0], [[0.0, 1.0]]])
def test_a_broken_curve_is_refused(levels):
    with pytest.raises(thr.BenchError):
        thr.dac_figures(levels)


# ---------------------------------------------------------------------------
# Step at the trip point
# ---------------------------------------------------------------------------

def test_step_at_the_trip_point_follows_the_seed_gain():
    # 300 mV of trip span over 280 mV of DAC span
    assert thr.trip_step(1.2e-3, 0.0, 0.300, 0.0, 0.280) == pytest.approx(1.2e-3 * 300 / 280)
    assert thr.trip_step(1.2e-3, 0.002, 0.302, 0.001, 0.281) == pytest.approx(1.2e-3 * 300 / 280)


@pytest.mark.parametrize("trips, dacs", [((0.300, 0.0), (0.0, 0.280)), ((0.0, 0.300), (0.280, 0.0))])
def test_a_falling_trip_or_dac_is_refused(trips, dacs):
    with pytest.raises(thr.BenchError):
        thr.trip_step(1.2e-3, *trips, *dacs)


# ---------------------------------------------------------------------------
# Worst over the seeds
# ---------------------------------------------------------------------------

def seed(ratio, zero, step, monotonic=1):
    return {"ratio": ratio, "trip_zero": zero, "trip_top": 0.2 * ratio, "trip_step": step,
            "monotonic": monotonic, "step_max": step, "step_min": step / 2, "cm_min": 0.48, "cm_max": 0.49}


@pytest.mark.parametrize("order", [(3, 7), (7, 3)])
def test_worst_picks_each_figure_from_its_own_seed_in_either_order(order):
    seeds = {3: seed(1.52, -4.0e-3, 1.30e-3), 7: seed(1.41, 3.0e-3, 1.45e-3)}
    figures = thr.worst({number: seeds[number] for number in order})
    assert figures["trip_over_one"] == pytest.approx(1.41) and figures["trip_over_one_seed"] == 7
    assert figures["trip_min_mv"] == pytest.approx(-4.0) and figures["trip_min_seed"] == 3
    assert figures["trip_step_max_mv"] == pytest.approx(1.45) and figures["trip_step_seed"] == 7
    assert figures["trip_max_mv"] == pytest.approx(1e3 * 0.2 * 1.41)
    assert figures["trip_monotonic"] == 1
    assert figures["seeds"] == 2


@pytest.mark.parametrize("order", [(3, 7), (7, 3)])
def test_one_seed_that_is_not_monotonic_clears_the_flag(order):
    seeds = {3: seed(1.52, 0.0, 1.3e-3), 7: seed(1.50, 0.0, 1.3e-3, monotonic=0)}
    assert thr.worst({number: seeds[number] for number in order})["trip_monotonic"] == 0


def test_no_seed_is_refused():
    with pytest.raises(thr.BenchError):
        thr.worst({})


def test_seed_figures_refer_the_top_trip_to_the_one_level():
    levels = 1.1e-3 * np.arange(256)
    figures = thr.seed_figures(levels, np.full(256, 0.49), {0: 1e-4, 255: 0.3}, 0.2)
    assert figures["ratio"] == pytest.approx(1.5)
    assert figures["trip_step"] == pytest.approx(1.1e-3 * (0.3 - 1e-4) / levels[-1])


# ---------------------------------------------------------------------------
# Trip log
# ---------------------------------------------------------------------------

def test_trips_are_read_by_seed_and_code():
    trips = thr.read_trips((CASES / "thr_trips.log").read_text(), (3, 4))
    assert trips[3] == {0: pytest.approx(2.5e-4), 255: pytest.approx(0.28475)}
    assert trips[4] == {0: pytest.approx(-1.25e-4), 255: pytest.approx(0.2915)}


def test_a_garbled_trip_is_refused():
    with pytest.raises(characterize.CharacterizationError, match="trip_s3_c255"):
        thr.read_trips((CASES / "thr_trips_garbled.log").read_text(), (3, 4))


def test_a_missing_seed_is_refused():
    with pytest.raises(characterize.CharacterizationError):
        thr.read_trips((CASES / "thr_trips.log").read_text(), (3, 4, 5))


@pytest.mark.parametrize("line", ["search_open_s4 = 1", "probe_failed_s3 = 1"])
def test_a_stopped_search_is_refused(line):
    text = (CASES / "thr_trips.log").read_text() + line + "\n"
    with pytest.raises(thr.BenchError, match="stopped"):
        thr.read_trips(text, (3, 4))


def test_search_quits_when_a_bracket_stays_open_or_the_bias_is_lost():
    lines = thr.search_lines(7, 0.49, [0.0, 0.28], 0.485, 0.3418753)
    assert "echo search_open_s7 = 1" in lines and "echo probe_failed_s7 = 1" in lines
    assert "echo bias_lost_s7 = 1" in lines and "let drift = abs(v(vbn)[0] - 0.3418753)" in lines
    assert lines.count("quit 1") == 3
    assert "echo trip_s7_c0 = $&trip" in lines and "echo trip_s7_c255 = $&trip" in lines


def test_a_lost_bias_stops_the_search():
    text = (CASES / "thr_trips.log").read_text() + "bias_lost_s3 = 1\n"
    with pytest.raises(thr.BenchError, match="stopped"):
        thr.read_trips(text, (3, 4))


# ---------------------------------------------------------------------------
# Seeded copy of the cell
# ---------------------------------------------------------------------------

def test_seeded_copy_gives_every_transistor_its_own_threshold_parameter():
    copy, names = thr.seeded_copy(CELL)
    assert copy[0] == ".subckt thr_dac_seeded T0 T1 THP THN VBN VDD VSS"
    assert names == ["n1", "n2"]
    assert copy[1] == "N1 TB0 T0 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={dv_n1}"
    assert copy[2] == "N2 TB0 T0 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={dv_n2}"
    assert copy[3] == "R1 THP TB0 {40k*res_scale} m=1"
    assert copy[-1] == ".ends"


def test_seed_parameters_follow_the_draws_of_the_placed_cell():
    found = mismatch.devices("Xthr lo lo thp thn vbn vdd 0  thr_dac", [CELL])
    values = thr.seed_params(found, 5)
    draws = mismatch.draws(found, 5)
    assert values == {"dv_n1": draws["n.xthr.n1"], "dv_n2": draws["n.xthr.n2"]}
    assert thr.seed_params(found, 6) != values


@pytest.mark.parametrize("netlist, message", [(CELL.replace("thr_dac", "thr_dax"), "one subcircuit thr_dac"),
                                              (CELL.replace("nfin=4\n", "nfin=4 delvtrand=0\n", 1), "already"),
                                              (CELL.replace(".ends\n.subckt other", ".subckt other", 1), "no .ends")])
def test_seeded_copy_refuses_a_broken_cell(netlist, message):
    with pytest.raises(thr.BenchError, match=message):
        thr.seeded_copy(netlist)


# ---------------------------------------------------------------------------
# Groups, nodesets and the state of an operating point
# ---------------------------------------------------------------------------

ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
BIAS = {"iref": 0.3418757, "vbn": 0.3418753}


def raw_text(numbers):
    lines = ["Title: test", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(numbers)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(numbers)]
    lines += ["Values:", " 0\t" + "\n\t".join(repr(value) for value in numbers.values())]
    return "\n".join(lines) + "\n"


def settled(codes, supply=0.7, vbn=0.3418753):
    numbers = {"v(vdd)": supply, "v(vbn)": vbn}
    for code in codes:
        numbers[f"v(p{code})"] = 0.5 + 1e-3 * code
        numbers[f"v(n{code})"] = 0.5 - 1e-3 * code
        for bit in range(8):
            high = (code >> bit) & 1
            numbers[f"v(xc{code}.tb{bit})"] = 0.0 if high else supply
            numbers[f"v(xc{code}.td{bit})"] = supply if high else 0.0
    return numbers


def test_groups_hold_every_code_once_in_order():
    groups = thr.code_groups()
    assert len(groups) == 32 and all(len(group) == 8 for group in groups)
    assert [code for group in groups for code in group] == list(range(256))


def test_buffer_nodesets_follow_the_code_bits():
    items = thr.buffer_nodesets("xc5", 5)
    assert len(items) == 16
    assert items[:4] == ["v(xc5.tb0)=0", "v(xc5.td0)={vdd}", "v(xc5.tb1)={vdd}", "v(xc5.td1)=0"]
    assert items[4:6] == ["v(xc5.tb2)=0", "v(xc5.td2)={vdd}"]


def test_sweep_deck_starts_each_copy_at_its_levels_without_gmin_stepping():
    copy, names = thr.seeded_copy(CELL)
    deck = thr.sweep_deck(ENV, copy, names, range(8, 16), [(1, {"dv_n1": 1e-3, "dv_n2": -2e-3})], BIAS)
    text = "\n".join(deck)
    assert "noopiter" not in text
    assert sum(line.startswith("Xc") for line in deck) == 8 and "Xc7 " not in text and "Xc16 " not in text
    assert text.count(".nodeset ") == 1
    nodesets = " ".join(line.split(" ", 1)[1] for line in deck if line.startswith((".nodeset ", "+ v(")))
    assert nodesets.split()[:2] == ["v(iref)=0.3418757", "v(vbn)=0.3418753"]
    assert len(nodesets.split()) == 2 + 8 * 16
    assert "v(xc9.tb0)=0" in nodesets and "v(xc9.td3)={vdd}" in nodesets and "v(xc9.td4)=0" in nodesets
    assert deck.index("alterparam dv_n2 = -2.000000e-03") < deck.index("op") < deck.index("write sweep1.raw")


def test_a_settled_group_gives_its_levels(tmp_path):
    (tmp_path / "sweep1.raw").write_text(raw_text(settled(range(8, 12))))
    diff, common = thr.read_group(tmp_path / "sweep1.raw", range(8, 12), BIAS["vbn"])
    assert diff == pytest.approx([16e-3, 18e-3, 20e-3, 22e-3], abs=1e-12)
    assert common == pytest.approx([0.5] * 4, abs=1e-12)


@pytest.mark.parametrize("node, value, message", [("v(xc9.td0)", 0.0, "td0 at 0 V"),
                                                  ("v(xc10.tb0)", 0.35, "tb0 at 0.35 V"),
                                                  ("v(p11)", 6.3e19, "outside the rails"),
                                                  ("v(vbn)", 0.0, "VBN at 0.0 V")])
def test_an_operating_point_in_a_wrong_state_is_refused(tmp_path, node, value, message):
    numbers = settled(range(8, 12))
    numbers[node] = value
    (tmp_path / "sweep1.raw").write_text(raw_text(numbers))
    with pytest.raises(thr.BenchError, match=message):
        thr.read_group(tmp_path / "sweep1.raw", range(8, 12), BIAS["vbn"])


def test_a_buffer_missing_from_the_file_is_refused(tmp_path):
    numbers = settled(range(8, 12))
    del numbers["v(xc11.tb7)"]
    (tmp_path / "sweep1.raw").write_text(raw_text(numbers))
    with pytest.raises(thr.BenchError, match="code 11 has no tb7"):
        thr.read_group(tmp_path / "sweep1.raw", range(8, 12), BIAS["vbn"])


SUMMER = "one_level = 0.217281\nsummer_cm = 0.49577\nsupply = 0.735\nbias_iref = 0.341876\nbias_vbn = 0.341875\n"


def test_summer_gives_the_one_level_and_the_bias():
    one_level, common, bias = thr.read_summer(SUMMER)
    assert one_level == pytest.approx(0.217281) and common == pytest.approx(0.49577)
    assert bias == {"iref": pytest.approx(0.341876), "vbn": pytest.approx(0.341875)}


@pytest.mark.parametrize("old, new", [("bias_iref = 0.341876", "bias_iref = -4.26e-56"),
                                      ("bias_vbn = 0.341875", "bias_vbn = 0.2"),
                                      ("bias_vbn = 0.341875\n", "")])
def test_a_summer_bias_in_a_wrong_state_or_missing_is_refused(old, new):
    with pytest.raises((thr.BenchError, characterize.CharacterizationError)):
        thr.read_summer(SUMMER.replace(old, new))


def test_a_nodeset_on_a_lost_node_fails_the_bench():
    thr.check_nodesets("Note: all nodesets found\n", "sweep0")
    with pytest.raises(thr.BenchError, match="xsa0.p6q"):
        thr.check_nodesets("Warning : Nodeset on non-existent node - xsa0.p6q, ignored\n", "trip0")


def test_trip_deck_nodesets_the_clock_low_state_and_drops_gmin_stepping(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELL + ".subckt sa_slicer INP INN THP THN CK QP QN P0 P1 P2 P3 P4 P5 P6 VDD VSS\n"
                              "R1 INP INN 1k\n.ends\n")
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": str(netlist)}
    copy, names = thr.seeded_copy(CELL)
    deck = thr.trip_deck(env, copy, names, [(1, {"dv_n1": 0.0, "dv_n2": 0.0})], 0.49,
                         {1: np.linspace(0.0, 0.28, 256)}, {1: 0.485}, BIAS)
    text = "\n".join(deck)
    assert "noopiter" not in text and text.count(".nodeset ") == 1
    for item in ("v(iref)=0.3418757", "v(xthr1.tb0)=0", "v(xthr0.tb0)={vdd}", "v(ck0)=0", "v(cka1)={vdd}",
                 "v(xsa1.lp)={vdd}", "v(xsa0.p6b)={vdd}", "v(xsa0.p6d)=0"):
        assert item in text.split()
