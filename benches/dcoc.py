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
# The front end runs as the lane wires it, with CAL low, DCOCEN high and the
# CTLE at code 0. The line is AC-coupled as on the module board, so the
# termination holds the input at zero differential and sets its common mode.
# Both summers load the gain stage at tap code 0.

BENCH = """
Vdd    vdd   0     {vdd}
Vhi    hi    0     {vdd}
Vlo    lo    0     0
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

Xafe   rxp rxn iref lo lo lo lo hi afp afn vbn vdd 0  rx_afe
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


def seed_block(found, seed):
    """Control lines of one seed: draws, operating point, loop response."""
    lines = [f"* seed {seed}"] + mismatch.alter_lines(mismatch.draws(found, seed))
    lines += ["op",
              "let out = v(afp)-v(afn)",
              f"echo out{seed} = $&out",
              "ac dec 40 1e4 1e9",
              "let gain = (v(afp)-v(afn))/(v(xafe.ctp)-v(xafe.ctn))",
              "let gain_re = real(gain)",
              "let gain_im = imag(gain)",
              f"wrdata ac{seed}.txt gain_re gain_im",
              "destroy all"]
    return lines


def decks(env, seeds, workers):
    netlist = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
    afe = (ROOT / "spice" / "rx_afe.sp").read_text()
    found = mismatch.devices(BENCH, [netlist, afe])
    head = ["* rx14 offset loop over mismatch seeds",
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}",
            f".include {ROOT / 'spice' / 'rx_afe.sp'}"]
    head += BENCH.strip().splitlines() + ["", ".options klu rshunt=1e10"]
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
        outputs, corners = {}, {}
        for name, share, _ in runs:
            values = characterize.echoed(logs[name], [f"out{seed}" for seed in share])
            for seed in share:
                outputs[seed] = values[f"out{seed}"]
                response = characterize.read_complex(folder / name / f"ac{seed}.txt", ["gain"])
                corners[seed] = characterize.loop_corner_hz(response["freq"], response["gain"])
    except (characterize.CharacterizationError, mismatch.MismatchError, ValueError) as error:
        raise SystemExit(f"dcoc bench failed: {error}")

    seeds = sorted(outputs)
    residual_seed, residual = offset.worst_abs({seed: outputs[seed] for seed in seeds})
    high_seed, high = offset.worst_high({seed: corners[seed] for seed in seeds})
    low_seed, low = offset.worst_low({seed: corners[seed] for seed in seeds})

    rows = ["# seed  out_mv  corner_mhz"]
    rows += [f"{seed:4d}  {1e3 * outputs[seed]:8.3f}  {corners[seed] / 1e6:8.4f}" for seed in seeds]
    (folder / "dcoc_seeds.txt").write_text("\n".join(rows) + "\n")

    print("note: delvtrand on every transistor, sigma 20 mV / sqrt(nfin x nf x m), "
          f"seeds {seeds[0]} to {seeds[-1]}")
    figures = {
        "residual_mv": 1e3 * abs(residual),
        "residual_seed": residual_seed,
        "residual_sigma_mv": 1e3 * float(np.std([outputs[seed] for seed in seeds], ddof=1)),
        "corner_mhz": high / 1e6,
        "corner_seed": high_seed,
        "corner_min_mhz": low / 1e6,
        "corner_min_seed": low_seed,
        "seeds": len(seeds),
        "seeded_devices": len(found),
        "vt_sigma_one_fin_mv": 1e3 * mismatch.one_fin_sigma(found, seeds),
        "cpu_s": sum(cpu.values()),
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    main()
