# ---------------------------------------------------------------------------
# test_characterize.py  Crossing search of the large-signal latency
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
    assert " 0 1p" in (tmp_path / "clock" / "clock.sp").read_text()
    assert "Timestep too small" in (tmp_path / "clock" / "clock_stopped.log").read_text()


def test_stopped_deck_without_a_coarser_step_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, FAKE_NGSPICE.replace(' 0 2p', ' 0 1p'))
    deck = ["* deck", ".control", "tran 0.5p 1n 0 1p", ".endc", ".end"]
    with pytest.raises(characterize.CharacterizationError, match="collapsed"):
        characterize.run_deck(tmp_path, "kick", deck)
