#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# offset.py  Slicer offset after the trim search, mismatch seeds
# ---------------------------------------------------------------------------

import concurrent.futures
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import threading

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane  # noqa: E402
from model import characterize, rx14model  # noqa: E402
from rx14 import mismatch, offset, wave  # noqa: E402

SEEDS         = tuple(range(1, 21))
TAPS          = (0, 24, 48, 63)
SHIFT_TAPS    = (24, 48, 63)
PROBE_MOVE    = 4e-3          # summer move of the first probe, twice the largest trim step allowed
PROBE_LIMIT   = 0.2           # largest summer move of a probe
PROBE_ROUNDS  = 6             # probe rounds before an unbracketed trip point fails the bench
NOMINAL_PROBE = 5e-6          # probe current of the nominal runs
SEARCH_STATE  = 1             # resting state of the other phase during the search
WORKERS       = 2
PERIOD        = 1.0 / 7e9
CLOCK_EDGE    = 15e-12
STEPS         = ("3p", "2p", "1p")   # largest transient step, shorter where a run stops
FORCE_R       = 500           # source resistance of the forced tap sign
FIRST_SEEDS   = 5             # seeds run before the early stop is judged
BROKEN_TRIM   = 40e-3         # residual at tap 0 that no working trim gives

# The deserializer flops on de, do and er hold 13 % of the deck's
# transistors and only load the latches and the clock. Each is replaced by
# its input capacitance, taken from the dff in this deck at tt: D draws
# 0.157 fC over a 0 to 0.7 V ramp (0.22 fF), and CK draws 0.064 fC up to
# the clock's vdd/2 crossing (0.18 fF). CK takes the charge to the
# crossing and not over the full swing (0.23 fF), because the slicers
# sample there and the error slicer's trip point moves by about 0.9 mV
# for each fF on ck0.
FLOP_D        = "0.22f"
FLOP_CK       = 0.18e-15

# The slicer's trip point rises with its trim code (slicer bench), so a
# higher code acts as a negative input, and a slicer that reads more ones
# keeps its trial bit.
TRIM_SIGN     = -1

# slicer: (instance, summer nets, clock, trim pins)
SLICERS = {
    "even":  ("xslie", ("sep", "sen"), "ck0",   "trime"),
    "error": ("xslix", ("sep", "sen"), "ck0",   "trimx"),
    "odd":   ("xslio", ("sop", "son"), "ck180", "trimo"),
}
PHASES = {"ck0": ("even", "error"), "ck180": ("odd",)}
DATA_SLICERS = ("even", "odd")

# summer levels: CAL, tap code, tap sign
CONDITIONS = {"cal": (1, 0, 1)}
CONDITIONS.update({f"t{tap}{'p' if sign > 0 else 'n'}": (0, tap, sign) for tap in TAPS for sign in (1, -1)})

# rshunt holds the nodes that only gates reach, as in the lane bench. With
# the default vntol and abstol the edge runs stop on a collapsed time step;
# these cut the Newton iterations of a time point from about ten to three,
# and with five times tighter ones the trip points move by under 1 uV.
OPTIONS = ".options klu rshunt=1e10 vntol=1e-5 abstol=1e-10"


class BenchError(RuntimeError):
    pass


class TransientStopped(RuntimeError):
    """ngspice gave up a transient on a time step that collapsed."""

    def __init__(self, name, seconds):
        super().__init__(f"{name}: the transient stopped on a collapsed time step")
        self.seconds = seconds


# ---------------------------------------------------------------------------
# Model stage
# ---------------------------------------------------------------------------
# The lane runs at the boost code that the model chooses for the corner, so
# the bench characterizes the blocks and fits the model as the model and
# lane benches do, and every deck below runs at that code.

def model_stage(folder, env):
    _, choice, _, figures, _ = lane.model_stage(folder, env)
    return choice.codes.boost, figures


# ---------------------------------------------------------------------------
# Lane runs
# ---------------------------------------------------------------------------
# The front end, clock buffer and DFE as rx_lane wires them, with rx_lane's
# wire loads and the input of a deserializer flop on each decision, CAL
# asserted and the offset loop running. The line is AC-coupled as on the
# module board behind 50 ohm a side. Each run is one clock edge from the
# operating point: CKP rises at once for the ck0 slicers and falls at once
# for the ck180 one. The transistors are noiseless, so every edge of a
# steady input decides alike and one edge stands for the logic's vote.

def code_sources(name, levels, vdd):
    return [f"V{name}{index} {name}{index} 0 {level * vdd}" for index, level in enumerate(levels)]


def tap_levels(code):
    return [(code >> index) & 1 for index in range(6)]


def boost_levels(code):
    if not 0 <= code <= 7:
        raise BenchError(f"boost code {code} outside 0 to 7")
    return [(code >> index) & 1 for index in range(3)]


