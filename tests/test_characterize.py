# ---------------------------------------------------------------------------
# test_characterize.py  Latency search, trim, DAC and trip tables
# ---------------------------------------------------------------------------

import os

import numpy as np
import pytest

from model import characterize
from model.characterize import crossing_shift, zero_crossings


def test_zero_crossings_on_a_ramp_and_its_mirror():
    time = np.linspace(0, 100e-12, 101)
    ramp = (time - 40e-12) * 1e10
    assert zero_crossings(time, ramp, 0.0) == pytest.approx([40e-12], abs=1e-16)
    assert zero_crossings(time, -ramp, 0.0) == pytest.approx([40e-12], abs=1e-16)


def test_zero_crossings_both_ways_after_the_time_given():
    time = np.linspace(0, 200e-12, 2001)
    wave = np.sin(2 * np.pi * 10e9 * time + 0.3)
    first = (np.pi - 0.3) / (2 * np.pi * 10e9)
    found = zero_crossings(time, wave, 10e-12)
    assert found == pytest.approx(first + np.arange(4) * 50e-12, abs=1e-15)
    assert zero_crossings(time, wave, first + 1e-12) == pytest.approx(first + np.arange(1, 4) * 50e-12, abs=1e-15)


def test_zero_crossings_of_a_wave_that_never_crosses():
    time = np.linspace(0, 1e-9, 11)
    assert zero_crossings(time, -np.ones(11), 0.0).size == 0


def test_crossing_shift_pairs_nearest_crossings_in_both_orders():
    reference = np.array([100e-12, 200e-12, 300e-12])
    other = np.array([96e-12, 198e-12, 294e-12])
    assert crossing_shift(reference, other, 20e-12) == pytest.approx(4e-12, abs=1e-18)
    assert crossing_shift(other, reference, 20e-12) == pytest.approx(-4e-12, abs=1e-18)


def test_crossing_shift_skips_edges_without_a_partner():
    reference = np.array([100e-12, 200e-12, 300e-12])
    other = np.array([90e-12, 260e-12])
    assert crossing_shift(reference, other, 20e-12) == pytest.approx(10e-12, abs=1e-18)
    assert crossing_shift(reference, np.array([]), 20e-12) == 0.0


FAKE_NGSPICE = """#!/bin/sh
if grep -q " 0 2p" "$2"; then
    echo "doAnalyses: TRAN:  Timestep too small; time = 7.8e-10"
else
    echo "value = 1.5"
fi
"""


def fake_ngspice(tmp_path, monkeypatch, body=FAKE_NGSPICE):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(body)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")


def test_stopped_deck_runs_again_at_one_picosecond(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    deck = ["* deck", ".control", "  tran 0.5p 1n 0 2p", ".endc", ".end"]
    text, _ = characterize.run_deck(tmp_path, "clock", deck)
    assert "value = 1.5" in text
    final = (tmp_path / "clock" / "clock.sp").read_text()
    assert " 0 1p" in final and "abstol" not in final
    assert "Timestep too small" in (tmp_path / "clock" / "clock_stopped0.log").read_text()


STOPS_UNLESS_TOLERANT = """#!/bin/sh
if grep -q "abstol=1e-11" "$2"; then
    echo "value = 2.5"
else
    echo "doAnalyses: TRAN:  Timestep too small; time = 9.3e-15"
fi
"""


def test_stopped_deck_without_a_coarser_step_runs_with_a_looser_tolerance(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, STOPS_UNLESS_TOLERANT)
    deck = ["* deck", ".control", "tran 0.5p 1n 0 1p", ".endc", ".end"]
    text, _ = characterize.run_deck(tmp_path, "swing", deck)
    assert "value = 2.5" in text
    lines = (tmp_path / "swing" / "swing.sp").read_text().splitlines()
    assert lines.index(".options abstol=1e-11") == lines.index(".control") - 1
    assert (tmp_path / "swing" / "swing_stopped0.log").is_file()


def test_two_picosecond_deck_tries_one_picosecond_before_the_tolerance(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, STOPS_UNLESS_TOLERANT)
    deck = ["* deck", ".control", "tran 0.5p 1n 0 2p", ".endc", ".end"]
    characterize.run_deck(tmp_path, "clock", deck)
    final = (tmp_path / "clock" / "clock.sp").read_text()
    assert " 0 1p" in final and "abstol=1e-11" in final
    assert sorted(path.name for path in (tmp_path / "clock").glob("*_stopped*.log")) == \
        ["clock_stopped0.log", "clock_stopped1.log"]


def test_deck_that_stops_at_every_setting_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "#!/bin/sh\necho 'doAnalyses: TRAN:  Timestep too small'\n")
    deck = ["* deck", ".control", "tran 0.5p 1n 0 1p", ".endc", ".end"]
    with pytest.raises(characterize.CharacterizationError, match="every setting"):
        characterize.run_deck(tmp_path, "kick", deck)


