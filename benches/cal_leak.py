#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cal_leak.py  data leak to the summers with CAL asserted
# ---------------------------------------------------------------------------

import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane                       # noqa: E402
from rx14 import prbs, tx, wave                # noqa: E402

# ---------------------------------------------------------------------------
# Run length
# ---------------------------------------------------------------------------

UI          = lane.UI
PERIOD_BITS = prbs.PERIOD
FLIGHT_BITS = 36              # the channel delay is 34 bits
SETTLE_BITS = 16
SPARE_BITS  = 2
ARRIVAL_V   = 0.05            # pad differential that marks the first bit

# Boost 7 puts the most high-frequency gain ahead of the off input pair, so
# it gives the largest leak. Boost 5, the model's choice at tt, can be added
# with --boost while designing.
BOOSTS = (7,)

# No slicer regenerates here, so the lane's 2 ps step is not needed. At tt a
# 5 ps step gave the leak of a 2 ps run within 0.5 %.
TRIES = [("trap", 5), ("gear", 5), ("trap", 2)]

NAMES = ["vin", "short", "gout", "sume", "sumo"]
PROBES = ["v(rxp)-v(rxn)",
          "v(xafe.ctp)-v(xafe.ctn)",
          "v(afp)-v(afn)",
          "v(xdfe.sep)-v(xdfe.sen)",
          "v(xdfe.sop)-v(xdfe.son)"]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def settings_for(boost):
    settings = dict(lane.SETTINGS)
    settings.update(boost=boost, tap=0, cal=1, dcocen=1)
    return settings


def write_deck(folder, boost, bits, env, method="trap", step_ps=2):
    points = tx.pwl_points(bits, UI, lane.TX_START, lane.TX_SWING, lane.TX_EDGE, lane.TX_CM)
    stop = lane.TX_START + len(bits) * UI

    deck = ["* rx14 CAL leak bench, PRBS7 at the pads with CAL asserted",
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}",
            f".include {ROOT / 'spice' / 'rx_afe.sp'}",
            f".include {ROOT / 'spice' / 'rx_dfe.sp'}",
            f".include {ROOT / 'benches' / 'channel' / 'trace.sp'}"]

    deck += ["", "* supply and reference",
             "VDD vdd 0 {vdd}",
             "IREF vdd iref 50u",
             "", "* transmitter",
             lane.pwl_text("VTXP", "txp_src", [(t, p) for t, p, _ in points]),
             lane.pwl_text("VTXN", "txn_src", [(t, n) for t, _, n in points]),
             "RTXP txp_src txp 50",
             "RTXN txn_src txn 50",
             "Xch txp txn rxp rxn channel"]

    # rx_dfe is placed whole with CK0 and CK180 held at VSS behind 50 ohm, in
    # place of the clock buffer's low output. Every slicer then sits in
    # precharge, as the lane's dummy slicer does, so the summers carry the
    # lane's slicer, DAC and wire loads and no decision or kickback moves them.
    deck += ["", "* slicer clocks held low",
             "VCK0 ck0_src 0 0",
             "VCK180 ck180_src 0 0",
             "RCK0 ck0_src ck0 50",
             "RCK180 ck180_src ck180 50"]
    deck += ["", "* codes"] + lane.code_sources(settings_for(boost))

    ports = ["ck0", "ck180"] + [f"tap{i}" for i in range(6)] + [f"thr{i}" for i in range(8)]
    for group in ("trime", "trimo", "trimx"):
        ports += [f"{group}{i}" for i in range(7)]
    deck += ["", "* front end and DFE",
             "Xafe rxp rxn iref boost0 boost1 boost2 cal dcocen afp afn vbn vdd 0 rx_afe",
             "Xdfe afp afn " + " ".join(ports) + " de do er vbn vdd 0 rx_dfe"]

    # With the clocks held the slicers never decide, and the operating point
    # leaves the decision latches balanced at mid-rail, from where they flip
    # at an arbitrary instant (at ff_cold the transient stopped at its first
    # step). They start at 0, as after a decision.
    vdd = float(env.get("SIGNOFF_VDD", "0.7"))
    deck += ["", "* decision latches",
             " ".join([".ic"] + [f"v({net})=0 v(xdfe.{net}b)={vdd}" for net in ("de", "do", "er")])]

    deck += ["", "* wire loads between blocks, as in rx_lane",
             "Cw1 afp 0 {1f*wire_scale}",
             "Cw2 afn 0 {1f*wire_scale}",
             "Cw3 er 0 {1f*wire_scale}",
             "Cw4 vbn 0 {1f*wire_scale}",
             "Cw5 rxp 0 {1f*wire_scale}",
             "Cw6 rxn 0 {1f*wire_scale}",
             "Cc1 ck0 0 {3f*wire_scale}",
             "Cc2 ck180 0 {3f*wire_scale}"]

    deck += lane.transient_lines(stop, step_ps, method, NAMES, PROBES)
    (folder / "lane.sp").write_text("\n".join(deck) + "\n")