def lane_part(vdd, phase, codes, tap, boost):
    first, second = ("{vdd}", "0") if phase == "ck180" else ("0", "{vdd}")
    width = PERIOD / 2 - CLOCK_EDGE
    lines = ["Vdd    vdd  0  {vdd}",
             "Vlo    lo   0  0",
             "Iref   vdd  iref  50u",
             "",
             "* line, board coupling and pads",
             "Vsp    sp   0  0",
             "Vsn    sn   0  0",
             "Rsp    sp   sp1  50",
             "Rsn    sn   sn1  50",
             "Ccp    sp1  rxp  100n",
             "Ccn    sn1  rxn  100n",
             "Cpp    rxp  0  150f",
             "Cpn    rxn  0  150f",
             "",
             "* bench clock",
             f"Vckp   ckp_src 0 PULSE({first} {second} 0 {CLOCK_EDGE:.1e} {CLOCK_EDGE:.1e} {width:.5e} {PERIOD:.6e})",
             f"Vckn   ckn_src 0 PULSE({second} {first} 0 {CLOCK_EDGE:.1e} {CLOCK_EDGE:.1e} {width:.5e} {PERIOD:.6e})",
             "Rckp   ckp_src ckp  50",
             "Rckn   ckn_src ckn  50",
             "",
             "* codes",
             f"Vcal   cal     0  {vdd}",
             f"Vdcoc  dcocen  0  {vdd}"]
    lines += code_sources("boost", boost_levels(boost), vdd)
    lines += code_sources("tap", tap_levels(tap), vdd)
    for slicer in ("even", "odd", "error"):
        pins = SLICERS[slicer][3]
        lines += code_sources(pins, offset.pin_levels(codes.get(slicer, 0)), vdd)
    taps = " ".join(f"tap{index}" for index in range(6))
    trims = " ".join(f"{name}{index}" for name in ("trime", "trimo", "trimx") for index in range(offset.TRIM_BITS))
    lines += ["",
              "* lane",
              "Xafe   rxp rxn iref boost0 boost1 boost2 cal dcocen afp afn vbn vdd 0  rx_afe",
              "Xclk   ckp ckn ck0 ck180 vdd 0  clk_buf",
              f"Xdfe   afp afn ck0 ck180 {taps} lo lo lo lo lo lo lo lo {trims} de do er vbn vdd 0  rx_dfe",
              "Cw1    afp  0  {1f*wire_scale}",
              "Cw2    afn  0  {1f*wire_scale}",
              "Cw3    er   0  {1f*wire_scale}",
              "Cw4    vbn  0  {1f*wire_scale}",
              "Cw5    rxp  0  {1f*wire_scale}",
              "Cw6    rxn  0  {1f*wire_scale}",
              "Cc1    ckp  0  {3f*wire_scale}",
              "Cc2    ckn  0  {3f*wire_scale}",
              "",
              "* deserializer inputs",
              f"Cffe   de     0  {FLOP_D}",
              f"Cffo   do     0  {FLOP_D}",
              f"Cffx   er     0  {FLOP_D}",
              f"Cfk0   ck0    0  {2 * FLOP_CK:.3g}",
              f"Cfk180 ck180  0  {FLOP_CK:.3g}"]
    return lines


def held_states(vdd, phase, state):
    """.ic lines for the bistable nodes, so no run starts metastable.

    The slicers of the other clock phase are evaluating at the operating
    point. They sit resolved to the state given, as after their last
    decision, and the latches and flops hold the same value. Their
    precharge at the edge kicks this phase's summer by about a millivolt
    with the sign of that decision, and the latched value is the tap sign.
    """
    high, low = (vdd, 0.0) if state else (0.0, vdd)
    nodes = {"de": high, "xdfe.deb": low, "do": high, "xdfe.dob": low, "er": high, "xdfe.erb": low}
    other = "ck180" if phase == "ck0" else "ck0"
    for slicer in PHASES[other]:
        instance = SLICERS[slicer][0]
        nodes[f"xdfe.{instance}.lp"] = high
        nodes[f"xdfe.{instance}.ln"] = low
    return [".ic " + " ".join(f"v({node})={value:g}" for node, value in nodes.items())]


# ---------------------------------------------------------------------------
# Forced-sign summers for the operating points
# ---------------------------------------------------------------------------
# The summers' tap sign inputs are driven from the bench, because with zero
# input the half-rate loop locks each slice to one value. The subcircuit
# keeps rx_dfe's instance names, so each device takes the same draw as in
# the lane runs; its slicers sit in precharge as loads.