# ---------------------------------------------------------------------------
# Trim table
# ---------------------------------------------------------------------------

def probed(trip_of_code):
    return [(code, trip_of_code(code)) for code in characterize.TRIM_CODES]


def test_trim_probes_cover_both_ends_and_zero():
    codes = characterize.TRIM_CODES
    assert min(codes) == -64 and max(codes) == 63 and 0 in codes and -1 in codes
    assert len(codes) <= 7


def test_trim_table_of_a_linear_trim():
    # The trip point rises 1.5 mV a code from +4 mV at code 0, so the trim
    # takes 1.5 mV a code off the input.
    table, zero = characterize.trim_table(probed(lambda code: 4e-3 + 1.5e-3 * code))
    assert zero == pytest.approx(4e-3)
    assert table.size == 128
    assert table[0] == pytest.approx(96e-3)
    assert table[64] == pytest.approx(0.0)
    assert table[63] == pytest.approx(1.5e-3)
    assert table[127] == pytest.approx(-94.5e-3)
    assert np.allclose(np.diff(table), -1.5e-3)


def test_trim_table_keeps_unequal_halves_in_both_orders():
    # A steeper negative half: 2 mV a code below zero, 1 mV above
    def trip(code):
        return 2e-3 * code if code < 0 else 1e-3 * code
    for pairs in (probed(trip), probed(trip)[::-1]):
        table, _ = characterize.trim_table(pairs)
        assert table[0] == pytest.approx(128e-3)
        assert table[127] == pytest.approx(-63e-3)
        assert table[64 - 32] == pytest.approx(64e-3)
        assert table[64 + 31] == pytest.approx(-31e-3)


@pytest.mark.parametrize("codes", [(-32, -16, -1, 0, 15, 31), (-64, -32, -1, 31, 63),
                                   (-63, -1, 0, 63)])
def test_trim_table_refuses_probes_missing_an_end_or_zero(codes):
    with pytest.raises(characterize.CharacterizationError, match="miss code 0 or an end"):
        characterize.trim_table([(code, 1e-3 * code) for code in codes])


# ---------------------------------------------------------------------------
# Threshold DAC and trip table
# ---------------------------------------------------------------------------

NETLIST = """* two cells, ports in netlist order
.subckt thr_dac T0 T1 T2 T3 T4 T5 T6 T7 THP THN VBN VDD VSS
.ends thr_dac
.subckt bias_gen IREF VBN VDD VSS
.ends bias_gen
"""


def dac_env(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist)}


def instance_codes(deck, prefix, first, bits):
    """Code that each instance's bit nets spell, LSB first, by instance number."""
    codes = {}
    for line in deck:
        if line.startswith(prefix):
            nets = line.split()[1 + first:1 + first + bits]
            codes[int(line.split()[0][len(prefix):])] = sum(
                (net == "hi") << bit for bit, net in enumerate(nets))
    return codes


def test_dac_deck_places_one_cell_a_code(tmp_path):
    deck = characterize.dac_deck(dac_env(tmp_path))
    first = next(line for line in deck if line.startswith("Xdac0 "))
    assert first.split()[9:14] == ["th0p", "th0n", "vbn", "vdd", "0"]
    assert instance_codes(deck, "Xdac", 0, 8) == {code: code for code in range(256)}
    control = deck[deck.index(".control"):]
    assert control.count("op") == 1
    assert control.index("print all") > control.index("op")
    assert not any(line.startswith("let ") for line in control)


def test_taps_deck_places_one_summer_a_code_around_the_common_mode(tmp_path):
    deck = characterize.taps_deck(dac_env(tmp_path), 0.5007)
    assert "Vgcm   gcm  0  dc 0.500700" in deck
    assert "Xtap5 gcm gcm hi lo tp5p tp5n hi lo hi lo lo lo vbn vdd 0  dfe_sum" in deck
    assert instance_codes(deck, "Xtap", 6, 6) == {code: code for code in range(64)}
    assert deck.count("op") == 1
    assert deck.index("print all") > deck.index("op")


