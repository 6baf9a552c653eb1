# ---------------------------------------------------------------------------
# test_lane_logic.py  Tests of the lane's reading of a training run
# ---------------------------------------------------------------------------

import importlib.util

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