HELD = """
.subckt dfe_held INP INN DEP DEN DOP DON TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 VBN VDD VSS
Xsume  INP INN DOP DON SEP SEN TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 VBN VDD VSS  dfe_sum
Xsumo  INP INN DEP DEN SOP SON TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 VBN VDD VSS  dfe_sum
Xthr   VSS VSS VSS VSS VSS VSS VSS VSS THP THN VBN VDD VSS  thr_dac
Xthz   VSS VSS VSS VSS VSS VSS VSS VSS THZ THZ VBN VDD VSS  thr_dac
Xslie  SEP SEN THZ THZ VSS EQP EQN VSS VSS VSS VSS VSS VSS VSS VDD VSS  sa_slicer
Xslix  SEP SEN THP THN VSS XQP XQN VSS VSS VSS VSS VSS VSS VSS VDD VSS  sa_slicer
Xslio  SOP SON THZ THZ VSS OQP OQN VSS VSS VSS VSS VSS VSS VSS VDD VSS  sa_slicer
Xslid  SOP SON THZ THZ VSS DQP DQN VSS VSS VSS VSS VSS VSS VSS VDD VSS  sa_slicer
Cw1    SEP  VSS  {1f*wire_scale}
Cw2    SEN  VSS  {1f*wire_scale}
Cw3    SOP  VSS  {1f*wire_scale}
Cw4    SON  VSS  {1f*wire_scale}
Cw5    THP  VSS  {1f*wire_scale}
Cw6    THN  VSS  {1f*wire_scale}
Cw7    THZ  VSS  {1f*wire_scale}
.ends dfe_held
"""


def held_part(vdd, boost):
    lines = ["Vdd    vdd  0  {vdd}",
             "Vlo    lo   0  0",
             "Iref   vdd  iref  50u",
             "",
             "* line, board coupling and pads",
             "Vsp    sp   0  dc 0 ac 0.5",
             "Vsn    sn   0  dc 0 ac 0.5 180",
             "Rsp    sp   sp1  50",
             "Rsn    sn   sn1  50",
             "Ccp    sp1  rxp  100n",
             "Ccn    sn1  rxn  100n",
             "Cpp    rxp  0  150f",
             "Cpn    rxn  0  150f",
             "",
             "* codes and forced tap signs",
             f"Vcal   cal     0  {vdd}",
             f"Vdcoc  dcocen  0  {vdd}"]
    lines += code_sources("boost", boost_levels(boost), vdd)
    lines += code_sources("tap", tap_levels(0), vdd)
    for summer in ("e", "o"):
        lines += [f"Vd{summer}p  d{summer}p_src  0  {vdd}",
                  f"Vd{summer}n  d{summer}n_src  0  0",
                  f"Rd{summer}p  d{summer}p_src  d{summer}p  {FORCE_R}",
                  f"Rd{summer}n  d{summer}n_src  d{summer}n  {FORCE_R}"]
    taps = " ".join(f"tap{index}" for index in range(6))
    lines += ["",
              "* front end and summers",
              "Xafe   rxp rxn iref boost0 boost1 boost2 cal dcocen afp afn vbn vdd 0  rx_afe",
              f"Xdfe   afp afn dep den dop don {taps} vbn vdd 0  dfe_held",
              "Cw1    afp  0  {1f*wire_scale}",
              "Cw2    afn  0  {1f*wire_scale}",
              "Cw4    vbn  0  {1f*wire_scale}",
              "Cw5    rxp  0  {1f*wire_scale}",
              "Cw6    rxn  0  {1f*wire_scale}"]
    return lines


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def lane_kind(phase, state, current=0.0):
    return f"{phase}_r{state}" + ("_probe" if current else "")


def probe_line(phase, current):
    """Bench current drawn from the phase's summer plus output into its minus output."""
    _, (plus, minus), _, _ = SLICERS[PHASES[phase][0]]
    return f"Iprobe xdfe.{plus} xdfe.{minus} {current:.6e}"