def printed_nodes(values, common=0.45):
    """Output pairs about a common mode as print all lists them, with a branch current and an internal node."""
    lines = ["vdd#branch = -1.234000000000e-04", "n.xdac0.n5#di = 3.000000000000e-01"]
    for code, value in enumerate(values):
        lines += [f"th{code}n = {common - value / 2:.12e}", f"th{code}p = {common + value / 2:.12e}"]
    return "\n".join(sorted(lines)) + "\n"


def test_code_levels_read_in_code_order():
    values = 1.3e-3 * np.arange(256) - 2e-3
    text = printed_nodes(values)
    shuffled = "\n".join(reversed(text.splitlines()))
    for log in (text, shuffled):
        levels = characterize.code_levels("Note: gmin stepping\n" + log, "th{code}p", "th{code}n", 256)
        assert levels.size == 256
        assert levels[0] == pytest.approx(-2e-3, abs=1e-12)
        assert levels[255] == pytest.approx(0.3295, abs=1e-12)
    swapped = characterize.code_levels(text, "th{code}n", "th{code}p", 256)
    assert swapped[255] == pytest.approx(-0.3295, abs=1e-12)


def replace_line(text, name, value):
    return "\n".join(f"{name} = {value}" if line.startswith(f"{name} =") else line
                     for line in text.splitlines()) + "\n"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("th200p = ", "th2000p = "), "no value for"),
    (lambda text: text.replace("th17n = ", "th17 = "), "no value for"),
    (lambda text: replace_line(text, "th17p", "0.01xx"), "garbled value for th17p"),
    (lambda text: replace_line(text, "th17n", "nan"), "NaN or infinite"),
    (lambda text: "", "no value for"),
])
def test_code_levels_refuse_a_missing_or_garbled_code(edit, message):
    text = edit(printed_nodes(1.3e-3 * np.arange(256) - 2.9e-3))
    with pytest.raises(characterize.CharacterizationError, match=message):
        characterize.code_levels(text, "th{code}p", "th{code}n", 256)


# ---------------------------------------------------------------------------
# Operating point shared by the trip search steps
# ---------------------------------------------------------------------------

SEARCH_DECK = ["* search", "Vdd vdd 0 0.7", "R1 vdd mid 1k", "R2 mid 0 1k", "", ".options klu",
               ".control", "repeat 10", "tran 0.5p 85p 0 2p", "end", ".endc", ".end"]


def node_list(*lines):
    return "\n".join(["Note: Starting dynamic gmin stepping", characterize.NODES_BEGIN, *lines,
                      characterize.NODES_END, "Note: Simulation executed from .control section"]) + "\n"


def test_operating_deck_keeps_the_circuit_and_prints_every_node():
    deck = characterize.operating_deck(SEARCH_DECK)
    assert deck[:6] == SEARCH_DECK[:6]
    control = deck[deck.index(".control"):]
    assert control.index("op") < control.index("print all")
    assert not any(line.startswith(("tran", "repeat")) for line in control)


def test_node_voltages_leave_out_branches_and_internal_nodes():
    text = node_list("mid = 3.500000000000e-01", "vdd = 7.000000000000e-01",
                     "vdd#branch = -3.500000000000e-04", "n.xsa0.n5#di = 4.100000000000e-01",
                     "xsa0.tail = -2.000000000000e-03")
    assert characterize.node_voltages("mid = 9.9\n" + text) == {
        "mid": pytest.approx(0.35), "vdd": pytest.approx(0.7), "xsa0.tail": pytest.approx(-2e-3)}


@pytest.mark.parametrize("text, message", [
    (node_list("vdd = 7.000000000000e-01", "mid = 0.35xx"), "garbled node voltage"),
    (node_list("vdd = 7.000000000000e-01", "mid = nan"), "garbled node voltage"),
    (node_list("vdd = 7.000000000000e-01", "mid 0.35"), "garbled node voltage"),
    (node_list("mid = 3.500000000000e-01"), "no supply node"),
    (node_list("vdd = 7.000000000000e-01").replace(characterize.NODES_END, ""), "no complete node list"),
    ("", "no complete node list"),
])
def test_node_voltages_refuse_a_garbled_or_cut_list(text, message):
    with pytest.raises(characterize.CharacterizationError, match=message):
        characterize.node_voltages(text)


