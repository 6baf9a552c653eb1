#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dcoc.py  Offset loop residual and corner over mismatch seeds
# ---------------------------------------------------------------------------

import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import characterize  # noqa: E402
from rx14 import mismatch, offset  # noqa: E402

SEEDS   = tuple(range(1, 21))
WORKERS = 2

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
# The front end runs as the lane wires it, with DCOCEN high and the CTLE at
# code 0. The line is AC-coupled as on the module board, so the termination
# holds the input at zero differential and sets its common mode. Both summers
# load the gain stage at tap code 0. CAL is low except for the second
# operating point of each seed. Ecal holds CAL at vdd times the level of
# Vcal, so the control lines can raise it without the corner's supply.

BENCH = """
Vdd    vdd   0     {vdd}
Vhi    hi    0     {vdd}
Vlo    lo    0     0
Vcal   calon 0     0
Ecal   cal   0     calon 0  {vdd}
Iref   vdd   iref  50u

VSP    sp    0     dc 0 ac 0.5
VSN    sn    0     dc 0 ac 0.5 180
RSP    sp    sp1   50
RSN    sn    sn1   50
CCP    sp1   rxp   100n
CCN    sn1   rxn   100n
CPP    rxp   0     150f
CPN    rxn   0     150f
Cwrxp  rxp   0     {1f*wire_scale}
Cwrxn  rxn   0     {1f*wire_scale}

Xafe   rxp rxn iref lo lo lo cal hi afp afn vbn vdd 0  rx_afe
Cwafp  afp   0     {1f*wire_scale}
Cwafn  afn   0     {1f*wire_scale}
Cwvbn  vbn   0     {1f*wire_scale}

Xsume  afp afn lo hi sep sen lo lo lo lo lo lo vbn vdd 0  dfe_sum
Xsumo  afp afn lo hi sop son lo lo lo lo lo lo vbn vdd 0  dfe_sum
Cwsep  sep   0     {1f*wire_scale}
Cwsen  sen   0     {1f*wire_scale}
Cwsop  sop   0     {1f*wire_scale}
Cwson  son   0     {1f*wire_scale}
"""


def outputs_echoed(prefix, seed):
    return ["let out = v(afp)-v(afn)",
            "let sume = v(sep)-v(sen)",
            "let sumo = v(sop)-v(son)",
            f"echo {prefix}out{seed} = $&out",
            f"echo {prefix}sume{seed} = $&sume",
            f"echo {prefix}sumo{seed} = $&sumo"]


def seed_block(found, seed):
    """Control lines of one seed: draws, both operating points, loop response."""
    lines = [f"* seed {seed}"] + mismatch.alter_lines(mismatch.draws(found, seed))
    lines += ["op"] + outputs_echoed("", seed) + ["destroy all"]
    lines += ["ac dec 40 1e4 1e9",
              "let gain = (v(afp)-v(afn))/(v(xafe.ctp)-v(xafe.ctn))",
              "let gain_re = real(gain)",
              "let gain_im = imag(gain)",
              f"wrdata ac{seed}.txt gain_re gain_im",
              "destroy all"]
    lines += ["alter vcal dc = 1", "op"] + outputs_echoed("cal", seed) + ["destroy all", "alter vcal dc = 0"]
    return lines


# ---------------------------------------------------------------------------
# CAL shift
# ---------------------------------------------------------------------------
# The trim is taken with CAL asserted and holds in operation only as far as
# the summer outputs stay where they were. The shift of a seed is its
# summer output under CAL less the one in operation, for each summer.

SUMMERS = ("even", "odd")


def cal_shift(operating, calibrating):
    """Worst shift (seed, summer, volts) and the larger of the two summers' sigmas.

    operating and calibrating map each seed to its (even, odd) summer
    outputs in volts, with CAL low and high.
    """
    if not operating or set(operating) != set(calibrating):
        raise ValueError("the CAL-low and CAL-high runs hold different seeds")
    shifts = {}
    for seed in operating:
        pair_low, pair_high = operating[seed], calibrating[seed]
        if len(pair_low) != len(SUMMERS) or len(pair_high) != len(SUMMERS):
            raise ValueError(f"seed {seed} lacks a summer output")
        for summer, low, high in zip(SUMMERS, pair_low, pair_high):
            shifts[(seed, summer)] = high - low
    (seed, summer), worst = offset.worst_abs(shifts)
    sigmas = [offset.sigma(shifts[(each, name)] for each in sorted(operating)) for name in SUMMERS]
    return seed, summer, worst, max(sigmas)


ECHOED = ("out", "sume", "sumo", "calout", "calsume", "calsumo")