class Bench:
    def __init__(self, env, folder, boost=0):
        self.env = env
        self.folder = folder
        self.vdd = float(env.get("SIGNOFF_VDD", "0.7"))
        self.boost = boost
        netlist = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
        self.libraries = [netlist] + [(ROOT / "spice" / name).read_text() for name in ("rx_afe.sp", "rx_dfe.sp")]
        self.cpu = {}
        self.lock = threading.Lock()
        self.retries = 0
        self.step = 0
        self.found = {}
        self.nodesets = {}
        self.edges = {}
        self.levels = {}
        self.drawn = {}

    def head(self, title):
        return [f"* {title}",
                f".include {self.env['SIGNOFF_HEADER']}",
                f".include {self.env['SIGNOFF_NETLIST']}",
                f".include {ROOT / 'spice' / 'rx_afe.sp'}",
                f".include {ROOT / 'spice' / 'rx_dfe.sp'}",
                ""]

    def devices(self, kind, lines):
        if kind not in self.found:
            self.found[kind] = mismatch.devices("\n".join(lines), self.libraries)
        return self.found[kind]

    def alters(self, kind, lines, seed):
        """alter lines of a seed, drawn once a deck kind and seed."""
        key = (kind, seed)
        with self.lock:
            if key not in self.drawn:
                self.drawn[key] = mismatch.alter_lines(mismatch.draws(self.devices(kind, lines), seed))
            return self.drawn[key]

    def run(self, name, deck):
        """Run a deck; a stopped transient is run again at a shorter step, its log kept.

        At ss_cold a few runs stop at 3 ps and at ff_cold most do, so once a
        run has stopped the rest start at the shorter step.
        """
        attempt = self.step
        while attempt < len(STEPS):
            shorter = [line.replace(f" 0 {STEPS[0]}", f" 0 {STEPS[attempt]}") if line.startswith("tran ")
                       else line for line in deck]
            try:
                text, seconds = run_deck(self.folder, name, shorter)
            except TransientStopped as stopped:
                with self.lock:
                    self.cpu[name] = self.cpu.get(name, 0.0) + stopped.seconds
                    self.retries += 1
                    self.step = max(self.step, attempt + 1)
                log = self.folder / name / f"{name}.err"
                log.rename(log.with_name(f"{name}_stopped{attempt}.err"))
                attempt += 1
                continue
            with self.lock:
                self.cpu[name] = self.cpu.get(name, 0.0) + seconds
            return text
        raise BenchError(f"{name}: the transient stopped at every step down to {STEPS[-1]}")

    def run_many(self, jobs):
        results = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {pool.submit(self.run, name, deck): name for name, deck in jobs}
            for future in concurrent.futures.as_completed(futures):
                results[futures[future]] = future.result()
        return results

    # node sets, clock timing and the probe's reach from runs without mismatch

    def nominal_lanes(self):
        return [(phase, state, current) for phase in PHASES
                for state, current in ((1, 0.0), (0, 0.0), (1, NOMINAL_PROBE))]

    def nominal_lane(self, phase, state, current):
        body = lane_part(self.vdd, phase, {}, 0, self.boost) + held_states(self.vdd, phase, state)
        if current:
            body.append(probe_line(phase, current))
        deck = self.head(f"rx14 offset bench, nominal {phase} edge") + body
        deck += ["", OPTIONS, ".control", "set filetype=ascii", f"tran 0.5p 60p 0 {STEPS[0]}",
                 "write nominal.raw", ".endc", ".end"]
        return f"nominal_{lane_kind(phase, state, current)}", deck

    def nominal_held(self, condition):
        deck = self.head("rx14 offset bench, nominal operating point") + self.held_body(condition)
        deck += ["", OPTIONS, ".control", "set filetype=ascii", "op", "write nominal.raw", ".endc", ".end"]
        return f"nominal_{condition}", deck

    def read_nominal(self, kind):
        raw = read_raw(self.folder / f"nominal_{kind}" / "nominal.raw")
        self.nodesets[kind] = {name[2:-1]: float(values[0]) for name, values in raw.items()
                               if name.startswith("v(") and "#" not in name}
        phase = kind.split("_")[0]
        if phase in PHASES:
            slicer = PHASES[phase][0]
            instance, (plus, minus), _, _ = SLICERS[slicer]
            try:
                found = offset.probe(raw["time"], raw[f"v({phase})"],
                                     raw[f"v(xdfe.{instance}.lp)"] - raw[f"v(xdfe.{instance}.ln)"],
                                     raw[f"v(xdfe.{plus})"] - raw[f"v(xdfe.{minus})"], self.vdd)
            except KeyError as missing:
                raise BenchError(f"nominal {kind}: no vector {missing}") from None
            self.edges[kind] = found["edge"]
            self.levels[kind] = found["level"]

    def per_amp(self):
        """Move of each phase's summer level for each ampere of probe current, nominal."""
        found = {}
        for phase in PHASES:
            move = self.levels[lane_kind(phase, 1, NOMINAL_PROBE)] - self.levels[lane_kind(phase, 1)]
            if not move < -1e-4:
                raise BenchError(f"a probe of {NOMINAL_PROBE * 1e6:g} uA moves the {phase} summer by "
                                 f"{move * 1e3:.3f} mV in the nominal run")
            found[phase] = move / NOMINAL_PROBE
        return found

    def nodeset(self, kind, codes=None):
        """Node set of a nominal run, with the trim nets at the levels of the codes given.

        Newton does not recover from a trim inverter started at the wrong
        rail, and every operating point would go through gmin stepping.
        """
        nodes = dict(self.nodesets[kind])
        for slicer, code in (codes or {}).items():
            instance, _, _, pins = SLICERS[slicer]
            for index, level in enumerate(offset.pin_levels(code)):
                nodes[f"{pins}{index}"] = level * self.vdd
                nodes[f"xdfe.{instance}.p{index}b"] = (1 - level) * self.vdd
                nodes[f"xdfe.{instance}.p{index}d"] = level * self.vdd
        return nodeset_lines(nodes)

    # one edge of one seed

    def lane_deck(self, phase, seed, codes, state=SEARCH_STATE, current=0.0):
        body = lane_part(self.vdd, phase, codes, 0, self.boost) + held_states(self.vdd, phase, state)
        if current:
            body.append(probe_line(phase, current))
        control = list(self.alters(phase, body, seed))
        stop = self.edges[lane_kind(phase, SEARCH_STATE)] + offset.DELAYS[-1] + 2e-12
        control.append(f"tran 0.5p {stop:.4e} 0 {STEPS[0]}")
        names = []
        for slicer in PHASES[phase]:
            instance, (plus, minus), _, _ = SLICERS[slicer]
            control += [f"let regen_{slicer} = v(xdfe.{instance}.lp)-v(xdfe.{instance}.ln)",
                        f"let summer_{slicer} = v(xdfe.{plus})-v(xdfe.{minus})"]
            names += [f"regen_{slicer}", f"summer_{slicer}"]
        control += [f"let clock = v({phase})", f"wrdata edge.txt clock {' '.join(names)}"]
        deck = self.head(f"rx14 offset bench, {phase} edge, seed {seed}")
        deck += body + self.nodeset(lane_kind(phase, state), codes) + ["", OPTIONS] + characterize.control(control)
        return deck

    def read_lane(self, phase, name):
        names = ["clock"] + [f"{part}_{slicer}" for slicer in PHASES[phase] for part in ("regen", "summer")]
        try:
            data = wave.read_wrdata(self.folder / name / "edge.txt", names)
        except ValueError as error:
            raise BenchError(f"{name}: {error}") from None
        return {slicer: offset.probe(data["time"], data["clock"], data[f"regen_{slicer}"],
                                     data[f"summer_{slicer}"], self.vdd)
                for slicer in PHASES[phase]}

    # forced-sign operating points, one deck a condition with its own node set

    def held_body(self, condition):
        cal, tap, sign = CONDITIONS[condition]
        levels = {"vcal": cal, "vdep": sign > 0, "vden": sign < 0, "vdop": sign > 0, "vdon": sign < 0}
        levels.update({f"vtap{index}": level for index, level in enumerate(tap_levels(tap))})
        result = []
        for line in held_part(self.vdd, self.boost):
            words = line.split()
            if words and words[0].lower() in levels:
                line = f"{words[0]} {words[1]} {words[2]} {float(levels[words[0].lower()]) * self.vdd}"
            result.append(line)
        return HELD.strip().splitlines() + result

    def held_deck(self, condition, seeds):
        body = self.held_body(condition)
        control = []
        for seed in seeds:
            control += [f"* seed {seed}"] + self.alters("held", body, seed)
            control += ["op",
                        "let e = v(xdfe.sep)-v(xdfe.sen)", "let o = v(xdfe.sop)-v(xdfe.son)",
                        "let ce = (v(xdfe.sep)+v(xdfe.sen))/2", "let co = (v(xdfe.sop)+v(xdfe.son))/2",
                        "let g = v(afp)-v(afn)"]
            control += [f"echo s{seed}_{condition}_{name} = $&{name}" for name in ("e", "o", "ce", "co", "g")]
            if condition == "t0p":
                control += ["ac lin 1 100meg 100meg",
                            "let ae = real((v(xdfe.sep)-v(xdfe.sen))/(v(afp)-v(afn)))",
                            "let ao = real((v(xdfe.sop)-v(xdfe.son))/(v(afp)-v(afn)))",
                            f"echo s{seed}_sum_e = $&ae", f"echo s{seed}_sum_o = $&ao"]
            control.append("destroy all")
        deck = self.head("rx14 offset bench, summer levels with forced tap signs") + body
        deck += self.nodeset(condition) + ["", OPTIONS] + characterize.control(control)
        return deck

    def read_held(self, condition, text, seeds):
        names = [f"s{seed}_{condition}_{part}" for seed in seeds for part in ("e", "o", "ce", "co", "g")]
        if condition == "t0p":
            names += [f"s{seed}_sum_{summer}" for seed in seeds for summer in ("e", "o")]
        try:
            return characterize.echoed(text, names)
        except characterize.CharacterizationError as error:
            raise BenchError(f"{condition}: {error}") from None


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def run_deck(folder, name, deck):
    """Run one deck in its own folder, output and errors apart; returns (output, CPU seconds)."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
        f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    (work / f"{name}.sp").write_text("\n".join(deck) + "\n")
    for old in work.glob("*.txt"):
        old.unlink()
    with open(work / f"{name}.log", "w") as output, open(work / f"{name}.err", "w") as errors:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=output, stderr=errors)
        _, status, usage = os.wait4(process.pid, 0)
    text = (work / f"{name}.log").read_text(errors="replace")
    warnings = (work / f"{name}.err").read_text(errors="replace")
    code = os.waitstatus_to_exitcode(status)
    if "timestep too small" in (text + warnings).lower():
        raise TransientStopped(name, usage.ru_utime + usage.ru_stime)
    if code != 0:
        raise BenchError(f"{name}: ngspice exit {code}\n{(text + warnings)[-2000:]}")
    characterize.check_log(text, name)
    characterize.check_log(warnings, name)
    return text, usage.ru_utime + usage.ru_stime


def read_raw(path):
    """Vectors of an ngspice ASCII raw file."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"raw file {path}: {error}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1].lower() for index in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"raw file {path} has no variable table") from None
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise BenchError(f"raw file {path}: garbled value {line.strip()!r}") from None
    if len(numbers) != count * points or points < 1:
        raise BenchError(f"raw file {path}: {len(numbers)} values for {count} vectors of {points} points")
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def nodeset_lines(nodes):
    items = [f"v({name})={value:.6g}" for name, value in sorted(nodes.items())]
    return [(".nodeset " if index == 0 else "+ ") + " ".join(items[index:index + 6])
            for index in range(0, len(items), 6)]