def test_nodesets_go_ahead_of_the_control_block_with_every_node():
    voltages = {f"n{index}": 0.01 * index for index in range(1, 20)}
    deck = characterize.with_nodesets(SEARCH_DECK, voltages)
    control = deck.index(".control")
    assert deck[control:] == SEARCH_DECK[SEARCH_DECK.index(".control"):]
    lines = [line for line in deck[:control] if line.startswith((".nodeset", "+ "))]
    assert lines[0].startswith(".nodeset v(n1)=1.000000000e-02 ")
    assert all(line.startswith("+ ") for line in lines[1:])
    items = " ".join(line.split(None, 1)[1] for line in lines).split()
    assert len(items) == 19 and "v(n19)=1.900000000e-01" in items
    with pytest.raises(characterize.CharacterizationError, match="control block"):
        characterize.with_nodesets(SEARCH_DECK[:6], voltages)


NODESET_NGSPICE = """#!/bin/sh
if grep -q "^\\.nodeset" "$2"; then
    grep -q "v(mid)=3.5" "$2" && echo "trip0 = 0.25"
else
    echo "%s"
    echo "mid = 3.500000000000e-01"
    echo "vdd = 7.000000000000e-01"
    echo "%s"
fi
"""


def test_settled_run_nodesets_the_search_to_its_first_operating_point(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, NODESET_NGSPICE % (characterize.NODES_BEGIN, characterize.NODES_END))
    text, _ = characterize.run_settled(tmp_path, "trip", SEARCH_DECK)
    assert "trip0 = 0.25" in text
    assert "print all" in (tmp_path / "trip_op" / "trip_op.sp").read_text()
    assert "repeat 10" in (tmp_path / "trip" / "trip.sp").read_text()


def test_settled_run_fails_when_the_operating_point_prints_no_nodes(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "#!/bin/sh\necho 'trip0 = 0.25'\n")
    with pytest.raises(characterize.CharacterizationError, match="no complete node list"):
        characterize.run_settled(tmp_path, "trip", SEARCH_DECK)


def thr_probes(trip_of_code, codes=characterize.THR_CODES):
    return [(code, trip_of_code(code)) for code in codes]


def test_thr_probes_cover_both_ends():
    codes = characterize.THR_CODES
    assert min(codes) == 0 and max(codes) == 255 and len(codes) <= 7


def test_thr_table_follows_the_dac_between_probes():
    # 1.3 mV a code with a 5 mV jump at the MSB carry; the slicer trips at
    # 1.2 times the DAC output plus 3 mV, so the jump lands between the probes
    dac = 1.3e-3 * np.arange(256) + np.where(np.arange(256) >= 128, 5e-3, 0.0)
    trips = {code: 1.2 * dac[code] + 3e-3 for code in range(256)}
    for pairs in (thr_probes(trips.get), thr_probes(trips.get)[::-1]):
        table = characterize.thr_table(dac, pairs)
        assert table.size == 256
        assert table[0] == pytest.approx(3e-3)
        assert table[127] == pytest.approx(1.2 * 127 * 1.3e-3 + 3e-3)
        assert table[128] - table[127] == pytest.approx(1.2 * 6.3e-3)
        assert np.allclose(table, 1.2 * dac + 3e-3)


def test_thr_table_of_unequal_halves_in_both_orders():
    # The slicer's gain on the threshold is 1.0 under code 128 and 1.5 above
    dac = 1.25e-3 * np.arange(256)
    def trip(code):
        return dac[code] if code <= 128 else dac[128] + 1.5 * (dac[code] - dac[128])
    codes = (0, 48, 96, 128, 160, 208, 255)
    for pairs in (thr_probes(trip, codes), thr_probes(trip, codes)[::-1]):
        table = characterize.thr_table(dac, pairs)
        assert table[96] == pytest.approx(0.120)
        assert table[208] == pytest.approx(0.160 + 1.5 * 0.100)
        assert table[255] == pytest.approx(0.160 + 1.5 * 0.15875)


def test_thr_table_outside_the_probes_follows_the_code():
    # Code 254 lies above code 255 at the top end, outside the probed
    # outputs, so its trip point comes from the probes by code
    dac = 1.25e-3 * np.arange(256)
    dac[254] = dac[255] + 1e-3
    table = characterize.thr_table(dac, thr_probes(lambda code: 2 * dac[code]))
    assert table[200] == pytest.approx(2 * dac[200])
    assert table[254] == pytest.approx(2 * dac[208] + (2 * dac[255] - 2 * dac[208]) * 46 / 47)


