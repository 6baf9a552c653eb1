# ---------------------------------------------------------------------------
# test_schematics.py  Leaf cell netlists against their device references
# ---------------------------------------------------------------------------

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import device_lines  # noqa: E402

CELLS = sorted(path.stem for path in (ROOT / "xschem" / "cells").glob("*.sch"))
REFERENCES = ROOT / "tests" / "cases" / "netlists"

SMALL = """** sch_path: cell.sch
.subckt pair INP INN OUTP OUTN VDD VSS
*.PININFO INP:I INN:I
R1 VDD OUTP {155*res_scale} m=1
N1 OUTN INP S VSS nmos_lvt
+ l=20n nfin=48
N2 OUTP INN S VSS nmos_lvt l=20n nfin=48
.ends
"""


# ---------------------------------------------------------------------------
# Every cell against its reference
# ---------------------------------------------------------------------------

def test_every_cell_has_a_reference():
    assert CELLS
    assert sorted(path.stem for path in REFERENCES.glob("*.devices")) == CELLS


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_matches_reference(cell):
    netlist = ROOT / "build" / "xschem" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make netlists"
    found = device_lines.differences(netlist.read_text(),
                                     device_lines.read_reference(REFERENCES / f"{cell}.devices"))
    assert not found, "\n".join(found)


# ---------------------------------------------------------------------------
# The comparison itself
# ---------------------------------------------------------------------------

def reference_of(text):
    return device_lines.cell_lines(text)


def test_known_cell_lines():
    head, devices = device_lines.cell_lines(SMALL)
    assert head == ".subckt pair INP INN OUTP OUTN VDD VSS"
    assert devices == ["N1 OUTN INP S VSS nmos_lvt l=20n nfin=48",
                       "N2 OUTP INN S VSS nmos_lvt l=20n nfin=48",
                       "R1 VDD OUTP {155*res_scale} m=1"]


def test_equal_cells_in_another_order_match():
    lines = SMALL.splitlines()
    shuffled = "\n".join(lines[:3] + [lines[6], lines[3], lines[4], lines[5]] + lines[7:])
    assert device_lines.differences(shuffled, reference_of(SMALL)) == []


@pytest.mark.parametrize("old, new", [
    ("N2 OUTP INN S VSS", "N2 OUTN INN S VSS"),        # swapped drain
    ("nfin=48\n.ends", "nfin=24\n.ends"),              # size
    ("{155*res_scale}", "{155}"),                      # corner scaling lost
    ("INN OUTP OUTN", "INN OUTN OUTP"),                # port order
])
def test_any_change_is_found_both_ways(old, new):
    changed = SMALL.replace(old, new, 1)
    assert changed != SMALL
    assert device_lines.differences(changed, reference_of(SMALL))
    assert device_lines.differences(SMALL, reference_of(changed))


def test_missing_device_is_found():
    dropped = SMALL.replace("R1 VDD OUTP {155*res_scale} m=1\n", "")
    assert device_lines.differences(dropped, reference_of(SMALL)) == \
        ["missing: R1 VDD OUTP {155*res_scale} m=1"]


@pytest.mark.parametrize("text", [
    "",
    SMALL.replace(".ends\n", ""),
    SMALL.replace("R1 VDD", "N1 VDD"),
    SMALL.replace("R1 VDD OUTP {155*res_scale} m=1", ".param x=1"),
    ".subckt pair A B\n.ends\n",
    "+ l=20n\n" + SMALL,
])
def test_garbled_netlist_fails(text):
    with pytest.raises(device_lines.NetlistError):
        device_lines.cell_lines(text)


def test_reference_without_subckt_fails(tmp_path):
    path = tmp_path / "bad.devices"
    path.write_text("# header\nR1 A B 1\n")
    with pytest.raises(device_lines.NetlistError):
        device_lines.read_reference(path)


# ---------------------------------------------------------------------------
# Drawing and symbol of every cell
# ---------------------------------------------------------------------------

def symbol_pins(text):
    return re.findall(r"^B 5 [^{]*\{name=(\S+)", text, flags=re.MULTILINE)


@pytest.mark.parametrize("cell", CELLS)
def test_cell_is_drawn_with_wires(cell):
    text = (ROOT / "xschem" / "cells" / f"{cell}.sch").read_text()
    wires = len(re.findall(r"^N ", text, flags=re.MULTILINE))
    _, devices = device_lines.read_reference(REFERENCES / f"{cell}.devices")
    circuit = [line for line in devices if "wire_scale" not in line]
    assert wires >= len(circuit), f"{cell}: {wires} wires for {len(circuit)} devices"


@pytest.mark.parametrize("cell", CELLS)
def test_symbol_pins_follow_the_ports(cell):
    symbol = ROOT / "xschem" / "cells" / f"{cell}.sym"
    assert symbol.is_file(), f"{cell} has no symbol"
    text = symbol.read_text()
    assert "type=subcircuit" in text
    head, _ = device_lines.read_reference(REFERENCES / f"{cell}.devices")
    assert symbol_pins(text) == head.split()[2:]


def test_symbol_pins_in_file_order():
    text = "B 5 -1 -1 1 1 {name=OUTP dir=out}\nL 4 0 0 1 1 {}\nB 5 -1 -1 1 1 {name=INP dir=in}\n"
    assert symbol_pins(text) == ["OUTP", "INP"]