# ---------------------------------------------------------------------------
# Rounds
# ---------------------------------------------------------------------------

def held_rounds(bench, seeds):
    """Summer levels of the seeds, one deck a condition."""
    names = {condition: f"held_{condition}_s{seeds[0]}" for condition in CONDITIONS}
    texts = bench.run_many([(names[condition], bench.held_deck(condition, seeds)) for condition in CONDITIONS])
    levels = {}
    for condition in CONDITIONS:
        levels.update(bench.read_held(condition, texts[names[condition]], seeds))
    return levels


def trim_broken(figures):
    """A residual at tap 0 that no working trim gives, judged after the first seeds.

    Only a failing design stops early: the search of a broken trim ends
    tens of millivolts off on most seeds, and the seeds left would not
    bring it back under the limit.
    """
    value = figures.get("residual_tap0_mv")
    if not isinstance(value, float) or not math.isfinite(value):
        raise BenchError(f"residual at tap 0 is {value!r}")
    return value > BROKEN_TRIM * 1e3


def search_rounds(bench, seeds):
    """The trim search of every slicer, one edge a seed and trial, both phases side by side.

    The logic trims the slicers in turn; here they run together, each with
    the other phase's slicers resting on a one, the state of a trimmed
    slicer at its final code.
    """
    searches = {seed: {slicer: offset.TrimSearch(TRIM_SIGN) for slicer in SLICERS} for seed in seeds}
    edges = {seed: {slicer: [] for slicer in SLICERS} for seed in seeds}
    for step in range(offset.TRIM_BITS):
        jobs, plans = [], {}
        for phase, slicers in PHASES.items():
            for seed in seeds:
                codes = {slicer: searches[seed][slicer].trial for slicer in slicers}
                name = f"trim{step}_{phase}_{seed}"
                jobs.append((name, bench.lane_deck(phase, seed, codes)))
                plans[name] = (phase, seed, codes)
        bench.run_many(jobs)
        for name, (phase, seed, codes) in plans.items():
            for slicer, result in bench.read_lane(phase, name).items():
                result.update(code=codes[slicer], state=SEARCH_STATE, current=0.0)
                edges[seed][slicer].append(result)
                searches[seed][slicer].update(result["reads_one"])
    return searches, edges