@pytest.mark.parametrize("dac, probes, message", [
    (np.zeros(64), [(0, 0.0), (63, 0.1)], "holds 64 codes"),
    (1e-3 * np.arange(256), [(0, 0.0), (0, 0.1)], "not distinct"),
    (1e-3 * np.arange(256), [(0, 0.0), (256, 0.1)], "not distinct"),
    (np.r_[1e-3 * np.arange(128), 1e-3 * np.arange(128)], [(0, 0.0), (128, 0.1)], "repeats"),
])
def test_thr_table_refuses_bad_inputs(dac, probes, message):
    with pytest.raises(characterize.CharacterizationError, match=message):
        characterize.thr_table(dac, probes)


# ---------------------------------------------------------------------------
# Threshold table moved onto the probes through a summer
# ---------------------------------------------------------------------------

def test_summer_correction_interpolates_over_the_dac_and_holds_the_ends():
    dac = 1.2e-3 * np.arange(256)
    table = 1.05 * dac
    moved, differences = characterize.summer_correction(
        table, dac, [(96, table[96] + 0.004), (160, table[160] - 0.002)])
    assert differences == pytest.approx([0.004, -0.002])
    assert moved[96] - table[96] == pytest.approx(0.004)
    assert moved[128] - table[128] == pytest.approx(0.001)
    assert moved[0] - table[0] == pytest.approx(0.004)
    assert moved[255] - table[255] == pytest.approx(-0.002)
    anchored, _ = characterize.summer_correction(
        table, dac, [(96, table[96] + 0.004), (160, table[160] - 0.002)], anchors=(0, 48))
    assert anchored[0] == pytest.approx(table[0])
    assert anchored[48] == pytest.approx(table[48])
    assert anchored[72] - table[72] == pytest.approx(0.002)
    assert anchored[96] - table[96] == pytest.approx(0.004)


def test_summer_correction_in_both_orders():
    dac = 1.2e-3 * np.arange(256)
    table = dac.copy()
    pairs = [(128, table[128] + 0.006), (96, table[96] - 0.003)]
    forward, _ = characterize.summer_correction(table, dac, pairs)
    backward, _ = characterize.summer_correction(table, dac, pairs[::-1])
    assert forward == pytest.approx(backward)
    assert forward[112] - table[112] == pytest.approx(0.0015)


def test_summer_correction_refuses_no_probe_or_repeated_codes():
    dac = 1.2e-3 * np.arange(256)
    with pytest.raises(characterize.CharacterizationError, match="within its reach"):
        characterize.summer_correction(dac, dac, [])
    with pytest.raises(characterize.CharacterizationError, match="distinct"):
        characterize.summer_correction(dac, dac, [(96, 0.1), (96, 0.11)])


TRIP_ITEMS = [("thr", 0), ("thr", 255), ("sum", 96), ("sum", 192), ("trim", -64), ("trim", 63)]


def trip_log(hit192="0", trip0="0.0001"):
    return (f"trip0 = {trip0}\ntrip1 = 0.3\ntrip2 = 0.118\ntrip3 = 0.1911\n"
            f"trip4 = 0.09\ntrip5 = -0.09\nhit2 = 1\nhit3 = {hit192}\n")


def test_measure_trip_keeps_only_summer_probes_within_reach():
    thr, trim, summed = characterize.measure_trip(trip_log(), TRIP_ITEMS)
    assert thr == [(0, 0.0001), (255, 0.3)]
    assert trim == [(-64, 0.09), (63, -0.09)]
    assert summed == [(96, 0.118)]
    _, _, summed = characterize.measure_trip(trip_log(hit192="1"), TRIP_ITEMS)
    assert summed == [(96, 0.118), (192, 0.1911)]


@pytest.mark.parametrize("log, message", [(trip_log(hit192="2"), "not 0 or 1"),
                                          (trip_log(trip0="-0.0299"), "search limit"),
                                          (trip_log().replace("hit2 = 1\n", ""), "hit2")])
def test_measure_trip_refuses_bad_flags_limits_and_missing_lines(log, message):
    with pytest.raises(characterize.CharacterizationError, match=message):
        characterize.measure_trip(log, TRIP_ITEMS)
