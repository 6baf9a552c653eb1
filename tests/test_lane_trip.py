# ---------------------------------------------------------------------------
# test_lane_trip.py  Tests of the lane's error slicer trip probe
# ---------------------------------------------------------------------------

import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("lane_bench_trip", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)

from model import characterize  # noqa: E402

ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "0.7"}
SETTINGS = dict(lane.SETTINGS, thr=200, trime=-3, trimo=5, trimx=-64)


def log(top_q="0.69", top_mv="191.7", trip_mv="182.221", width_mv="0.014"):
    return (f"lane_trip_top_q = {top_q}\nlane_trip_top_mv = {top_mv}\n"
            f"lane_trip_mv = {trip_mv}\nlane_trip_width_mv = {width_mv}\n")


def probe(monkeypatch, tmp_path, text):
    monkeypatch.setattr(characterize, "run_settled", lambda folder, name, deck: (text, 12.5))
    return lane.lane_trip(tmp_path, ENV, SETTINGS)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def test_deck_carries_the_lane_codes():
    deck = lane.trip_deck(ENV, SETTINGS)
    dfe = [line for line in deck if line.startswith("Xd ")]
    assert len(dfe) == 1
    nets = dfe[0].split()[1:-1]
    taps, thr = nets[4:10], nets[10:18]
    trime, trimo, trimx = nets[18:25], nets[25:32], nets[32:39]
    assert taps == ["lo"] * 6
    assert thr == ["lo", "lo", "lo", "hi", "lo", "lo", "hi", "hi"]          # 200, LSB first
    assert trime == ["hi", "lo", "hi", "hi", "hi", "hi", "hi"]            # -3
    assert trimo == ["hi", "lo", "hi", "lo", "lo", "lo", "lo"]            # +5
    assert trimx == ["lo"] * 6 + ["hi"]                                   # -64
    assert dfe[0].endswith("rx_dfe")
    assert any(line.startswith("repeat 11") for line in deck)


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def test_trip_point_and_cost(monkeypatch, tmp_path):
    trip, seconds = probe(monkeypatch, tmp_path, log())
    assert trip == pytest.approx(182.221)
    assert seconds == 12.5


def test_no_trip_at_the_top_input_fails(monkeypatch, tmp_path):
    with pytest.raises(SystemExit, match="no trip"):
        probe(monkeypatch, tmp_path, log(top_q="-0.69"))


@pytest.mark.parametrize("width", ["1.5", "0", "-0.2"])
def test_open_or_crossed_bracket_fails(monkeypatch, tmp_path, width):
    with pytest.raises(SystemExit, match="bracket"):
        probe(monkeypatch, tmp_path, log(width_mv=width))


@pytest.mark.parametrize("text", ["", log().replace("lane_trip_mv = 182.221\n", ""),
                                  log(trip_mv="1x2")])
def test_missing_or_garbled_log_fails(monkeypatch, tmp_path, text):
    with pytest.raises(SystemExit, match="trip probe"):
        probe(monkeypatch, tmp_path, text)