def at_final(found, final, state):
    return [item for item in found if item["code"] == final and item["state"] == state]


def trip_rounds(bench, seeds, searches, edges, per_amp):
    """Probes around every slicer's trip point at its final code, for both resting states.

    Each round runs the edges that the last one asked for: the edge without
    probe current where a state has none, then probes (resolve_trip). A trim
    whose trip point for the search's resting state lies further than
    BROKEN_TRIM from its level is broken, and its other state is not probed.
    """
    results, rounds = {}, 0
    pending = {(seed, phase) for seed in seeds for phase in PHASES}
    while True:
        wanted = {}
        for seed, phase in sorted(pending):
            for slicer in PHASES[phase]:
                final = searches[seed][slicer].final
                searched = None
                for state in (SEARCH_STATE, 1 - SEARCH_STATE):
                    found = at_final(edges[seed][slicer], final, state)
                    if state != SEARCH_STATE:
                        searched = results.get((seed, slicer, SEARCH_STATE))
                        if searched is not None and broken(
                                searched, edge_at(edges[seed][slicer], final, SEARCH_STATE)["level"]):
                            results[(seed, slicer, state)] = ("skipped", None, None)
                            continue
                    if not [item for item in found if item["current"] == 0]:
                        wanted.setdefault((seed, phase), set()).add((state, 0.0))
                        continue
                    try:
                        outcome = offset.resolve_trip(found, per_amp[phase], PROBE_MOVE, PROBE_LIMIT)
                    except offset.OffsetError as error:
                        # judged again once the search's own state is resolved, as it may be broken
                        if state != SEARCH_STATE and searched is None:
                            continue
                        raise BenchError(f"seed {seed}, {slicer} slicer at code {final}, resting state "
                                         f"{state}: {error}") from None
                    if outcome[0] == "probe":
                        wanted.setdefault((seed, phase), set()).add((state, round(outcome[1], 10)))
                        results.pop((seed, slicer, state), None)
                    else:
                        results[(seed, slicer, state)] = outcome
        if not wanted:
            return results, rounds
        rounds += 1
        if rounds > PROBE_ROUNDS:
            open_items = sorted(f"seed {seed} {phase}" for seed, phase in wanted)
            raise BenchError(f"trip points not bracketed after {PROBE_ROUNDS} probe rounds: {open_items[:6]}")

        jobs, plans = [], {}
        for (seed, phase), kinds in sorted(wanted.items()):
            codes = {slicer: searches[seed][slicer].final for slicer in PHASES[phase]}
            for index, (state, current) in enumerate(sorted(kinds)):
                name = f"trip{rounds}{chr(ord('a') + index)}_r{state}_{phase}_{seed}"
                jobs.append((name, bench.lane_deck(phase, seed, codes, state, current)))
                plans[name] = (phase, seed, codes, state, current)
        bench.run_many(jobs)
        for name, (phase, seed, codes, state, current) in plans.items():
            for slicer, result in bench.read_lane(phase, name).items():
                result.update(code=codes[slicer], state=state, current=current)
                edges[seed][slicer].append(result)
        pending = set(wanted)


