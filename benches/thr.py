#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# thr.py  Threshold DAC and error slicer trip over mismatch seeds
# ---------------------------------------------------------------------------

import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import characterize  # noqa: E402
from rx14 import mismatch  # noqa: E402

SEEDS       = tuple(range(1, 21))
WORKERS     = 2
CODES       = 256
GROUP       = 8               # codes a sweep deck
TOP         = CODES - 1
BITS        = 8
RESOLUTION  = 0.25e-3         # trip bracket width at which a search stops
FIRST_WIDTH = 2e-3            # first bracket half-width about the guess
ROUNDS      = 24              # probe rounds before an open bracket fails the bench
FIRST_GAIN  = 1.07            # trip over DAC output, guess for the first seed
SLOPE_LIMIT = 20.0            # 1/V, bound on the gain's slope against the DAC common mode
PROBE_END   = 80e-12          # decision read, about 45 ps after the clock crosses mid-supply
CELL        = "thr_dac"
SEEDED      = "thr_dac_seeded"
PROBED      = (0, TOP)
BIAS_NODES  = ("iref", "vbn")
BIAS_DRIFT  = 10e-3           # V, largest VBN away from the summer deck's before a state is refused


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Seeded copy of the cell
# ---------------------------------------------------------------------------
# Every transistor of the DAC carries delvtrand as a parameter dv_<device>.
# A sweep deck places the copy once for each code of its group, so one
# alterparam pass and a reset move the whole group to the next seed. Only
# the DAC is seeded: the error slicer's own offset is trimmed by TRIMX and
# judged by the offset bench, and the summer and bias only set the one
# level and common mode.

def cell_text(netlist, name=CELL):
    """The .subckt block of one cell, continuation lines joined."""
    lines = mismatch.logical_lines(netlist)
    heads = [index for index, line in enumerate(lines)
             if line.split()[0].lower() == ".subckt" and len(line.split()) > 1 and line.split()[1].lower() == name]
    if len(heads) != 1:
        raise BenchError(f"expected one subcircuit {name}, found {len(heads)}")
    start = heads[0]
    for stop in range(start + 1, len(lines)):
        word = lines[stop].split()[0].lower()
        if word == ".ends":
            return lines[start:stop + 1]
        if word == ".subckt":
            break
    raise BenchError(f"subcircuit {name} has no .ends")


def seeded_copy(netlist):
    """The DAC as subcircuit thr_dac_seeded, and its transistor names."""
    block = cell_text(netlist)
    head = block[0].split()
    out = [" ".join([head[0], SEEDED] + head[2:])]
    names = []
    for line in block[1:-1]:
        word = line.split()[0]
        if word[0].lower() == "n":
            if "delvtrand" in line.lower():
                raise BenchError(f"transistor already carries delvtrand: {line!r}")
            names.append(word.lower())
            line = f"{line} delvtrand={{dv_{word.lower()}}}"
        out.append(line)
    out.append(".ends")
    if not names:
        raise BenchError(f"{CELL} holds no transistor")
    return out, names


def seed_params(found, seed):
    """delvtrand of each DAC transistor by parameter name, drawn as n.xthr.<device>."""
    values = {}
    for name, value in mismatch.draws(found, seed).items():
        device = name.split(".")[-1]
        values[f"dv_{device}"] = value
    return values


def alter_params(values):
    return [f"alterparam {name} = {value:.6e}" for name, value in values.items()] + ["reset"]


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def bias_lines():
    return ["Vdd    vdd   0     {vdd}",
            "Vhi    hi    0     {vdd}",
            "Vlo    lo    0     0",
            "Iref   vdd   iref  50u",
            "Xbias  iref vbn vdd 0  bias_gen",
            "Cvbn   vbn   0     {1f*wire_scale}"]


def bias_nodesets(bias):
    return [f"v({node})={bias[node]:.7f}" for node in BIAS_NODES]


def dac_instance(name, code, thp, thn):
    bits = " ".join("hi" if (code >> bit) & 1 else "lo" for bit in range(BITS))
    return f"{name} {bits} {thp} {thn} vbn vdd 0  {SEEDED}"


