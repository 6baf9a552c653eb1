# ---------------------------------------------------------------------------
# test_dcoc_bench.py  CAL shift and log reading of the offset-loop bench
# ---------------------------------------------------------------------------

import os
import pathlib
import subprocess

import numpy as np
import pytest

from benches import dcoc
from model import characterize
from rx14 import mismatch, offset

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------------------
# Reading the log
# ---------------------------------------------------------------------------

def test_operating_points_read_every_output():
    points = dcoc.operating_points((CASES / "dcoc_log.txt").read_text(), (3, 4))
    assert points[3] == {"out": -1.5e-3, "sume": 4.25e-3, "sumo": -2.0e-3,
                         "calout": -1.25e-3, "calsume": 4.75e-3, "calsumo": -2.25e-3}
    assert points[4]["sume"] == -6.0e-3
    assert points[4]["calsume"] == -7.0e-3


def test_operating_points_refuse_a_garbled_value():
    with pytest.raises(characterize.CharacterizationError, match="calsume4"):
        dcoc.operating_points((CASES / "dcoc_log_garbled.txt").read_text(), (3, 4))


def test_operating_points_refuse_a_missing_seed():
    with pytest.raises(characterize.CharacterizationError):
        dcoc.operating_points((CASES / "dcoc_log.txt").read_text(), (3, 4, 5))


def test_operating_points_refuse_a_failed_operating_point():
    # ngspice echoes nothing after the name when the operating point failed
    text = (CASES / "dcoc_log.txt").read_text().replace("calsumo3 = -2.25e-03", "calsumo3 = ")
    with pytest.raises(characterize.CharacterizationError):
        dcoc.operating_points(text, (3, 4))


def test_operating_points_refuse_a_value_that_is_not_finite():
    text = (CASES / "dcoc_log.txt").read_text().replace("sumo4 = 1.0e-03", "sumo4 = nan")
    with pytest.raises(ValueError, match="seed 4"):
        dcoc.operating_points(text, (3, 4))


# ---------------------------------------------------------------------------
# CAL shift
# ---------------------------------------------------------------------------

def shifted(operating, even, odd):
    return {seed: (operating[seed][0] + even[seed], operating[seed][1] + odd[seed]) for seed in operating}


OPERATING = {1: (3.0e-3, -1.0e-3), 2: (-4.0e-3, 2.0e-3), 3: (0.5e-3, 0.0), 4: (1.0e-3, -6.0e-3)}


def test_cal_shift_known_answer():
    even = {1: 0.2e-3, 2: -0.4e-3, 3: 0.6e-3, 4: -0.2e-3}
    odd = {1: 0.1e-3, 2: 0.1e-3, 3: -0.9e-3, 4: 0.3e-3}
    seed, summer, worst, sigma = dcoc.cal_shift(OPERATING, shifted(OPERATING, even, odd))
    assert (seed, summer) == (3, "odd")
    assert worst == pytest.approx(-0.9e-3, abs=1e-12)
    assert sigma == pytest.approx(np.std(list(odd.values()), ddof=1), rel=1e-9)
    assert sigma == pytest.approx(0.5416e-3, rel=1e-3)


def test_cal_shift_is_cal_high_less_cal_low():
    even = {1: 0.2e-3, 2: 0.0, 3: 0.0, 4: 0.0}
    odd = {seed: 0.0 for seed in OPERATING}
    calibrating = shifted(OPERATING, even, odd)
    assert dcoc.cal_shift(OPERATING, calibrating)[2] == pytest.approx(0.2e-3, abs=1e-12)
    assert dcoc.cal_shift(calibrating, OPERATING)[2] == pytest.approx(-0.2e-3, abs=1e-12)


@pytest.mark.parametrize("larger", ["even", "odd"])
def test_cal_shift_takes_the_larger_summer_in_either_order(larger):
    wide = {1: 1.0e-3, 2: -1.0e-3, 3: 0.5e-3, 4: -0.5e-3}
    narrow = {1: 0.1e-3, 2: -0.1e-3, 3: 0.05e-3, 4: -0.05e-3}
    even, odd = (wide, narrow) if larger == "even" else (narrow, wide)
    calibrating = shifted(OPERATING, even, odd)
    expected = np.std(list(wide.values()), ddof=1)
    for low, high in ((OPERATING, calibrating),
                      (dict(reversed(list(OPERATING.items()))), dict(reversed(list(calibrating.items()))))):
        seed, summer, worst, sigma = dcoc.cal_shift(low, high)
        assert sigma == pytest.approx(expected, rel=1e-9)
        assert (seed, summer, worst) == (1, larger, pytest.approx(1.0e-3, abs=1e-12))


def test_cal_shift_refuses_unmatched_or_short_input():
    calibrating = dict(OPERATING)
    with pytest.raises(ValueError):
        dcoc.cal_shift(OPERATING, {seed: calibrating[seed] for seed in (1, 2, 3)})
    with pytest.raises(ValueError):
        dcoc.cal_shift(OPERATING, {**calibrating, 4: (1.0e-3,)})
    with pytest.raises(ValueError):
        dcoc.cal_shift({}, {})
    with pytest.raises(offset.OffsetError):
        dcoc.cal_shift(OPERATING, {**calibrating, 2: (float("nan"), 2.0e-3)})
    with pytest.raises(offset.OffsetError):
        dcoc.cal_shift({1: OPERATING[1]}, {1: OPERATING[1]})


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def test_seed_block_takes_the_loop_response_in_operation():
    found = mismatch.devices("N1 a a 0 0 nmos_lvt l=20n nfin=4")
    lines = dcoc.seed_block(found, 7)
    raise_cal = lines.index("alter vcal dc = 1")
    assert lines.index("echo out7 = $&out") < raise_cal
    assert next(index for index, line in enumerate(lines) if line.startswith("ac ")) < raise_cal
    assert lines.index("echo calsume7 = $&sume") > raise_cal
    assert lines[-1] == "alter vcal dc = 0"
    assert lines.count("op") == 2


def test_cal_source_reaches_the_corner_supply_in_ngspice(tmp_path):
    # The bench raises CAL with alter; it must then sit at vdd, whatever the corner.
    source = [line for line in dcoc.BENCH.splitlines() if line.split()[:1] in (["Vcal"], ["Ecal"])]
    assert len(source) == 2
    deck = ["* CAL source", ".param vdd=0.665"] + source + [
        "Rload cal 0 1k", ".control", "op", "echo low = $&v(cal)", "alter vcal dc = 1", "op",
        "echo high = $&v(cal)", ".endc", ".end"]
    (tmp_path / "cal.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "cal.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=60, env={**os.environ, "HOME": str(tmp_path)})
    values = {}
    for line in run.stdout.splitlines():
        key, sign, value = line.partition(" = ")
        if sign and key in ("low", "high"):
            values[key] = float(value)
    assert values["low"] == pytest.approx(0.0, abs=1e-9)
    assert values["high"] == pytest.approx(0.665, rel=1e-6)
