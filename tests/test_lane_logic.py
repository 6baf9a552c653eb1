# ---------------------------------------------------------------------------
# test_lane_logic.py  Tests of the lane's reading of a training run
# ---------------------------------------------------------------------------

import importlib.util
import os

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)

GOOD = """note: bring-up on the model
boost = 5
tap = 2
thr = 33
trim_even = -1
trim_odd = 0
trim_error = 3
error_limit = 0
status = 0
step = 4
check_bits = 100016
check_errors = 0
words = 21345
"""


def test_every_code_is_read():
    values = lane.read_logic(GOOD)
    assert values["thr"] == 33 and values["trim_even"] == -1 and values["trim_error"] == 3
    assert values["check_bits"] == 100016


def test_missing_code_fails():
    with pytest.raises(ValueError, match="trim_odd"):
        lane.read_logic(GOOD.replace("trim_odd = 0\n", ""))


def test_garbled_code_fails():
    with pytest.raises(ValueError, match="unreadable"):
        lane.read_logic(GOOD.replace("tap = 2", "tap = two"))


def test_repeated_code_fails():
    with pytest.raises(ValueError, match="twice"):
        lane.read_logic(GOOD + "tap = 3\n")


def test_empty_output_fails():
    with pytest.raises(ValueError):
        lane.read_logic("")


@pytest.mark.parametrize("name, value", [("trim_even", -64), ("trim_odd", 63), ("trim_error", 63),
                                         ("trim_error", -64), ("error_limit", 1)])
def test_seven_bit_trims_at_their_ends_are_read(name, value):
    line = next(line for line in GOOD.splitlines() if line.startswith(name + " "))
    assert lane.read_logic(GOOD.replace(line, f"{name} = {value}"))[name] == value


@pytest.mark.parametrize("value", [0, 255])
def test_eight_bit_threshold_at_its_ends_is_read(value):
    assert lane.read_logic(GOOD.replace("thr = 33", f"thr = {value}"))["thr"] == value


@pytest.mark.parametrize("name, value", [("trim_even", 64), ("trim_odd", -65), ("trim_error", 127),
                                         ("tap", 64), ("thr", -1), ("thr", 256), ("boost", 8),
                                         ("error_limit", 2)])
def test_code_outside_its_range_fails(name, value):
    line = next(line for line in GOOD.splitlines() if line.startswith(name + " "))
    with pytest.raises(ValueError, match=f"{name} = {value}, outside"):
        lane.read_logic(GOOD.replace(line, f"{name} = {value}"))


def test_trims_drive_seven_bits_of_each_port():
    settings = dict(lane.SETTINGS, trime=-64, trimo=63, trimx=-1)
    lines = lane.code_sources(settings)
    for name, bits in (("TRIME", "0000001"), ("TRIMO", "1111110"), ("TRIMX", "1111111")):
        found = "".join("1" if f"{{1*vdd}}" in line else "0"
                        for line in lines if line.startswith(f"V{name}"))
        assert found == bits


FAKE_NGSPICE = """#!/bin/sh
if grep -q " 0 2p" "$2"; then
    echo "doAnalyses: TRAN:  Timestep too small; time = 4.8e-09"
else
    echo "time vin" > lane.dat
fi
"""


def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")


def deck_writer(folder):
    def write(method, step_ps):
        (folder / "lane.sp").write_text(f"* {method}\n.tran 0.5p 1n 0 {step_ps}p\n.end\n")
        return [method, step_ps]
    return write


def test_stopped_runs_repeat_down_the_list(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch)
    tries = [("trap", 2), ("gear", 2), ("trap", 1)]
    _, method, step_ps, written = lane.run_tries(tmp_path, tries, deck_writer(tmp_path))
    assert (method, step_ps, written) == ("trap", 1, ["trap", 1])
    assert (tmp_path / "lane_stopped_0.log").exists() and (tmp_path / "lane_stopped_1.log").exists()
    notes = capsys.readouterr().out
    assert "the trap transient at 2 ps stopped" in notes and "the gear transient at 2 ps stopped" in notes
    assert "Timestep" not in notes


def test_every_setting_stopped_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    with pytest.raises(SystemExit, match="boost 7, transient stopped in every setting"):
        lane.run_tries(tmp_path, [("trap", 2), ("gear", 2)], deck_writer(tmp_path), "boost 7, ")


@pytest.mark.parametrize("method, option", [
    ("trap", ".options klu rshunt=1e10 trtol=1"),
    ("gear", ".options klu rshunt=1e10 trtol=1 method=gear"),
    ("trap_abstol", ".options klu rshunt=1e10 trtol=1 abstol=1e-11"),
])
def test_each_setting_writes_its_options(method, option):
    lines = lane.transient_lines(1e-9, 2, method, ["vin"], ["v(rxp)-v(rxn)"])
    assert option in lines
    assert ".tran 0.5p 1.0000e-09 0 2p" in lines


def test_unknown_setting_fails():
    with pytest.raises(KeyError):
        lane.transient_lines(1e-9, 2, "euler", ["vin"], ["v(rxp)-v(rxn)"])
