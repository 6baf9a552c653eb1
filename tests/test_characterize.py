# ---------------------------------------------------------------------------
# test_characterize.py  Latency crossing search and trim table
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