def broken(outcome, level):
    """A trip point of the search's resting state that no working trim leaves."""
    kind, trip, _ = outcome
    return kind == "beyond" or abs(trip - level) > BROKEN_TRIM


def edge_at(found, code, state, current=0.0):
    chosen = [item for item in found if (item["code"], item["state"], item["current"]) == (code, state, current)]
    if not chosen:
        raise BenchError(f"no edge at code {code}, resting state {state}, probe current {current:g} A")
    return chosen[-1]


def usage_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    env = dict(os.environ)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not env.get(key):
            raise SystemExit(f"{key} is not set: run under signoff")
    folder = pathlib.Path(env["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = usage_seconds()

    try:
        boost, model_figures = model_stage(folder, env)
        model_seconds = usage_seconds() - started
        bench = Bench(env, folder, boost)
        seeds = SEEDS

        lanes = bench.nominal_lanes()
        bench.run_many([bench.nominal_lane(*lane) for lane in lanes] +
                       [bench.nominal_held(condition) for condition in CONDITIONS])
        for kind in [lane_kind(*lane) for lane in lanes] + list(CONDITIONS):
            bench.read_nominal(kind)
        per_amp = bench.per_amp()

        levels, searches, edges, outcomes, done, rounds = {}, {}, {}, {}, (), 0
        for group in (seeds[:FIRST_SEEDS], seeds[FIRST_SEEDS:]):
            levels.update(held_rounds(bench, group))
            found, traced = search_rounds(bench, group)
            resolved, used = trip_rounds(bench, group, found, traced, per_amp)
            searches.update(found)
            edges.update(traced)
            outcomes.update(resolved)
            rounds = max(rounds, used)
            done += group
            result = assemble(done, searches, edges, outcomes, levels)
            if trim_broken(result["figures"]):
                break
    except (characterize.CharacterizationError, rx14model.ModelError, mismatch.MismatchError,
            offset.OffsetError, BenchError, ValueError) as error:
        raise SystemExit(f"offset bench failed: {error}")

    write_table(folder / "offset_seeds.txt", result)
    groups = {"model": model_seconds}
    for name, seconds in bench.cpu.items():
        group = re.match(r"[a-z]+", name).group()
        groups[group] = groups.get(group, 0.0) + seconds
    total = usage_seconds() - started
    groups["python"] = total - sum(groups.values())
    (folder / "offset_cpu.txt").write_text("".join(f"{group:10s} {seconds:8.1f}\n"
                                                   for group, seconds in sorted(groups.items())))
    print("note: delvtrand on every transistor, sigma 20 mV / sqrt(nfin x nf x m), "
          f"seeds {done[0]} to {done[-1]}")
    print(f"note: boost code {boost}, the model's choice on the block benches of this run "
          f"(model eye {model_figures['eye_mv']:.1f} mV)")
    if done != seeds:
        print(f"note: residual at tap 0 above {BROKEN_TRIM * 1e3:.0f} mV after the first {len(done)} seeds, "
              f"so the trim is broken and seeds {seeds[len(done)]} to {seeds[-1]} were not run")
    for line in result["notes"]:
        print(f"note: {line}")
    figures = {"boost": boost, "probe_ohms": -per_amp["ck0"], "probe_rounds": rounds}
    figures.update(result["figures"])
    figures["retried_runs"] = bench.retries
    figures["model_cpu_s"] = model_seconds
    figures["cpu_s"] = total
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
# A slicer's trip point at its final code is found for each resting state
# of the other phase, from edges at that code and state (resolve_trip). The
# residual at tap N is the trip point averaged over the two resting states,
# less the summer's zero-input level at tap N averaged over the two tap
# signs with CAL released. The trip point is taken to hold in operation,
# which assumes that the summer's common mode stays where the trim was
# taken; its largest move between the two is given beside the residual.

def assemble(seeds, searches, edges, outcomes, levels):
    summer_of = {"even": "e", "error": "e", "odd": "o"}
    residual, rows, settled, notes = {}, [], {}, []
    shares = {"loop": [], "summer": [], "slicer": [], "untrimmed": [], "cal": [], "trim": [], "kick": []}
    shifts = {tap: [] for tap in SHIFT_TAPS}
    limits = {"data": 0, "error": 0}
    counts = {"bracketed": 0, "beyond": 0, "skipped": 0}
    for seed in seeds:
        for slicer in SLICERS:
            found = edges[seed][slicer]
            final = searches[seed][slicer].final
            trips = {}
            for state in (SEARCH_STATE, 1 - SEARCH_STATE):
                outcome = outcomes.get((seed, slicer, state))
                if outcome is None or outcome[0] not in counts:
                    raise BenchError(f"seed {seed}, {slicer} slicer: resting state {state} not resolved")
                counts[outcome[0]] += 1
                trips[state] = outcome
            kind, searched, pair = trips[SEARCH_STATE]
            other = trips[1 - SEARCH_STATE]
            whole = other[0] != "skipped" and kind != "beyond"
            trip = 0.5 * (searched + other[1]) if whole else searched
            if not whole:
                notes.append(f"seed {seed}, {slicer} slicer: trim broken at code {final}, residual from "
                             f"resting state {SEARCH_STATE} alone" + (", a bound beyond the largest probe"
                                                                    if kind == "beyond" else ""))
            summer = summer_of[slicer]
            cal_level = edge_at(found, final, SEARCH_STATE)["level"]
            shares["trim"].append(searched - cal_level)
            settled[(seed, slicer)] = searched - cal_level
            if whole:
                untrimmed = edge_at(found, 0, SEARCH_STATE)
                own = offset.trip_from_slope(untrimmed, *pair)
                shares["slicer"].append(own)
                shares["untrimmed"].append(own - untrimmed["level"])
                shares["kick"].append(searched - other[1])
            if final in (offset.TRIM_LOW, offset.TRIM_HIGH):
                limits["data" if slicer in DATA_SLICERS else "error"] += 1
            for tap in TAPS:
                zero = offset.reference_level(levels[f"s{seed}_t{tap}p_{summer}"],
                                              levels[f"s{seed}_t{tap}n_{summer}"])
                residual[(seed, slicer, tap)] = trip - zero
            rows.append((seed, slicer, final, trip, [residual[(seed, slicer, tap)] for tap in TAPS]))
        for summer in ("e", "o"):
            gain = levels[f"s{seed}_sum_{summer}"]
            loop = gain * levels[f"s{seed}_t0p_g"]
            zero = offset.reference_level(levels[f"s{seed}_t0p_{summer}"], levels[f"s{seed}_t0n_{summer}"])
            shares["loop"].append(loop)
            shares["summer"].append(zero - loop)
            shares["cal"].append(levels[f"s{seed}_cal_{summer}"] - zero)
            for tap in SHIFT_TAPS:
                shifts[tap].append(offset.reference_level(levels[f"s{seed}_t{tap}p_{summer}"],
                                                          levels[f"s{seed}_t{tap}n_{summer}"]) - zero)

    worst_key, worst = offset.worst_abs(residual)
    figures = {"residual_mv": 1e3 * abs(worst),
               "residual_seed": worst_key[0],
               "residual_tap": worst_key[2],
               "seeds": len(seeds)}
    for tap in TAPS:
        figures[f"residual_tap{tap}_mv"] = 1e3 * abs(offset.worst_abs(
            {key: value for key, value in residual.items() if key[2] == tap})[1])
    for slicer in SLICERS:
        figures[f"residual_{slicer}_mv"] = 1e3 * abs(offset.worst_abs(
            {key: value for key, value in residual.items() if key[1] == slicer})[1])
    for tap in SHIFT_TAPS:
        figures[f"share_tap{tap}_sigma_mv"] = 1e3 * offset.sigma(shifts[tap])
    for name, values in shares.items():
        if len(values) >= 2:
            figures[f"share_{name}_sigma_mv"] = 1e3 * offset.sigma(values)
        else:
            notes.append(f"share_{name}_sigma_mv not given: {len(values)} slicers with both resting states")
    figures["share_tap_sigma_mv"] = max(figures[f"share_tap{tap}_sigma_mv"] for tap in SHIFT_TAPS)
    figures["summer_gain"] = float(np.mean([levels[f"s{seed}_sum_{summer}"] for seed in seeds for summer in "eo"]))
    figures["summer_cm_shift_mv"] = 1e3 * abs(offset.worst_abs(cm_shifts(seeds, levels))[1])
    figures["trim_error_mv"] = 1e3 * abs(offset.worst_abs(settled)[1])
    figures["trim_max_code"] = max(abs(searches[seed][slicer].final) for seed in seeds for slicer in SLICERS)
    figures["trim_at_limit_data"] = limits["data"]
    figures["trim_at_limit_error"] = limits["error"]
    figures["trips_bracketed"] = counts["bracketed"]
    figures["trips_beyond_reach"] = counts["beyond"]
    return {"figures": figures, "rows": rows, "notes": notes}


def cm_shifts(seeds, levels):
    """Summer common mode in operation at each tap code and sign, against CAL at tap 0."""
    found = {}
    for seed in seeds:
        for summer in ("e", "o"):
            reference = levels[f"s{seed}_cal_c{summer}"]
            for condition in CONDITIONS:
                if condition != "cal":
                    found[(seed, summer, condition)] = levels[f"s{seed}_{condition}_c{summer}"] - reference
    return found


def write_table(path, result):
    lines = ["# seed slicer code trip_mv " + " ".join(f"res_tap{tap}_mv" for tap in TAPS)]
    for seed, slicer, code, trip, values in result["rows"]:
        lines.append(f"{seed:4d} {slicer:6s} {code:4d} {trip * 1e3:8.3f} "
                     + " ".join(f"{value * 1e3:8.3f}" for value in values))
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