def head(title, env, copy, names):
    return ([f"* {title}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             ""] + copy + ["", ".param " + " ".join(f"dv_{name}=0" for name in names), ""])


def buffer_nodesets(instance, code):
    """Each bit buffer of one DAC copy at the logic level its code gives."""
    items = []
    for bit in range(BITS):
        high = (code >> bit) & 1
        items += [f"v({instance}.tb{bit})={'0' if high else '{vdd}'}",
                  f"v({instance}.td{bit})={'{vdd}' if high else '0'}"]
    return items


def nodeset_lines(items, width=8):
    return [(".nodeset " if start == 0 else "+ ") + " ".join(items[start:start + width])
            for start in range(0, len(items), width)]


def code_groups():
    return [range(start, min(start + GROUP, CODES)) for start in range(0, CODES, GROUP)]


def sweep_deck(env, copy, names, codes, seeded, bias):
    """A group of codes, each as its own DAC, at one operating point a seed."""
    deck = head("rx14 threshold DAC at a group of codes, mismatch seeds", env, copy, names) + bias_lines()
    items = bias_nodesets(bias)
    for code in codes:
        deck.append(dac_instance(f"Xc{code}", code, f"p{code}", f"n{code}"))
        deck += [f"Cp{code} p{code} 0 {{1f*wire_scale}}", f"Cn{code} n{code} 0 {{1f*wire_scale}}"]
        items += buffer_nodesets(f"xc{code}", code)
    # From a zero start Newton fails: Iref lifts the unbiased diode of
    # bias_gen to absurd voltages, and the 64-fin buffers overshoot on their
    # light loads, so gmin stepping took about 200 iterations a seed. With
    # the buffers at their logic levels and the bias at the summer deck's
    # solution it takes six. ngspice clears each nodeset row in a loop over
    # every node, a cost that grows with the square of the deck, hence the
    # groups of eight codes.
    deck += [""] + nodeset_lines(items) + [".options klu rshunt=1e10"]
    body = ["set filetype=ascii"]
    for seed, values in seeded:
        body += [f"* seed {seed}"] + alter_params(values) + ["op", f"write sweep{seed}.raw", "destroy all"]
    return deck + characterize.control(body)


def summer_deck(env):
    """Summer at tap 0 under the gain stage's largest output, for the one level and common mode."""
    deck = ["* rx14 summer one level at tap 0",
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}", ""] + bias_lines()
    # The largest gain-stage output, 200 mV, drives the summer into its
    # limit, which is the highest one level that any tap code gives.
    deck += ["Vsip   sip   0     {vdd-0.2*res_scale+0.1}",
             "Vsin   sin   0     {vdd-0.2*res_scale-0.1}"]
    connections = {"INP": "sip", "INN": "sin", "DP": "hi", "DN": "lo", "OUTP": "sop", "OUTN": "son",
                   "VBN": "vbn", "VDD": "vdd", "VSS": "0"}
    connections.update({f"T{bit}": "lo" for bit in range(6)})
    deck += [characterize.instance(env, "Xsum", "dfe_sum", connections),
             "Csop   sop   0     {1f*wire_scale}",
             "Cson   son   0     {1f*wire_scale}",
             "", ".options klu rshunt=1e10"]
    body = ["op", "let one = v(sop)-v(son)", "let cm = (v(sop)+v(son))/2", "let supply = v(vdd)",
            "echo one_level = $&one", "echo summer_cm = $&cm", "echo supply = $&supply"]
    for node in BIAS_NODES:
        body += [f"let level = v({node})", f"echo bias_{node} = $&level"]
    return deck + characterize.control(body)


def trip_deck(env, copy, names, seeded, summer_cm, dac_levels, dac_cm, bias):
    """Error slicer trip point at codes 0 and 255, one clock edge a probe.

    The two slicers run side by side, each with its own bracket. A probe
    starts from the operating point and reads LP-LN at 80 ps, about 45 ps
    after the clock crosses mid-supply: high means the input lies above the
    trip point. The first probe
    of a code sits at the DAC output times a predicted gain, the bracket
    grows by doubling until the decision flips and then halves down to
    RESOLUTION. The seeds come in order of their DAC common mode, and the
    gain is carried from seed to seed along its slope against the common
    mode, which the sink's mismatch moves.
    """
    deck = head("rx14 slicer trip at the threshold DAC ends, mismatch seeds", env, copy, names) + bias_lines()
    deck += ["Vck    cks   0     PULSE(0 {vdd} 20p 15p 15p 1n 2n)"]
    for index, code in enumerate(PROBED):
        deck += [f"* code {code}",
                 f"Rck{index}   cks   cki{index}  50",
                 f"Nck{index}a  cka{index} cki{index} vdd vdd  pmos_lvt l=20n nfin=6",
                 f"Nck{index}b  cka{index} cki{index} 0   0    nmos_lvt l=20n nfin=3",
                 f"Nck{index}c  ck{index}  cka{index} vdd vdd  pmos_lvt l=20n nfin=24",
                 f"Nck{index}d  ck{index}  cka{index} 0   0    nmos_lvt l=20n nfin=12",
                 f"Ccka{index}  cka{index} 0  {{0.15f*wire_scale}}",
                 f"Cck{index}   ck{index}  0  {{3f*wire_scale}}",
                 f"Vip{index}   sip{index} 0  {summer_cm:.6f}",
                 f"Vin{index}   sin{index} 0  {summer_cm:.6f}",
                 f"Rip{index}   sip{index} inp{index} {{414*res_scale}}",
                 f"Rin{index}   sin{index} inn{index} {{414*res_scale}}",
                 f"Cinp{index}  inp{index} 0  {{1f*wire_scale}}",
                 f"Cinn{index}  inn{index} 0  {{1f*wire_scale}}",
                 dac_instance(f"Xthr{index}", code, f"thp{index}", f"thn{index}"),
                 f"Cthp{index}  thp{index} 0  {{1f*wire_scale}}",
                 f"Cthn{index}  thn{index} 0  {{1f*wire_scale}}"]
        connections = {"INP": f"inp{index}", "INN": f"inn{index}", "THP": f"thp{index}", "THN": f"thn{index}",
                       "CK": f"ck{index}", "QP": f"qp{index}", "QN": f"qn{index}", "VDD": "vdd", "VSS": "0"}
        connections.update({f"P{bit}": "lo" for bit in range(7)})
        deck += [characterize.instance(env, f"Xsa{index}", "sa_slicer", connections),
                 f"Cqp{index}   qp{index}  0  {{1f*wire_scale}}",
                 f"Cqn{index}   qn{index}  0  {{1f*wire_scale}}"]
    # Every probe starts from an operating point with the clock low, so the
    # latch, the clock buffers and the trim buffers at code 0 are nodeset to
    # that state, and the DACs as in the sweep. Direct Newton then replaces
    # the gmin stepping that took about 260 iterations a probe at ff_cold.
    # The bias starts at the summer deck's solution, because from a rough
    # start VBN settles some 0.2 mV off, enough to turn a probe's decision.
    items = bias_nodesets(bias)
    for index, code in enumerate(PROBED):
        items += buffer_nodesets(f"xthr{index}", code)
        items += [f"v(cka{index})={{vdd}}", f"v(ck{index})=0", f"v(qp{index})=0", f"v(qn{index})=0"]
        items += [f"v(xsa{index}.{node})={{vdd}}" for node in ("xp", "xn", "ln", "lp")]
        for bit in range(7):
            items += [f"v(xsa{index}.p{bit}b)={{vdd}}", f"v(xsa{index}.p{bit}d)=0"]
    deck += [""] + nodeset_lines(items) + [".options klu rshunt=1e10"]
    body = []
    for index in range(len(PROBED)):
        body += [f"set gain{index} = {FIRST_GAIN}", f"set slope{index} = 0", f"set cm{index} = 0",
                 f"set have{index} = 0"]
    for seed, values in sorted(seeded, key=lambda item: dac_cm[item[0]]):
        body += [f"* seed {seed}"] + alter_params(values)
        body += search_lines(seed, summer_cm, [dac_levels[seed][code] for code in PROBED], dac_cm[seed],
                             bias["vbn"])
    return deck + characterize.control(body)


def search_lines(seed, summer_cm, levels, common, vbn):
    """Control lines of one seed's bracket searches, the probed codes in step."""
    count = len(levels)
    lines = [f"let cmnow = {common:.6e}"]
    for index, level in enumerate(levels):
        lines += [f"let predicted = $gain{index}",
                  f"if $have{index} > 1",
                  f"let predicted = $gain{index} + $slope{index}*(cmnow - $cm{index})",
                  "end",
                  f"let guess = {level:.6e}*predicted",
                  f"set x{index} = \"$&guess\"",
                  f"set lo{index} = 0", f"set hi{index} = 0",
                  f"set havelo{index} = 0", f"set havehi{index} = 0",
                  f"set width{index} = {FIRST_WIDTH}",
                  f"if $have{index} > 0",
                  f"set width{index} = {FIRST_WIDTH / 2}",
                  "end",
                  f"set done{index} = 0"]
    lines += ["set open = 1", f"repeat {ROUNDS}", "if $open = 1"]
    for index in range(count):
        lines += [f"let up = {summer_cm:.6f} + $x{index}/2", f"let down = {summer_cm:.6f} - $x{index}/2",
                  f"alter vip{index} dc = $&up", f"alter vin{index} dc = $&down"]
    lines += [f"tran 1p {PROBE_END:.3e}",
              "let last = length(time) - 1",
              f"if time[last] < {0.999 * PROBE_END:.4e}",
              f"echo probe_failed_s{seed} = 1",
              "quit 1",
              "end",
              f"let drift = abs(v(vbn)[0] - {vbn:.7f})",
              f"if drift > {BIAS_DRIFT:.3e}",
              f"echo bias_lost_s{seed} = 1",
              "quit 1",
              "end"]
    for index in range(count):
        lines += [f"let decision = v(xsa{index}.lp)[last] - v(xsa{index}.ln)[last]",
                  "if decision > 0",
                  f"set hi{index} = \"$x{index}\"", f"set havehi{index} = 1",
                  "else",
                  f"set lo{index} = \"$x{index}\"", f"set havelo{index} = 1",
                  "end",
                  f"let xlo = $lo{index}", f"let xhi = $hi{index}", f"let wide = $width{index}",
                  f"if $havelo{index} = 1",
                  f"if $havehi{index} = 1",
                  "let next = (xlo + xhi)/2",
                  f"if xhi - xlo < {RESOLUTION * 1.01:.6e}",
                  f"set done{index} = 1",
                  "end",
                  "else",
                  "let next = xlo + wide",
                  "let wide = 2*wide",
                  "end",
                  "else",
                  "let next = xhi - wide",
                  "let wide = 2*wide",
                  "end",
                  f"set x{index} = \"$&next\"", f"set width{index} = \"$&wide\""]
    lines += ["destroy all",
              "if " + " & ".join(f"$done{index} = 1" for index in range(count)),
              "set open = 0",
              "end",
              "end",
              "end",
              "if $open = 1",
              f"echo search_open_s{seed} = 1",
              "quit 1",
              "end"]
    for index, level in enumerate(levels):
        lines += [f"let trip = ($lo{index} + $hi{index})/2",
                  f"echo trip_s{seed}_c{PROBED[index]} = $&trip"]
        if abs(level) > 1e-3:
            # gain and its slope against the DAC common mode, for the next seed
            lines += [f"let gained = trip/{level:.6e}",
                      f"if $have{index} > 0",
                      f"let moved = cmnow - $cm{index}",
                      "if abs(moved) > 0.5e-3",
                      f"let sloped = (gained - $gain{index})/moved",
                      f"if sloped > {SLOPE_LIMIT}", f"let sloped = {SLOPE_LIMIT}", "end",
                      f"if sloped < {-SLOPE_LIMIT}", f"let sloped = {-SLOPE_LIMIT}", "end",
                      f"set slope{index} = \"$&sloped\"",
                      "end",
                      "end",
                      f"set gain{index} = \"$&gained\"",
                      f"set cm{index} = \"$&cmnow\"",
                      f"let counted = $have{index} + 1",
                      f"set have{index} = \"$&counted\""]
    return lines


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def read_raw(path):
    """Vectors of a one-point ngspice ASCII raw file, by lower-case name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name}: no sweep output")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        stop = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path.name}: not an ngspice ASCII raw file") from None
    if points != 1:
        raise BenchError(f"{path.name}: {points} points where one operating point was written")
    names = []
    for line in lines[start:stop]:
        words = line.split()
        if len(words) < 2:
            raise BenchError(f"{path.name}: garbled variable line {line!r}")
        names.append(words[1].lower())
    words = " ".join(lines[stop + 1:]).split()
    if len(names) != count or len(words) != count + 1:
        raise BenchError(f"{path.name}: {count} variables announced, {len(names)} named and {len(words) - 1} values")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError:
        raise BenchError(f"{path.name}: a value is not a number") from None
    return dict(zip(names, values))


def sweep_levels(numbers, codes, name):
    """THP-THN and the common mode at each code, from one operating point."""
    diff, common = np.empty(len(codes)), np.empty(len(codes))
    for index, code in enumerate(codes):
        try:
            thp, thn = numbers[f"v(p{code})"], numbers[f"v(n{code})"]
        except KeyError:
            raise BenchError(f"{name}: code {code} is missing") from None
        diff[index], common[index] = thp - thn, (thp + thn) / 2
    if not (np.all(np.isfinite(diff)) and np.all(np.isfinite(common))):
        raise BenchError(f"{name}: a level is not finite")
    return diff, common


def check_buffers(numbers, codes, name, margin=0.1):
    """Refuse an operating point whose bit buffers sit away from their logic levels."""
    try:
        supply = numbers["v(vdd)"]
    except KeyError:
        raise BenchError(f"{name}: no supply level") from None
    if not supply > 0:
        raise BenchError(f"{name}: supply at {supply} V")
    for code in codes:
        for bit in range(BITS):
            high = (code >> bit) & 1
            for node, level in ((f"tb{bit}", 0.0 if high else supply), (f"td{bit}", supply if high else 0.0)):
                value = numbers.get(f"v(xc{code}.{node})")
                if value is None:
                    raise BenchError(f"{name}: code {code} has no {node}")
                if not abs(value - level) <= margin * supply:
                    raise BenchError(f"{name}: code {code} {node} at {value:.4g} V where {level:.4g} V is due")
        for node in (f"v(p{code})", f"v(n{code})"):
            if not -margin * supply <= numbers.get(node, math.nan) <= (1 + margin) * supply:
                raise BenchError(f"{name}: {node} at {numbers.get(node)} V lies outside the rails")


def read_group(path, codes, vbn):
    """Checked levels of one group of codes at one seed."""
    numbers = read_raw(path)
    name = pathlib.Path(path).name
    if not abs(numbers.get("v(vbn)", math.nan) - vbn) <= BIAS_DRIFT:
        raise BenchError(f"{name}: VBN at {numbers.get('v(vbn)')} V where the summer deck gave {vbn:.6f} V")
    check_buffers(numbers, codes, name)
    return sweep_levels(numbers, codes, name)


def keep_sweep(path, diff, common):
    """The seed's DAC levels as a small table; the raw files hold every node of the DACs."""
    rows = ["# code  thp_thn_mv  common_mode_mv"]
    rows += [f"{code:4d}  {1e3 * level:11.5f}  {1e3 * middle:14.5f}" for code, (level, middle) in enumerate(zip(diff, common))]
    pathlib.Path(path).write_text("\n".join(rows) + "\n")


def read_trips(text, seeds, codes=PROBED):
    """Trip points by seed and code, in volts, as echoed by the trip deck."""
    for line in text.splitlines():
        if line.startswith(("probe_failed", "search_open", "bias_lost")):
            raise BenchError(f"trip search stopped: {line.strip()}")
    names = [f"trip_s{seed}_c{code}" for seed in seeds for code in codes]
    values = characterize.echoed(text, names)
    trips = {seed: {code: values[f"trip_s{seed}_c{code}"] for code in codes} for seed in seeds}
    for seed in seeds:
        if not all(math.isfinite(value) for value in trips[seed].values()):
            raise BenchError(f"seed {seed} has a trip point that is not finite")
    return trips


def check_nodesets(text, name):
    """A nodeset on a node the netlist lost is dropped by ngspice with a warning only."""
    for line in text.splitlines():
        if "nodeset on non-existent node" in line.lower():
            raise BenchError(f"{name}: {line.strip()}")


def read_summer(text):
    """One level, common mode and the bias solution of the summer deck."""
    names = ["one_level", "summer_cm", "supply"] + [f"bias_{node}" for node in BIAS_NODES]
    values = characterize.echoed(text, names)
    if not (values["one_level"] > 0 and math.isfinite(values["summer_cm"])):
        raise BenchError(f"summer gave one level {values['one_level']} and common mode {values['summer_cm']}")
    bias = {node: values[f"bias_{node}"] for node in BIAS_NODES}
    supply = values["supply"]
    # a diode-connected device at 50 uA, and no DC path through the 10 kohm
    if not (supply > 0 and all(0.2 * supply < level < 0.8 * supply for level in bias.values())
            and abs(bias["iref"] - bias["vbn"]) < 0.01 * supply):
        raise BenchError(f"summer deck bias at IREF {bias['iref']} V and VBN {bias['vbn']} V from {supply} V")
    return values["one_level"], values["summer_cm"], bias


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def dac_figures(diff):
    """Monotonicity, largest and smallest step and span of one seed's DAC."""
    diff = np.asarray(diff, dtype=float)
    if diff.ndim != 1 or len(diff) < 2:
        raise BenchError("a DAC curve needs two codes or more")
    if not np.all(np.isfinite(diff)):
        raise BenchError("a DAC level is not finite")
    steps = np.diff(diff)
    return {"monotonic": int(np.all(steps > 0)),
            "step_max": float(steps.max()),
            "step_min": float(steps.min()),
            "zero": float(diff[0]),
            "top": float(diff[-1])}


def trip_step(step_max, trip_zero, trip_top, dac_zero, dac_top):
    """Largest DAC step referred to the trip point through the seed's own gain."""
    span = dac_top - dac_zero
    if not span > 0:
        raise BenchError(f"DAC span {span} is not positive")
    gain = (trip_top - trip_zero) / span
    if not gain > 0:
        raise BenchError(f"trip point falls from code 0 to the top code ({trip_zero} to {trip_top})")
    return step_max * gain


def seed_figures(diff, common, trips, one_level):
    figures = dac_figures(diff)
    figures.update(trip_zero=trips[0], trip_top=trips[TOP if TOP in trips else max(trips)],
                   cm_min=float(np.min(common)), cm_max=float(np.max(common)))
    figures["trip_step"] = trip_step(figures["step_max"], figures["trip_zero"], figures["trip_top"],
                                     figures["zero"], figures["top"])
    figures["ratio"] = figures["trip_top"] / one_level
    return figures


def worst(per_seed):
    """Worst figures over the seeds, with the seed that gave each."""
    if not per_seed:
        raise BenchError("no seed to judge")
    seeds = sorted(per_seed)
    low = min(seeds, key=lambda seed: per_seed[seed]["ratio"])
    far = max(seeds, key=lambda seed: abs(per_seed[seed]["trip_zero"]))
    coarse = max(seeds, key=lambda seed: per_seed[seed]["trip_step"])
    return {"trip_over_one": per_seed[low]["ratio"],
            "trip_over_one_seed": low,
            "trip_max_mv": 1e3 * per_seed[low]["trip_top"],
            "trip_min_mv": 1e3 * per_seed[far]["trip_zero"],
            "trip_min_seed": far,
            "trip_monotonic": int(all(per_seed[seed]["monotonic"] for seed in seeds)),
            "trip_step_max_mv": 1e3 * per_seed[coarse]["trip_step"],
            "trip_step_seed": coarse,
            "dac_step_max_mv": 1e3 * max(per_seed[seed]["step_max"] for seed in seeds),
            "dac_step_min_mv": 1e3 * min(per_seed[seed]["step_min"] for seed in seeds),
            "dac_cm_min_mv": 1e3 * min(per_seed[seed]["cm_min"] for seed in seeds),
            "dac_cm_max_mv": 1e3 * max(per_seed[seed]["cm_max"] for seed in seeds),
            "seeds": len(seeds)}


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def shares(seeds, workers):
    return [seeds[part::workers] for part in range(workers) if seeds[part::workers]]


def main():
    env = dict(os.environ)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not env.get(key):
            raise SystemExit(f"{key} is not set: run under signoff")
    folder = pathlib.Path(env["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        netlist = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
        copy, names = seeded_copy(netlist)
        found = mismatch.devices(f"Xthr lo lo lo lo lo lo lo lo thp thn vbn vdd 0  {CELL}", [netlist])
        if sorted(device.name.split(".")[-1] for device in found) != sorted(names):
            raise BenchError("the seeded copy and the cell hold different transistors")
        seeded = {seed: seed_params(found, seed) for seed in SEEDS}

        logs, cpu = characterize.run_all(folder, [("summer", summer_deck(env))], 1)
        one_level, summer_cm, bias = read_summer(logs["summer"])

        groups = code_groups()
        runs = [(f"sweep{part}", sweep_deck(env, copy, names, codes, [(seed, seeded[seed]) for seed in SEEDS], bias))
                for part, codes in enumerate(groups)]
        logs, sweep_cpu = characterize.run_all(folder, runs, WORKERS)
        cpu.update(sweep_cpu)
        for name, log in logs.items():
            check_nodesets(log, name)
        curves = {}
        for seed in SEEDS:
            diff, common = np.empty(CODES), np.empty(CODES)
            for part, codes in enumerate(groups):
                raw = folder / f"sweep{part}" / f"sweep{seed}.raw"
                diff[codes.start:codes.stop], common[codes.start:codes.stop] = read_group(raw, codes, bias["vbn"])
                raw.unlink()
            curves[seed] = diff, common
            keep_sweep(folder / f"sweep{seed}.txt", diff, common)

        levels = {seed: curves[seed][0] for seed in SEEDS}
        commons = {seed: float(np.mean(curves[seed][1])) for seed in SEEDS}
        runs = [(f"trip{part}", trip_deck(env, copy, names, [(seed, seeded[seed]) for seed in share],
                                          summer_cm, levels, commons, bias))
                for part, share in enumerate(shares(list(SEEDS), WORKERS))]
        trip_logs, trip_cpu = characterize.run_all(folder, runs, WORKERS)
        for name, log in trip_logs.items():
            check_nodesets(log, name)
        cpu.update(trip_cpu)
        trips = {}
        for part, share in enumerate(shares(list(SEEDS), WORKERS)):
            trips.update(read_trips(trip_logs[f"trip{part}"], share))

        per_seed = {seed: seed_figures(*curves[seed], trips[seed], one_level) for seed in SEEDS}
        figures = worst(per_seed)
    except (characterize.CharacterizationError, mismatch.MismatchError, BenchError) as error:
        raise SystemExit(f"thr bench failed: {error}")

    rows = ["# seed  monotonic  dac_step_max_mv  dac_step_min_mv  dac_top_mv  trip0_mv  trip255_mv"
            "  trip_step_mv  trip_over_one  cm_min_mv  cm_max_mv"]
    for seed in SEEDS:
        item = per_seed[seed]
        rows.append(f"{seed:4d}  {item['monotonic']:9d}  {1e3 * item['step_max']:15.4f}  {1e3 * item['step_min']:15.4f}"
                    f"  {1e3 * item['top']:10.2f}  {1e3 * item['trip_zero']:8.3f}  {1e3 * item['trip_top']:10.2f}"
                    f"  {1e3 * item['trip_step']:12.4f}  {item['ratio']:13.4f}  {1e3 * item['cm_min']:9.2f}"
                    f"  {1e3 * item['cm_max']:9.2f}")
    (folder / "thr_seeds.txt").write_text("\n".join(rows) + "\n")

    print(f"note: delvtrand on the {len(found)} transistors of thr_dac only, sigma 20 mV / sqrt(nfin x nf x m), "
          f"seeds {SEEDS[0]} to {SEEDS[-1]}; the error slicer's own offset is trimmed by TRIMX and judged by "
          "the offset bench")
    print(f"note: the DAC is solved at all {CODES} codes, {GROUP} copies an operating point; trip points are probed "
          f"at codes 0 and {TOP} to {1e3 * RESOLUTION:g} mV, and the step at the trip point is the largest "
          "DAC step times that seed's trip span over its DAC span")
    figures.update(one_level_tap0_mv=1e3 * one_level, summer_cm_mv=1e3 * summer_cm,
                   seeded_devices=len(found), cpu_s=sum(cpu.values()))
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    main()