def run_transient(folder, boost, bits, env, tries):
    """Run the deck down the list of settings until one completes."""
    def write(method, step_ps):
        write_deck(folder, boost, bits, env, method=method, step_ps=step_ps)

    return lane.run_tries(folder, tries, write, f"boost {boost}, ")[0]


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def window_swing(time, values, start, stop, ui=UI):
    """Peak-to-peak and largest excursion from the mean between start and stop."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise ValueError("time and values must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("waveform holds a NaN or infinite value")
    if stop - start < PERIOD_BITS * ui * (1 - 1e-9):
        raise ValueError(f"window of {(stop - start) / ui:.1f} UI is shorter than one "
                         f"PRBS7 period ({PERIOD_BITS} UI)")
    if start < time[0] or stop > time[-1]:
        raise ValueError("window reaches outside the waveform")

    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 2 * PERIOD_BITS:
        raise ValueError("fewer than two samples a bit inside the window")
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(stop, time, values)]))

    mean = np.trapezoid(v, t) / (stop - start)
    return float(v.max() - v.min()), float(np.max(np.abs(v - mean)))


def worst_summer(swings):
    """Name and (peak-to-peak, excursion) of the summer with the larger peak-to-peak."""
    if not swings:
        raise ValueError("no summer to choose from")
    name = max(swings, key=lambda key: swings[key][0])
    return name, swings[name]


def leak_window(time, vin, ui=UI):
    """One PRBS7 period at the summers, after the flight time and settling."""
    # The window is placed by the pad arrival. The summers lag the pads by a
    # fraction of a bit, which does not matter once the pattern repeats.
    moved = np.nonzero((time > lane.TX_START) & (np.abs(vin) > ARRIVAL_V))[0]
    if moved.size == 0:
        raise ValueError("no data reached the pads")
    start = time[moved[0]] + SETTLE_BITS * ui
    stop = start + PERIOD_BITS * ui
    if stop > time[-1]:
        raise ValueError("run ends before one PRBS7 period after settling")
    return start, stop


def measure(path, ui=UI):
    data = wave.read_wrdata(path, NAMES)
    time = data["time"]
    start, stop = leak_window(time, data["vin"], ui)

    swings = {name: window_swing(time, data[name], start, stop, ui)
              for name in ("sume", "sumo")}
    summer, (peak_to_peak, excursion) = worst_summer(swings)
    return {
        "pad_mvpp":       1e3 * window_swing(time, data["vin"], start, stop, ui)[0],
        "short_mvpp":     1e3 * window_swing(time, data["short"], start, stop, ui)[0],
        "gain_out_mvpp":  1e3 * window_swing(time, data["gout"], start, stop, ui)[0],
        "leak_even_mvpp": 1e3 * swings["sume"][0],
        "leak_odd_mvpp":  1e3 * swings["sumo"][0],
        "leak_mvpp":      1e3 * peak_to_peak,
        "leak_mv":        1e3 * excursion,
        "leak_odd":       int(summer == "sumo"),
    }


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="RX14 CAL leak bench")
    parser.add_argument("--boost", type=int, action="append", choices=range(8),
                        help="CTLE code to run, repeatable (default 7)")
    args = parser.parse_args()

    env = dict(os.environ)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not env.get(key):
            raise SystemExit(f"{key} is not set: run under signoff")
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    boosts = args.boost or list(BOOSTS)

    count = FLIGHT_BITS + SETTLE_BITS + PERIOD_BITS + SPARE_BITS
    bits = prbs.prbs7(count)

    results = {}
    cpu_total = 0.0
    for boost in boosts:
        run_folder = folder / f"boost{boost}"
        run_folder.mkdir(parents=True, exist_ok=True)
        cpu_total += run_transient(run_folder, boost, bits, env, TRIES)
        try:
            results[boost] = measure(run_folder / "lane.dat")
        except ValueError as error:
            raise SystemExit(f"boost {boost}: {error}")

    # the worse code is judged
    worst = max(results, key=lambda boost: results[boost]["leak_mvpp"])
    figures = dict(results[worst])
    if len(results) > 1:
        figures["leak_boost"] = worst
        for boost, measured in results.items():
            figures.update({f"boost{boost}_{key}": value for key, value in measured.items()})
    figures["cpu_s"] = cpu_total
    lane.print_figures(figures)


if __name__ == "__main__":
    main()