def operating_points(text, share):
    """Echoed outputs of the seeds in one log, by seed and name."""
    values = characterize.echoed(text, [f"{name}{seed}" for seed in share for name in ECHOED])
    points = {}
    for seed in share:
        points[seed] = {name: values[f"{name}{seed}"] for name in ECHOED}
        if not all(np.isfinite(value) for value in points[seed].values()):
            raise ValueError(f"seed {seed} has an output that is not finite")
    return points


def decks(env, seeds, workers):
    netlist = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
    afe = (ROOT / "spice" / "rx_afe.sp").read_text()
    found = mismatch.devices(BENCH, [netlist, afe])
    head = ["* rx14 offset loop over mismatch seeds",
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}",
            f".include {ROOT / 'spice' / 'rx_afe.sp'}"]
    # Newton from the zero state never converges on this deck, and every
    # operating point ends in gmin stepping, so the direct attempt is skipped.
    head += BENCH.strip().splitlines() + ["", ".options klu rshunt=1e10 noopiter"]
    result = []
    for part in range(workers):
        share = seeds[part::workers]
        body = []
        for seed in share:
            body += seed_block(found, seed)
        result.append((f"dcoc{part}", share, characterize.control(body) if share else None))
    return found, [(name, share, head + control) for name, share, control in result if control]


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def main():
    env = dict(os.environ)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not env.get(key):
            raise SystemExit(f"{key} is not set: run under signoff")
    folder = pathlib.Path(env["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        found, runs = decks(env, SEEDS, WORKERS)
        logs, cpu = characterize.run_all(folder, [(name, deck) for name, _, deck in runs], WORKERS)
        outputs, cal_outputs, corners, operating, calibrating = {}, {}, {}, {}, {}
        for name, share, _ in runs:
            for seed, point in operating_points(logs[name], share).items():
                outputs[seed] = point["out"]
                cal_outputs[seed] = point["calout"]
                operating[seed] = (point["sume"], point["sumo"])
                calibrating[seed] = (point["calsume"], point["calsumo"])
                response = characterize.read_complex(folder / name / f"ac{seed}.txt", ["gain"])
                corners[seed] = characterize.loop_corner_hz(response["freq"], response["gain"])
        seeds = sorted(outputs)
        residual_seed, residual = offset.worst_abs({seed: outputs[seed] for seed in seeds})
        high_seed, high = offset.worst_high({seed: corners[seed] for seed in seeds})
        low_seed, low = offset.worst_low({seed: corners[seed] for seed in seeds})
        shift_seed, shift_summer, shift, shift_sigma = cal_shift(operating, calibrating)
        gain_shift_sigma = offset.sigma(cal_outputs[seed] - outputs[seed] for seed in seeds)
    except (characterize.CharacterizationError, mismatch.MismatchError, offset.OffsetError,
            ValueError) as error:
        raise SystemExit(f"dcoc bench failed: {error}")

    rows = ["# seed  out_mv  corner_mhz  cal_out_mv  sume_mv  sumo_mv  cal_sume_mv  cal_sumo_mv"]
    rows += [f"{seed:4d}  {1e3 * outputs[seed]:8.3f}  {corners[seed] / 1e6:8.4f}  "
             f"{1e3 * cal_outputs[seed]:8.3f}  "
             + "  ".join(f"{1e3 * value:8.3f}" for value in operating[seed] + calibrating[seed])
             for seed in seeds]
    (folder / "dcoc_seeds.txt").write_text("\n".join(rows) + "\n")

    print("note: delvtrand on every transistor, sigma 20 mV / sqrt(nfin x nf x m), "
          f"seeds {seeds[0]} to {seeds[-1]}")
    print(f"note: CAL shift is the summer output with CAL high less that with CAL low, worst at seed "
          f"{shift_seed} on the {shift_summer} summer")
    figures = {
        "residual_mv": 1e3 * abs(residual),
        "residual_seed": residual_seed,
        "residual_sigma_mv": 1e3 * float(np.std([outputs[seed] for seed in seeds], ddof=1)),
        "corner_mhz": high / 1e6,
        "corner_seed": high_seed,
        "corner_min_mhz": low / 1e6,
        "corner_min_seed": low_seed,
        "cal_shift_mv": 1e3 * abs(shift),
        "cal_shift_seed": shift_seed,
        "cal_shift_sigma_mv": 1e3 * shift_sigma,
        "cal_shift_gain_sigma_mv": 1e3 * gain_shift_sigma,
        "seeds": len(seeds),
        "seeded_devices": len(found),
        "vt_sigma_one_fin_mv": 1e3 * mismatch.one_fin_sigma(found, seeds),
        "cpu_s": sum(cpu.values()),
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    main()
