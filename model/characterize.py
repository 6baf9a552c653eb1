#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# characterize.py  Block benches and parameter file for the lane model
# ---------------------------------------------------------------------------

import concurrent.futures
import os
import pathlib
import resource
import subprocess
import sys
import time

import numpy as np
from scipy.optimize import least_squares

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402
from rx14 import prbs, tx, wave  # noqa: E402

# ---------------------------------------------------------------------------
# Line, clock and sweeps
# ---------------------------------------------------------------------------

UI            = 1.0 / 14e9
PERIOD        = 2.0 * UI
TX_SWING      = 1.6           # Thevenin open-circuit Vppd
TX_EDGE       = 20e-12        # 20 to 80 %
TX_CM         = 0.35
CLOCK_EDGE    = 15e-12
PULSE_POINTS  = 64            # pulse samples a UI
PULSE_SPAN    = 5.6e-9        # pulse file length after the edge
PULSE_CODE    = 4             # CTLE code behind the pads in the pulse bench
KICKS_TABLE   = 32            # kickback samples, UI/16 apart
KICK_LEAD     = 0.125         # the table starts UI/8 before the sampling instant
SOURCE_SWEEP  = 1.4           # floating source, so the pads see half
GAIN_SWEEP    = 0.4           # gain-stage input, V differential
THR_CODES     = (0, 48, 208, 255)
SUM_CODES     = (96, 128, 152)  # threshold codes probed through a summer, below the one level
SUM_RANGE     = (0.0, 0.4)    # V at that summer's input
THR_COUNT     = 256           # codes 0 to 255
THR_BITS      = 8
TRIM_CODES    = (-64, -32, -1, 0, 31, 63)
TRIM_COUNT    = 128           # codes -64 to +63
SEARCH_STEPS  = 10
THR_RANGE     = (-0.03, 0.54)
TRIM_RANGE    = (-0.15, 0.15)
VERNIER_STEP  = 2.0e-12       # aperture offset added every clock period
VERNIER_COUNT = 10            # clock periods a vernier run
APERTURE_IN   = 0.01          # small input for the aperture, V differential
DECISION_IN   = 0.15          # decision-delay input, V differential
FORMAT        = "rx14-model-1"

FAILURE_WORDS = ("error", "aborted", "timestep too small", "singular", "no convergence",
                "fatal", "cannot", "unknown")


class CharacterizationError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Deck pieces
# ---------------------------------------------------------------------------

def bits_of(value, width):
    """Unsigned or two's-complement code as a list of bits, LSB first."""
    value &= (1 << width) - 1
    return [(value >> index) & 1 for index in range(width)]


def code_nets(value, width):
    return " ".join("hi" if bit else "lo" for bit in bits_of(value, width))


_PORTS = {}


def cell_ports(env, cell):
    """Port names of a cell, read from the netlist that signoff hands over."""
    netlist = env["SIGNOFF_NETLIST"]
    if netlist not in _PORTS:
        found = {}
        with open(netlist) as handle:
            for line in handle:
                words = line.split()
                if len(words) >= 2 and words[0].lower() == ".subckt":
                    found[words[1].lower()] = [word.upper() for word in words[2:]]
        _PORTS[netlist] = found
    if cell not in _PORTS[netlist]:
        raise CharacterizationError(f"cell {cell} is not in {netlist}")
    return _PORTS[netlist][cell]


def instance(env, name, cell, connections):
    """Instance line with the nets given by port name, in the cell's own port order."""
    ports = cell_ports(env, cell)
    missing = [port for port in ports if port not in connections]
    if missing:
        raise CharacterizationError(f"{cell} has ports {missing} that the bench does not drive")
    return f"{name} {' '.join(connections[port] for port in ports)}  {cell}"


def dac_line(env, name, code, thp, thn, vbn="vbn", vdd="vdd", vss="0", low="lo", high="hi"):
    connections = {f"T{bit}": (high if value else low) for bit, value in enumerate(bits_of(code, 8))}
    connections.update(THP=thp, THN=thn, VBN=vbn, VDD=vdd, VSS=vss)
    return instance(env, name, "thr_dac", connections)


def slicer_line(env, name, inp, inn, thp, thn, clock, qp, qn, trim, vdd="vdd", vss="0", low="lo", high="hi"):
    connections = {f"P{bit}": (high if value else low) for bit, value in enumerate(bits_of(trim, 7))}
    connections.update(INP=inp, INN=inn, THP=thp, THN=thn, CK=clock, QP=qp, QN=qn, VDD=vdd, VSS=vss)
    return instance(env, name, "sa_slicer", connections)


def deck_head(title, env):
    return [f"* {title}",
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}",
            "",
            "Vdd    vdd  0  {vdd}",
            "Vhi    hi   0  {vdd}",
            "Vlo    lo   0  0",
            "Iref   vdd  iref 50u",
            "Xbias  iref vbn vdd 0  bias_gen",
            "Cvbn   vbn  0  {1f*wire_scale}",
            ""]


# Front end from the pads to the gain-stage outputs. The pads are board
# material and follow no corner scale.
FRONT = """
.subckt front SP SN OUTP OUTN B0 B1 B2 DCOCEN VBN VDD VSS
Rsp    SP   rxp  50
Rsn    SN   rxn  50
Cpadp  rxp  VSS  150f
Cpadn  rxn  VSS  150f
Cwrxp  rxp  VSS  {1f*wire_scale}
Cwrxn  rxn  VSS  {1f*wire_scale}
Xterm  rxp rxn vcm VDD VSS  rx_term
Cwvcm  vcm  VSS  {1f*wire_scale}
Xctle  rxp rxn ctp ctn B0 B1 B2 VBN VDD VSS  ctle
Cwctp  ctp  VSS  {1f*wire_scale}
Cwctn  ctn  VSS  {1f*wire_scale}
Xgain  ctp ctn OUTP OUTN injp injn VSS VBN VDD VSS  gain_afb
Xdcoc  OUTP OUTN injp injn DCOCEN VBN VDD VSS  dcoc
Cwinp  injp VSS  {1f*wire_scale}
Cwinn  injn VSS  {1f*wire_scale}
Cwgp   OUTP VSS  {1f*wire_scale}
Cwgn   OUTN VSS  {1f*wire_scale}
.ends front
"""


def summers_subckt(env):
    """Both summers at tap code 0 with static decisions, loaded by their slicers in precharge."""
    low = {"low": "VSS", "high": "VDD", "vdd": "VDD", "vss": "VSS"}
    return [".subckt summers INP INN DEP DEN DOP DON SEP SEN SOP SON VBN VDD VSS",
            "Xsume  INP INN DOP DON SEP SEN VSS VSS VSS VSS VSS VSS VBN VDD VSS  dfe_sum",
            "Xsumo  INP INN DEP DEN SOP SON VSS VSS VSS VSS VSS VSS VBN VDD VSS  dfe_sum",
            dac_line(env, "Xthz", 0, "thz", "thz", vbn="VBN", **low),
            dac_line(env, "Xthr", 0, "thp", "thn", vbn="VBN", **low),
            slicer_line(env, "Xslie", "SEP", "SEN", "thz", "thz", "VSS", "eqp", "eqn", 0, **low),
            slicer_line(env, "Xslix", "SEP", "SEN", "thp", "thn", "VSS", "xqp", "xqn", 0, **low),
            slicer_line(env, "Xslio", "SOP", "SON", "thz", "thz", "VSS", "oqp", "oqn", 0, **low),
            slicer_line(env, "Xslid", "SOP", "SON", "thz", "thz", "VSS", "dqp", "dqn", 0, **low),
            "Cw1    SEP  VSS  {1f*wire_scale}",
            "Cw2    SEN  VSS  {1f*wire_scale}",
            "Cw3    SOP  VSS  {1f*wire_scale}",
            "Cw4    SON  VSS  {1f*wire_scale}",
            "Cw5    thz  VSS  {1f*wire_scale}",
            "Cw6    thp  VSS  {1f*wire_scale}",
            "Cw7    thn  VSS  {1f*wire_scale}",
            ".ends summers", ""]


# Common-mode reference: the lane's front end with no input. Its gain-stage
# and summer outputs give the levels around which the bench drives a block.
REFERENCE = """
.subckt cmref GCM SCM VBN VDD VSS
Xterm  rxp rxn vcm VDD VSS  rx_term
Xctle  rxp rxn ctp ctn VSS VSS VSS VBN VDD VSS  ctle
Xgain  ctp ctn gp gn injp injn VSS VBN VDD VSS  gain_afb
Xdcoc  gp gn injp injn VDD VBN VDD VSS  dcoc
Xsum   gp gn VSS VDD sp sn VSS VSS VSS VSS VSS VSS VBN VDD VSS  dfe_sum
Bg     GCM  VSS  V = (v(gp)+v(gn))/2
Bs     SCM  VSS  V = (v(sp)+v(sn))/2
.ends cmref
"""


def drive(name, node_p, node_n, centre, differential, resistance):
    """Differential drive around a reference level, through a source resistance."""
    return [f"B{name}p {name}_sp 0 V = v({centre}) + v({differential})/2",
            f"B{name}n {name}_sn 0 V = v({centre}) - v({differential})/2",
            f"R{name}p {name}_sp {node_p} {resistance}",
            f"R{name}n {name}_sn {node_n} {resistance}"]


def control(lines):
    return [".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames"] + lines + [".endc", ".end"]


# ---------------------------------------------------------------------------
# Front: CTLE and gain-stage AC, CTLE DC transfer
# ---------------------------------------------------------------------------

def front_deck(env):
    deck = deck_head("rx14 model front end, AC and CTLE DC transfer", env)
    deck += FRONT.strip().splitlines() + [""] + summers_subckt(env)
    deck += ["* floating line source, so the termination sets the common mode",
             "Vsrc   sp   sn   dc 0 ac 1"]
    for code in range(8):
        deck.append(f"Xf{code}   sp sn gp{code} gn{code} {code_nets(code, 3)} hi vbn vdd 0  front")
    deck += ["* the code-0 path carries both summers and their slicers, as in the lane",
             "Xsums  gp0 gn0 0 vdd 0 vdd sep sen sop son vbn vdd 0  summers"]
    for code in range(1, 8):
        deck += [f"Xsum{code}e gp{code} gn{code} 0 vdd s{code}ep s{code}en 0 0 0 0 0 0 vbn vdd 0  dfe_sum",
                 f"Xsum{code}o gp{code} gn{code} 0 vdd s{code}op s{code}on 0 0 0 0 0 0 vbn vdd 0  dfe_sum"]
    names = []
    lets = []
    for code in range(8):
        lets.append(f"let hc{code} = (v(xf{code}.ctp)-v(xf{code}.ctn))/(v(xf{code}.rxp)-v(xf{code}.rxn))")
        names.append(f"hc{code}")
    lets.append("let hg = (v(gp0)-v(gn0))/(v(xf0.ctp)-v(xf0.ctn))")
    lets.append("let h12 = (v(xf0.xgain.n2p)-v(xf0.xgain.n2n))/(v(xf0.xgain.n1p)-v(xf0.xgain.n1n))")
    lets.append("let h23 = (v(gp0)-v(gn0))/(v(xf0.xgain.n2p)-v(xf0.xgain.n2n))")
    lets.append("let hs = (v(sep)-v(sen))/(v(gp0)-v(gn0))")
    names += ["hg", "h12", "h23", "hs"]
    parts = []
    for name in names:
        parts += [f"let {name}_re = real({name})", f"let {name}_im = imag({name})"]
    columns = " ".join(f"{name}_re {name}_im" for name in names)

    dc_names = ["x"] + [f"y{code}" for code in range(8)]
    dc_lets = ["let x = v(xf0.rxp)-v(xf0.rxn)"]
    dc_lets += [f"let y{code} = v(xf{code}.ctp)-v(xf{code}.ctn)" for code in range(8)]

    deck += ["", ".options klu rshunt=1e10"]
    deck += control(["ac dec 30 1e3 4e10"] + lets + parts + [f"wrdata front_ac.txt {columns}",
                     f"dc vsrc {-SOURCE_SWEEP} {SOURCE_SWEEP} 0.02"] + dc_lets +
                    [f"wrdata front_dc.txt {' '.join(dc_names)}"])
    return deck


# ---------------------------------------------------------------------------
# Large signal: gain stage with the loop open, summer at tap 0
# ---------------------------------------------------------------------------
# DCOCEN low leaves the offset loop's dump pair in triode across n0, which
# lowers the stage gain (2.37 to 1.97 V/V at tt). The loop is therefore
# opened at its sense pins with DCOCEN high, as the running lane has it, and
# the DCOCEN-low stage is swept beside it for the record.

def large_deck(env):
    deck = deck_head("rx14 model gain stage and summer DC transfer", env)
    deck += FRONT.strip().splitlines() + REFERENCE.strip().splitlines() + [""] + summers_subckt(env)
    deck += ["Xref   gcm scm vbn vdd 0  cmref",
             "Vdiff  vd   0  dc 0",
             "* the CTLE's output resistance"]
    deck += drive("g", "gip", "gin", "gcm_in", "vd", "{155*res_scale}")
    deck += ["Bcm    gcm_in 0  V = v(xref.ctp)/2 + v(xref.ctn)/2",
             "* offset loop running with its sense pins held at the zero-input level",
             "Xgain  gip gin gp gn injp injn lo vbn vdd 0  gain_afb",
             "Xdcoc  gcm gcm injp injn hi vbn vdd 0  dcoc",
             "Cwgp   gp  0  {1f*wire_scale}",
             "Cwgn   gn  0  {1f*wire_scale}",
             "Xsums  gp gn lo hi lo hi sep sen sop son vbn vdd 0  summers",
             "* the same stage with DCOCEN low, for comparison",
             "Xgoff  gip gin fp fn fjp fjn lo vbn vdd 0  gain_afb",
             "Xdoff  fp fn fjp fjn lo vbn vdd 0  dcoc",
             "Xsoff  fp fn lo vdd fsp fsn lo lo lo lo lo lo vbn vdd 0  dfe_sum",
             "Xsof2  fp fn lo vdd fop fon lo lo lo lo lo lo vbn vdd 0  dfe_sum"]
    dc_lets = ["let x = v(gip)-v(gin)", "let y = v(gp)-v(gn)", "let s = v(sep)-v(sen)", "let z = v(fp)-v(fn)"]
    deck += ["", ".options klu rshunt=1e10"]
    deck += control([f"dc vdiff {-GAIN_SWEEP} {GAIN_SWEEP} 0.005"] + dc_lets + ["wrdata large_dc.txt x y s z"])
    return deck


# ---------------------------------------------------------------------------
# Common modes at zero input
# ---------------------------------------------------------------------------

def modes_deck(env):
    deck = deck_head("rx14 model common modes at zero input", env)
    deck += REFERENCE.strip().splitlines() + [""]
    deck += ["Xref   gcm scm vbn vdd 0  cmref", "", ".options klu rshunt=1e10 noopiter"]
    deck += control(["op", "let scm_v = v(scm)", "let gcm_v = v(gcm)",
                     "echo scm_v = $&scm_v", "echo gcm_v = $&gcm_v"])
    return deck


# ---------------------------------------------------------------------------
# Tap and threshold DAC at every code
# ---------------------------------------------------------------------------
# One cell for each code, its bits tied high or low, solved in one operating
# point. One cell stepped through its codes by alter, an operating point at
# each, took a third of the time at tt but failed to converge at one code or
# another at ss_cold and ff_cold, where -40 C leaves the gmin and source
# stepping no room. Every node is printed once after the operating point and
# the levels are taken from the output pairs in Python, because ngspice looks
# up each vector named in a let or wrdata across the whole plot, which took
# three times as long as the operating point itself for the 256 DAC codes.


def taps_deck(env, gain_cm):
    """Tap level at zero input and a +1 decision, around the gain stage's common mode."""
    deck = deck_head("rx14 model tap level at every code", env)
    deck += [f"Vgcm   gcm  0  dc {gain_cm:.6f}"]
    for code in range(64):
        deck.append(f"Xtap{code} gcm gcm hi lo tp{code}p tp{code}n {code_nets(code, 6)} vbn vdd 0  dfe_sum")
    deck += ["", ".options klu rshunt=1e10"]
    deck += control(["op", "print all"])
    return deck


def dac_deck(env):
    deck = deck_head("rx14 model threshold DAC output at every code", env)
    for code in range(THR_COUNT):
        deck += [dac_line(env, f"Xdac{code}", code, f"th{code}p", f"th{code}n"),
                 f"Cwp{code} th{code}p 0 {{1f*wire_scale}}",
                 f"Cwn{code} th{code}n 0 {{1f*wire_scale}}"]
    deck += ["", ".options klu rshunt=1e10"]
    deck += control(["op", "print all"])
    return deck


def code_levels(text, positive, negative, count):
    """The level at codes 0 to count - 1, from the node pairs printed by a tap or DAC run."""
    names = [pattern.format(code=code) for code in range(count) for pattern in (positive, negative)]
    values = echoed(text, names)
    levels = np.array([values[positive.format(code=code)] - values[negative.format(code=code)]
                       for code in range(count)])
    if not np.all(np.isfinite(levels)):
        raise CharacterizationError(f"{positive} - {negative} holds a NaN or infinite value")
    return levels


# ---------------------------------------------------------------------------
# Trip points: error slicer against THR, data slicer trim
# ---------------------------------------------------------------------------
# Each slicer sees a DC differential around the summer output common mode,
# through the summer's load resistance. The control loop halves every
# slicer's interval once a run and reads the decision of the first CK edge,
# so each step costs one operating point and about 90 ps of transient.

def trip_instances():
    return ([("thr", code) for code in THR_CODES] + [("sum", code) for code in SUM_CODES]
            + [("trim", code) for code in TRIM_CODES])


def clock_lines(first):
    high = PERIOD / 2 - CLOCK_EDGE
    return [f"Vckp   ckp_src 0 PULSE(0 {{vdd}} {first:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {high:.4e} {PERIOD:.6e})",
            f"Vckn   ckn_src 0 PULSE({{vdd}} 0 {first:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {high:.4e} {PERIOD:.6e})"]


def trip_deck(env, summer_cm, gain_cm):
    deck = deck_head("rx14 model slicer trip points against THR and trim", env)
    start = 5e-12
    deck += [f"Vscm   scm  0  dc {summer_cm:.6f}", f"Vgcm   gcm  0  dc {gain_cm:.6f}"] + clock_lines(start)
    items = trip_instances()
    group = 8
    for buffer in range((len(items) + group - 1) // group):
        deck += [f"Rckp{buffer} ckp_src ckp{buffer} 50",
                 f"Rckn{buffer} ckn_src ckn{buffer} 50",
                 f"Xclk{buffer} ckp{buffer} ckn{buffer} ck{buffer} ckb{buffer} vdd 0  clk_buf",
                 f"Cck{buffer}  ck{buffer}  0  {{3f*wire_scale}}",
                 f"Cckb{buffer} ckb{buffer} 0  {{3f*wire_scale}}"]
    deck.append(dac_line(env, "Xthz", 0, "thz", "thz"))
    for index, (kind, code) in enumerate(items):
        buffer = index // group
        if kind in ("thr", "sum"):
            deck.append(dac_line(env, f"Xdac{index}", code, f"thp{index}", f"thn{index}"))
            thresholds = (f"thp{index}", f"thn{index}")
            trim = 0
        else:
            thresholds = ("thz", "thz")
            trim = code
        deck.append(f"Vd{index} d{index} 0 dc 0")
        if kind == "sum":
            # The summer at tap 0 drives both slicers from the gain stage's
            # output resistance, so their inputs see its own output
            # impedance and limiting, and the search runs on its input.
            deck += drive(f"i{index}", f"gip{index}", f"gin{index}", "gcm", f"d{index}", "{200*res_scale}")
            deck += [f"Cgip{index} gip{index} 0 {{1f*wire_scale}}",
                     f"Cgin{index} gin{index} 0 {{1f*wire_scale}}",
                     f"Xsum{index} gip{index} gin{index} hi lo inp{index} inn{index} "
                     f"{code_nets(0, 6)} vbn vdd 0  dfe_sum"]
        else:
            deck += drive(f"i{index}", f"inp{index}", f"inn{index}", "scm", f"d{index}", "{414*res_scale}")
        deck += [f"Cinp{index} inp{index} 0 {{1f*wire_scale}}",
                 f"Cinn{index} inn{index} 0 {{1f*wire_scale}}",
                 slicer_line(env, f"Xsa{index}", f"inp{index}", f"inn{index}", *thresholds, f"ck{buffer}",
                             f"qp{index}", f"qn{index}", trim),
                 f"Cqp{index} qp{index} 0 {{2f*wire_scale}}",
                 f"Cqn{index} qn{index} 0 {{2f*wire_scale}}"]
        if kind in ("thr", "sum"):
            # The even data slicer shares the summer output with the error
            # slicer and fires on the same edge, so its kickback is part of
            # the error slicer's trip point in the lane.
            deck += [slicer_line(env, f"Xsd{index}", f"inp{index}", f"inn{index}", "thz", "thz",
                                 f"ck{buffer}", f"dp{index}", f"dn{index}", 0),
                     f"Cdp{index} dp{index} 0 {{2f*wire_scale}}",
                     f"Cdn{index} dn{index} 0 {{2f*wire_scale}}"]

    # first CKP rise, decision read 70 ps after its crossing
    evaluate = start + CLOCK_EDGE / 2 + 70e-12
    body = []
    for index in range(len(items)):
        body += [f"let m{index} = ($lo{index} + $hi{index})/2",
                 f"set mid{index} = \"$&m{index}\"",
                 f"alter vd{index} dc = $&m{index}"]
    body.append(f"tran 0.5p {evaluate + 3e-12:.4e} 0 2p")
    for index, (kind, _) in enumerate(items):
        body += [f"let dq{index} = v(qp{index})-v(qn{index})",
                 f"meas tran q{index} find dq{index} at={evaluate:.4e}"]
        if kind == "sum":
            body += [f"let so{index} = v(inp{index})-v(inn{index})",
                     f"meas tran s{index} find so{index} at={start:.4e}",
                     f"if q{index} > 0", f"  set hi{index} = \"$mid{index}\"",
                     f"  set hs{index} = \"$&s{index}\"", f"  set hit{index} = 1",
                     "else", f"  set lo{index} = \"$mid{index}\"", f"  set ls{index} = \"$&s{index}\"", "end"]
        else:
            body += [f"if q{index} > 0", f"  set hi{index} = \"$mid{index}\"",
                     "else", f"  set lo{index} = \"$mid{index}\"", "end"]
    lines = []
    for index, (kind, _) in enumerate(items):
        low, high = {"thr": THR_RANGE, "sum": SUM_RANGE, "trim": TRIM_RANGE}[kind]
        lines += [f"set lo{index} = {low}", f"set hi{index} = {high}"]
        if kind == "sum":
            lines += [f"set ls{index} = 0", f"set hs{index} = 0", f"set hit{index} = 0"]
    lines += [f"repeat {SEARCH_STEPS}"] + ["  " + line for line in body] + ["end"]
    for index, (kind, _) in enumerate(items):
        if kind == "sum":
            # the summer output midway between the last two probes, and
            # whether any probe within reach tripped the error slicer
            lines += [f"let trip{index} = ($ls{index} + $hs{index})/2", f"echo trip{index} = $&trip{index}",
                      f"echo hit{index} = $hit{index}"]
        else:
            lines += [f"let trip{index} = ($lo{index} + $hi{index})/2", f"echo trip{index} = $&trip{index}"]
    deck += ["", ".options klu rshunt=1e10 trtol=1"]
    deck += control(lines)
    return deck, items


# ---------------------------------------------------------------------------
# Clock path: buffer delay, aperture, decision delay
# ---------------------------------------------------------------------------
# The clock buffer carries the lane's loads on CK0 and CK180. Both CK0
# slicers see a small input that toggles once a period at a time that
# slides by VERNIER_STEP a period against the clock, one over each half of
# the range. The CK180 slicer takes a large input and drives its latch and a
# summer's tap pair for the decision delay.

VERNIER_FROM = 6e-12          # vernier range after the CKP crossing


def vernier_edges(first_ckp):
    """First toggle of each CK0 vernier input, one period after the first edge."""
    span = VERNIER_COUNT * VERNIER_STEP
    return [first_ckp + PERIOD + VERNIER_FROM + slot * span for slot in (0, 1)]


def clock_deck(env, summer_cm, gain_cm):
    deck = deck_head("rx14 model clock path, aperture and decision delay", env)
    start = 40e-12
    first_ckp = start + CLOCK_EDGE / 2
    deck += [f"Vscm   scm  0  dc {summer_cm:.6f}", f"Vgcm   gcm  0  dc {gain_cm:.6f}"]
    deck += clock_lines(start)
    deck += ["Rckp   ckp_src ckp 50",
             "Rckn   ckn_src ckn 50",
             "Cckp   ckp 0 {3f*wire_scale}",
             "Cckn   ckn 0 {3f*wire_scale}",
             "Xclk   ckp ckn ck0 ck180 vdd 0  clk_buf",
             "Cck0   ck0 0 {6f*wire_scale}",
             "Cck180 ck180 0 {6f*wire_scale}",
             dac_line(env, "Xthz", 0, "thz", "thz")]
    toggle = PERIOD + VERNIER_STEP
    for slicer, edge in zip(("e", "x"), vernier_edges(first_ckp)):
        deck.append(f"Vv{slicer} v{slicer} 0 PULSE({-APERTURE_IN} {APERTURE_IN} {edge - 1e-12:.5e} "
                    f"2p 2p {toggle - 2e-12:.5e} {2 * toggle:.5e})")
    decision_edge = first_ckp + UI + PERIOD - 45e-12
    deck.append(f"Vvo vo 0 PULSE({-DECISION_IN} {DECISION_IN} {decision_edge:.5e} "
                f"5p 5p {PERIOD - 5e-12:.5e} {2 * PERIOD:.5e})")
    for slicer, clock in (("e", "ck0"), ("x", "ck0"), ("o", "ck180")):
        deck += drive(slicer, f"{slicer}p", f"{slicer}n", "scm", f"v{slicer}", "{414*res_scale}")
        deck += [f"Ci{slicer}p {slicer}p 0 {{1f*wire_scale}}",
                 f"Ci{slicer}n {slicer}n 0 {{1f*wire_scale}}",
                 slicer_line(env, f"Xsa{slicer}", f"{slicer}p", f"{slicer}n", "thz", "thz", clock,
                             f"q{slicer}p", f"q{slicer}n", 0),
                 f"Cqp{slicer} q{slicer}p 0 {{1f*wire_scale}}",
                 f"Cqn{slicer} q{slicer}n 0 {{1f*wire_scale}}"]
    deck += ["Xsr    qop qon do dob vdd 0  sr_latch",
             "Cdo    do  0 {2f*wire_scale}",
             "Cdob   dob 0 {1f*wire_scale}",
             "* the odd decision drives the even summer's tap pair, tap code 32",
             "Xts    gcm gcm do dob tsp tsn lo lo lo lo lo hi vbn vdd 0  dfe_sum",
             "* deserializer and divider loads on the clocks",
             "Xsync  lo ck0 rsts vdd 0  rst_sync",
             "Xdiv   ck0 lo c2 c2b vdd 0  div2",
             "Xfe1   qep ck0 fe1 vdd 0  dff",
             "Xfx1   qxp ck0 fx1 vdd 0  dff",
             "Xfe2   fe1 ck180 fe2 vdd 0  dff",
             "Xfx2   fx1 ck180 fx2 vdd 0  dff",
             "Xfo2   do ck180 fo2 vdd 0  dff"]
    names = ["ine", "inx", "ino", "dqe", "dqx", "tap", "ckp", "ck0", "ck180"]
    lets = ["let ine = v(ep)-v(en)", "let inx = v(xp)-v(xn)", "let ino = v(op)-v(on)",
            "let dqe = v(qep)-v(qen)", "let dqx = v(qxp)-v(qxn)", "let tap = v(do)-v(dob)",
            "let ckp = v(ckp)", "let ck0 = v(ck0)", "let ck180 = v(ck180)"]
    stop = first_ckp + (VERNIER_COUNT + 1.6) * PERIOD
    deck += ["", ".options klu rshunt=1e10 trtol=1"]
    deck += control([f"tran 0.5p {stop:.4e} 0 2p"] + lets + [f"wrdata clock.txt {' '.join(names)}"])
    return deck


# ---------------------------------------------------------------------------
# Channel step at the pads
# ---------------------------------------------------------------------------
# The transmitter's source resistors, the channel and the front end at the
# pulse bench's CTLE code, shared by the pulse and swing runs
CHAIN = ["Rtxp txp_src txp 50",
         "Rtxn txn_src txn 50",
         "Xch  txp txn rxp rxn channel",
         "Cwrxp rxp 0 {1f*wire_scale}",
         "Cwrxn rxn 0 {1f*wire_scale}",
         "Xterm rxp rxn vcm vdd 0  rx_term",
         "Cwvcm vcm 0 {1f*wire_scale}",
         f"Xctle rxp rxn ctp ctn {code_nets(PULSE_CODE, 3)} vbn vdd 0  ctle",
         "Cwctp ctp 0 {1f*wire_scale}",
         "Cwctn ctn 0 {1f*wire_scale}",
         "Xgain ctp ctn gp gn injp injn lo vbn vdd 0  gain_afb",
         "Xdcoc gp gn injp injn hi vbn vdd 0  dcoc",
         "Cwgp  gp 0 {1f*wire_scale}",
         "Cwgn  gn 0 {1f*wire_scale}",
         "Cwinp injp 0 {1f*wire_scale}",
         "Cwinn injn 0 {1f*wire_scale}"]


PULSE_EDGE_AT = 100e-12


def pulse_deck(env):
    deck = deck_head("rx14 model channel step into the termination and CTLE", env)
    deck.insert(3, f".include {ROOT / 'benches' / 'channel' / 'trace.sp'}")
    ramp = TX_EDGE * tx.RAMP_PER_2080
    start = PULSE_EDGE_AT - ramp / 2
    end = PULSE_EDGE_AT + ramp / 2
    low = TX_CM - TX_SWING / 4
    high = TX_CM + TX_SWING / 4
    stop = PULSE_EDGE_AT + PULSE_SPAN + UI + 20e-12
    deck += [f"Vtxp txp_src 0 PWL(0 {low} {start:.5e} {low} {end:.5e} {high})",
             f"Vtxn txn_src 0 PWL(0 {high} {start:.5e} {high} {end:.5e} {low})",
            ] + CHAIN + [
             "", ".options klu rshunt=1e10 trtol=1"]
    deck += control([f"tran 0.5p {stop:.4e} 0 2p", "let pads = v(rxp)-v(rxn)", "wrdata pulse_step.txt pads"])
    return deck


# ---------------------------------------------------------------------------
# Slicer kickback
# ---------------------------------------------------------------------------
# Two copies of the DFE level with a constant large input, one with the
# threshold at code 0 and one at code 255, so the error slicer decides with
# and against the data slicer on the even summer. The odd summer carries the
# odd data slicer and the unclocked dummy, as in the lane.

KICK_INPUT = 0.1               # V differential at the summers' inputs


def kick_deck(env, gain_cm):
    deck = deck_head("rx14 model slicer kickback on the summer outputs", env)
    deck.insert(3, f".include {ROOT / 'spice' / 'rx_dfe.sp'}")
    start = 40e-12
    deck += [f"Vgcm   gcm  0  dc {gain_cm:.6f}", f"Vin    din  0  dc {KICK_INPUT}"]
    deck += drive("k", "inp", "inn", "gcm", "din", "{200*res_scale}")
    deck += ["Cinp   inp 0 {1f*wire_scale}", "Cinn   inn 0 {1f*wire_scale}"]
    deck += clock_lines(start)
    low, trims = " ".join(["lo"] * 6), " ".join(["lo"] * 7)
    for copy, thr in (("a", " ".join(["lo"] * 8)), ("b", " ".join(["hi"] * 8))):
        deck += [f"Rckp{copy} ckp_src ckp{copy} 50",
                 f"Rckn{copy} ckn_src ckn{copy} 50",
                 f"Cckp{copy} ckp{copy} 0 {{3f*wire_scale}}",
                 f"Cckn{copy} ckn{copy} 0 {{3f*wire_scale}}",
                 f"Xclk{copy} ckp{copy} ckn{copy} ck0{copy} ck180{copy} vdd 0  clk_buf",
                 f"Xd{copy} inp inn ck0{copy} ck180{copy} {low} {thr} {trims} {trims} {trims} "
                 f"de{copy} do{copy} er{copy} vbn vdd 0  rx_dfe"]
    stop = start + 6 * PERIOD
    names = ["sea", "soa", "seb", "sob", "ck0a", "ck180a", "ck0b", "ck180b"]
    lets = ["let sea = v(xda.sep)-v(xda.sen)", "let soa = v(xda.sop)-v(xda.son)",
            "let seb = v(xdb.sep)-v(xdb.sen)", "let sob = v(xdb.sop)-v(xdb.son)",
            "let ck0a = v(ck0a)", "let ck180a = v(ck180a)", "let ck0b = v(ck0b)", "let ck180b = v(ck180b)"]
    deck += ["", ".options klu rshunt=1e10 trtol=1"]
    deck += control([f"tran 0.5p {stop:.4e} 0 2p"] + lets + [f"wrdata kick.txt {' '.join(names)}"])
    return deck


def kick_tables(data, vdd, aperture):
    """Kickback on each summer over its last full clock period, from UI/8 before the sampling instant."""
    time = data["time"]
    steps = np.arange(KICKS_TABLE) * UI / 16 - KICK_LEAD * UI

    def shape(summer, clock):
        edges = crossings(time, data[clock], vdd / 2)
        edges = edges[edges + aperture + steps[-1] < time[-1]]
        if edges.size < 3:
            raise CharacterizationError(f"kickback run: too few {clock} edges")
        instant = edges[-1] + aperture
        base = float(np.interp(instant + steps[0], time, data[summer]))
        return np.interp(instant + steps, time, data[summer]) - base

    even_with = shape("sea", "ck0a")       # error slicer at code 0 decides 1, with the data slicer
    even_against = shape("seb", "ck0b")    # at code 255 it decides 0, against it
    odd = (shape("soa", "ck180a") + shape("sob", "ck180b")) / 2
    return (even_with + even_against) / 2, (even_with - even_against) / 2, odd


# ---------------------------------------------------------------------------
# Swing between the limits
# ---------------------------------------------------------------------------
# The transmitter holds -1 long enough to drive the chain into its limit,
# then sends the first 40 bits of PRBS7, whose runs of 1 to 7 bits weigh
# the edges as the lane's data does. The summer's zero crossings on these
# edges are compared with the model's on the same pads.

SWING_HOLD = 8                  # bits of -1 before the pattern
SWING_BITS = tuple([0] * SWING_HOLD + [int(bit) for bit in prbs.prbs7(40)])


def swing_deck(env):
    deck = deck_head("rx14 model chain swing between its limits", env)
    deck.insert(3, f".include {ROOT / 'benches' / 'channel' / 'trace.sp'}")
    deck[4:4] = summers_subckt(env)
    bits = list(SWING_BITS)
    points = tx.pwl_points(bits, UI, PULSE_EDGE_AT, TX_SWING, TX_EDGE, TX_CM)
    stop = PULSE_EDGE_AT + len(bits) * UI + 2.6e-9
    deck += ["Vtxp txp_src 0 PWL(" + " ".join(f"{p[0]:.5e} {p[1]:.5f}" for p in points) + ")",
             "Vtxn txn_src 0 PWL(" + " ".join(f"{p[0]:.5e} {p[2]:.5f}" for p in points) + ")",
            ] + CHAIN + [
             "* both summers at tap 0 with their slicers, as in the lane",
             "Xsums gp gn 0 vdd 0 vdd sep sen sop son vbn vdd 0  summers",
             "",
             "* trtol=1 shortens the step on the edges, as in the lane; at ff_cold the default stops",
             ".options klu rshunt=1e10 trtol=1"]
    deck += control([f"tran 0.5p {stop:.4e} 0 2p", "let pads = v(rxp)-v(rxn)",
                     "let sume = v(sep)-v(sen)", "wrdata swing.txt pads sume"])
    return deck


# ---------------------------------------------------------------------------
# Repeated operating points
# ---------------------------------------------------------------------------
# Each step of the trip search starts its transient from an operating point
# that differs from the last only at the altered inputs. From a zero start
# Newton fails and gmin stepping took about 130 iterations, 40 % of a step at
# tt. The operating point is therefore solved once in a deck of its own, and
# every circuit node of the search deck is nodeset to it, so that each step
# converges in about five iterations. Device-internal nodes take no nodeset.

NODES_BEGIN = "operating point nodes begin"
NODES_END   = "operating point nodes end"


def operating_deck(deck):
    """The deck with its control block replaced by one operating point that prints every node."""
    if ".control" not in deck:
        raise CharacterizationError("deck has no control block")
    return deck[:deck.index(".control")] + control(["op", f"echo {NODES_BEGIN}", "print all",
                                                    f"echo {NODES_END}"])


def node_voltages(text):
    """Circuit node voltages printed by an operating deck, branch currents and internal nodes left out."""
    lines = [line.strip() for line in text.splitlines()]
    if NODES_BEGIN not in lines or NODES_END not in lines:
        raise CharacterizationError("operating point run printed no complete node list")
    voltages = {}
    for line in lines[lines.index(NODES_BEGIN) + 1:lines.index(NODES_END)]:
        name, sign, value = line.partition(" = ")
        try:
            number = float(value)
        except ValueError:
            number = float("nan")
        if not sign or not name or " " in name or not np.isfinite(number):
            raise CharacterizationError(f"garbled node voltage: {line!r}")
        if "#" not in name:
            voltages[name] = number
    if "vdd" not in voltages:
        raise CharacterizationError("operating point run printed no supply node")
    return voltages


def with_nodesets(deck, voltages, width=8):
    """The deck with every node given nodeset ahead of its control block."""
    if ".control" not in deck:
        raise CharacterizationError("deck has no control block")
    items = [f"v({name})={value:.9e}" for name, value in voltages.items()]
    lines = [(".nodeset " if start == 0 else "+ ") + " ".join(items[start:start + width])
             for start in range(0, len(items), width)]
    index = deck.index(".control")
    return deck[:index] + lines + deck[index:]


def run_settled(folder, name, deck):
    """Run a deck of repeated analyses with its nodes nodeset to a first operating point.

    Returns the search deck's log and the CPU seconds of both runs.
    """
    text, first = run_deck(folder, f"{name}_op", operating_deck(deck))
    text, seconds = run_deck(folder, name, with_nodesets(deck, node_voltages(text)))
    return text, first + seconds


# ---------------------------------------------------------------------------
# Running ngspice
# ---------------------------------------------------------------------------

def check_log(text, name):
    bad = [line for line in text.splitlines()
           if any(word in line.lower() for word in FAILURE_WORDS) and "warning" not in line.lower()]
    if bad:
        raise CharacterizationError(f"{name}: ngspice reports {bad[:3]}")


def run_deck(folder, name, deck):
    """Run one deck in its own folder; returns (log text, CPU seconds).

    A transient limited to 2 ps that stops on a collapsed time step (the
    clock and kickback runs at ff_cold) is run again at 1 ps. One that still
    stops, or had no coarser step (the swing run at ss_cold with doubled
    wire loads, 9 fs into its transient), is run once more with a 10 pA
    absolute tolerance, the lane bench's last setting. The log of each
    stopped run is kept beside the one that completed.
    """
    tries = [deck]
    slower = [line.replace(" 0 2p", " 0 1p") if line.lstrip().startswith("tran ") else line
              for line in deck]
    if slower != deck:
        tries.append(slower)
    tries.append(tolerant(tries[-1]))
    spent = 0.0
    for attempt, lines in enumerate(tries):
        try:
            text, seconds = run_once(folder, name, lines)
            return text, seconds + spent
        except TransientStopped as stopped:
            spent += stopped.seconds
            log = folder / name / f"{name}.log"
            log.rename(log.with_name(f"{name}_stopped{attempt}.log"))
            last = stopped
    raise CharacterizationError(f"{last} at every setting down to a 10 pA absolute tolerance")


def tolerant(deck):
    """The deck with a 10 pA absolute tolerance ahead of its control block."""
    if ".control" not in deck:
        raise CharacterizationError("deck has no control block")
    index = deck.index(".control")
    return deck[:index] + [".options abstol=1e-11"] + deck[index:]


class TransientStopped(CharacterizationError):
    def __init__(self, message, seconds):
        super().__init__(message)
        self.seconds = seconds


def run_once(folder, name, deck):
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
        f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    (work / f"{name}.sp").write_text("\n".join(deck) + "\n")
    for old in work.glob("*.txt"):
        old.unlink()
    log = work / f"{name}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=work,
                                   stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    process.returncode = code
    text = log.read_text(errors="replace")
    seconds = usage.ru_utime + usage.ru_stime
    if "timestep too small" in text.lower():
        raise TransientStopped(f"{name}: the transient stopped on a collapsed time step", seconds)
    if code != 0:
        raise CharacterizationError(f"{name}: ngspice exit {code}\n{text[-2000:]}")
    check_log(text, name)
    return text, seconds


def run_all(folder, decks, workers=2):
    """Run decks two at a time; returns the logs and the CPU seconds of each.

    A deck given as a function is called with the folder and returns its
    log and CPU seconds itself.
    """
    logs, cpu = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {(pool.submit(deck, folder) if callable(deck) else pool.submit(run_deck, folder, name, deck)): name
                for name, deck in decks}
        for job in concurrent.futures.as_completed(jobs):
            text, seconds = job.result()
            logs[jobs[job]] = text
            cpu[jobs[job]] = seconds
    return logs, cpu


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def echoed(text, names):
    """Values printed as 'name = number' by the deck."""
    values = {}
    for line in text.splitlines():
        key, sign, value = line.partition("=")
        key = key.strip()
        if sign and key in names:
            try:
                values[key] = float(value.split()[0])
            except (ValueError, IndexError):
                raise CharacterizationError(f"garbled value for {key}: {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise CharacterizationError(f"deck printed no value for {missing[:4]}")
    return values


def read_table(path, names):
    try:
        return wave.read_wrdata(path, names)
    except (ValueError, KeyError) as error:
        raise CharacterizationError(f"{path}: {error}") from None


def read_complex(path, names):
    columns = [f"{name}_{part}" for name in names for part in ("re", "im")]
    data = read_table(path, columns)
    result = {"freq": data["time"]}
    for name in names:
        result[name] = data[f"{name}_re"] + 1j * data[f"{name}_im"]
    return result


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def loop_corner_hz(freq, response):
    """First rising crossing of the level 3 dB under the 100 MHz gain."""
    level_db = 20 * np.log10(np.abs(response))
    mid = np.interp(np.log10(1e8), np.log10(freq), level_db)
    below = level_db - (mid - 3.0)
    for index in range(1, len(freq)):
        if below[index - 1] < 0 <= below[index] and freq[index] < 1e8:
            share = -below[index - 1] / (below[index] - below[index - 1])
            return float(10 ** (np.log10(freq[index - 1]) + share * np.log10(freq[index] / freq[index - 1])))
    raise CharacterizationError("offset loop corner not found under 100 MHz")


def compression_table(linear, actual):
    """A static curve as a table strictly increasing in its input."""
    linear = np.asarray(linear, dtype=float)
    actual = np.asarray(actual, dtype=float)
    if linear.size < 5 or linear.shape != actual.shape:
        raise CharacterizationError("compression sweep too short")
    if not (np.all(np.isfinite(linear)) and np.all(np.isfinite(actual))):
        raise CharacterizationError("compression sweep holds a NaN or infinite value")
    order = np.argsort(linear, kind="stable")
    linear = linear[order]
    actual = actual[order]
    # saturated ends can repeat an input to the printed precision
    keep = np.concatenate([[True], np.diff(linear) > 1e-9 * max(1.0, np.ptp(linear))])
    linear = linear[keep]
    actual = actual[keep]
    if linear.size < 5:
        raise CharacterizationError("compression sweep input does not move")
    return linear, actual


def slope_at_zero(x, y, points=7):
    """Slope at zero input of a cubic through the sweep points nearest to zero.

    The cubic term takes up the curvature of a stage that already compresses
    within a few sweep steps, which a straight line would read as lower gain.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    nearest = np.argsort(np.abs(x), kind="stable")[:points]
    if nearest.size < points or np.unique(x[nearest]).size < points:
        raise CharacterizationError("too few sweep points near zero for a slope")
    return float(np.polyfit(x[nearest], y[nearest], 3)[2])


def crossings(time, signal, level, rising=True):
    """Interpolated times where the signal crosses a level in one direction."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(signal, dtype=float) - level
    if rising:
        index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        index = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    share = above[index] / (above[index] - above[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def flip_offset(offsets, early):
    """Offset at which the decision stops following the new input value.

    offsets are step times relative to the clock crossing, early is True
    where the decision took the new value. The boundary is placed halfway
    between the last early and first late step, after the fewest wrong
    labels on either side.
    """
    offsets = np.asarray(offsets, dtype=float)
    early = np.asarray(early, dtype=bool)
    if offsets.shape != early.shape or offsets.size < 4:
        raise CharacterizationError("too few aperture samples")
    order = np.argsort(offsets, kind="stable")
    offsets = offsets[order]
    early = early[order]
    if early.all() or not early.any():
        raise CharacterizationError("the aperture lies outside the vernier range")
    # wrong labels if the boundary sits after sample k
    wrong = [np.count_nonzero(~early[:k]) + np.count_nonzero(early[k:]) for k in range(1, offsets.size)]
    best = int(np.argmin(wrong)) + 1
    return float((offsets[best - 1] + offsets[best]) / 2), int(wrong[best - 1])


def pulse_from_step(time, step, edge_at, dt, span, ui=UI):
    """Half of s(t) - s(t - UI) on a uniform grid from the step's edge centre."""
    time = np.asarray(time, dtype=float)
    step = np.asarray(step, dtype=float)
    grid = np.arange(0.0, span + dt / 2, dt)
    if time[0] > edge_at - ui or time[-1] < edge_at + span:
        raise CharacterizationError("step run does not cover the pulse span")
    now = np.interp(grid + edge_at, time, step)
    before = np.interp(grid + edge_at - ui, time, step)
    return grid, (now - before) / 2


def zero_crossings(time, values, after):
    """Times where values cross zero after a time, either way, interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    sign = values >= 0
    index = np.nonzero((time[:-1] >= after) & (sign[:-1] != sign[1:]))[0]
    return time[index] + (time[index + 1] - time[index]) * (-values[index]) / (
        values[index + 1] - values[index])


def crossing_shift(reference, other, limit):
    """Mean of reference crossings less the nearest other crossing within a limit."""
    shifts = []
    for time in reference:
        if other.size:
            nearest = other[np.argmin(np.abs(other - time))]
            if abs(nearest - time) < limit:
                shifts.append(time - nearest)
    return float(np.mean(shifts)) if shifts else 0.0


def swing_fit(params, params_path, swing, boost):
    """Data-path latency and summer output pole fitted to the swing run.

    The gain stage's delay and the summer's pole are fitted so that the
    model's summer output follows the transistor summer on the same pads,
    in least squares over the pattern. Returns the latency added to the
    gain stage's delay, the pole (rad/s), the rms error (V) and the mean
    crossing difference (s) before and after.
    """
    sys.path.insert(0, str(ROOT / "model"))
    import rx14model

    low = float(swing["pads"].min())
    arrival = swing["time"][np.nonzero(swing["pads"] < 0.5 * low)[0][0]]
    after = arrival + (SWING_HOLD // 2) * UI
    # A chain that closes its eye (a faulty block) may skip edges, so the
    # crossings only seed the fit and report it, and the fit runs over the
    # whole pattern.
    transistor = zero_crossings(swing["time"], swing["sume"], after)
    end = arrival + len(SWING_BITS) * UI + 4 * UI
    window = (swing["time"] >= after) & (swing["time"] <= end)
    if np.count_nonzero(window) < 10:
        raise CharacterizationError("swing run: the pattern lies outside the run")
    target = swing["sume"][window]

    gain = params["gain"].split()
    w_sum, tau_s = (float(value) for value in params["sum"].split())
    trial = params_path.with_name("swing_trial.txt")
    fixed = {key: value for key, value in params.items()}

    # the swing run's slicers sit in precharge, so no kickback is replayed
    for key in ("kick_even_v", "kick_error_v", "kick_odd_v"):
        fixed[key] = " ".join(["0"] * KICKS_TABLE)

    # The library reads the parameter file at every run, so one Model serves
    # every trial. A new Model took 0.9 s to read its tables one value at a
    # time, which made up 40 s of the characterization at tt.
    model = None

    def run(latency, pole):
        nonlocal model
        values = list(gain)
        values[6] = f"{float(gain[6]) + latency:.6e}"
        fixed["gain"] = " ".join(values)
        fixed["sum"] = f"{pole:.6e} {tau_s:.6e}"
        trial.write_text("".join(f"{key} = {value}\n" for key, value in fixed.items()))
        if model is None:
            model = rx14model.Model(trial)
        grid = np.arange(0.0, swing["time"][-1], model.dt)
        pads = np.interp(grid, swing["time"], swing["pads"])
        return model.run(pads, rx14model.Codes(boost=boost), 0.0)

    def residual(x):
        result = run(x[0] * 1e-12, np.exp(x[1]))
        return np.interp(swing["time"][window], result.time, result.sum_even) - target

    # The latency may not make the delay of any CTLE code negative, which the
    # library refuses; a faulty CTLE with a short delay meets that bound.
    shortest = min(float(params[f"ctle_k{code}"].split()[4]) for code in range(8))
    low_ps = max(-20.0, -(shortest + float(gain[6]) + tau_s) * 1e12 + 0.01)

    start = run(0.0, w_sum)
    before = crossing_shift(transistor, zero_crossings(start.time, start.sum_even, after), UI / 2)
    seed_ps = min(max(before * 1e12, low_ps + 0.01), 59.99)
    fitted = least_squares(residual, [seed_ps, np.log(w_sum)],
                           bounds=([low_ps, np.log(2 * np.pi * 5e9)], [60.0, np.log(2 * np.pi * 500e9)]),
                           x_scale=[1.0, 0.1], diff_step=[1e-3, 1e-3])
    latency, pole = fitted.x[0] * 1e-12, float(np.exp(fitted.x[1]))
    final = run(latency, pole)
    after_fit = crossing_shift(transistor, zero_crossings(final.time, final.sum_even, after), UI / 2)
    rms = float(np.sqrt(np.mean(residual(fitted.x) ** 2)))
    trial.unlink()
    return latency, pole, rms, before, after_fit


def interpolate_codes(codes, values, count, first=0):
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(codes)
    return np.interp(np.arange(first, first + count), codes[order], values[order])


def thr_table(dac, thr):
    """Trip point at every threshold code from the DAC output at every code.

    thr holds (code, trip point) pairs at a few codes. The trip point is
    interpolated over the DAC output, so the DAC's own steps carry into the
    table, and over the code where an output lies outside the probed ones.
    """
    dac = np.asarray(dac, dtype=float)
    if dac.size != THR_COUNT:
        raise CharacterizationError(f"threshold DAC table holds {dac.size} codes, not {THR_COUNT}")
    codes = np.array([code for code, _ in thr], dtype=int)
    trips = np.array([value for _, value in thr], dtype=float)
    if codes.size < 2 or np.any((codes < 0) | (codes >= THR_COUNT)) or np.unique(codes).size != codes.size:
        raise CharacterizationError(f"threshold probes {sorted(codes.tolist())} are not distinct codes 0 to {THR_COUNT - 1}")
    order = np.argsort(dac[codes])
    if np.any(np.diff(dac[codes][order]) <= 0):
        raise CharacterizationError("threshold DAC output repeats across the measured codes")
    table = np.interp(dac, dac[codes][order], trips[order])
    outside = (dac < dac[codes].min()) | (dac > dac[codes].max())
    if np.any(outside):
        table[outside] = interpolate_codes(codes, trips, THR_COUNT)[outside]
    return table


def summer_correction(table, dac, summed, anchors=()):
    """The trip table moved onto the trip points probed through a summer.

    summed holds (code, trip point) pairs taken with a summer driving both
    slicers. Their differences from the table, and no difference at the
    anchor codes, are interpolated over the DAC output and held beyond the
    outermost code, and added to the table. Returns the corrected table and
    the differences in the order of summed.
    """
    if not summed:
        raise CharacterizationError("no threshold code probed through a summer tripped within its reach")
    dac = np.asarray(dac, dtype=float)
    codes = np.array([code for code, _ in summed], dtype=int)
    trips = np.array([value for _, value in summed], dtype=float)
    if np.any((codes < 0) | (codes >= THR_COUNT)) or np.unique(codes).size != codes.size:
        raise CharacterizationError(f"summer probes {sorted(codes.tolist())} are not distinct codes")
    differences = trips - table[codes]
    anchors = np.array([code for code in anchors if code not in codes], dtype=int)
    points = np.concatenate([codes, anchors])
    shifts = np.concatenate([differences, np.zeros(anchors.size)])
    order = np.argsort(dac[points])
    correction = np.interp(dac, dac[points][order], shifts[order])
    return table + correction, differences


def trim_table(trim):
    """Trim shift at every code from -64 to +63, and the trip point at code 0.

    trim holds (code, trip point) pairs. The trim adds to the input, so its
    shift is the trip point's move from code 0 with the sign reversed.
    """
    codes = np.array([code for code, _ in trim])
    trips = np.array([value for _, value in trim])
    if 0 not in codes or codes.min() > -TRIM_COUNT // 2 or codes.max() < TRIM_COUNT // 2 - 1:
        raise CharacterizationError(f"trim probes {sorted(codes.tolist())} miss code 0 or an end")
    zero = trips[list(codes).index(0)]
    table = interpolate_codes(codes, -(trips - zero), TRIM_COUNT, first=-TRIM_COUNT // 2)
    return table, zero


# ---------------------------------------------------------------------------
# Characterization
# ---------------------------------------------------------------------------

def measure_front(folder):
    names = [f"hc{code}" for code in range(8)] + ["hg", "h12", "h23", "hs"]
    ac = read_complex(folder / "front" / "front_ac.txt", names)
    dc = read_table(folder / "front" / "front_dc.txt", ["x"] + [f"y{code}" for code in range(8)])
    return ac, dc


def measure_trip(text, items):
    """Trip points of the threshold codes, of the trim codes, and of the
    threshold codes probed through a summer that its input reached."""
    names = [f"trip{index}" for index in range(len(items))]
    names += [f"hit{index}" for index, (kind, _) in enumerate(items) if kind == "sum"]
    values = echoed(text, names)
    thr, trim, summed = [], [], []
    for index, (kind, code) in enumerate(items):
        value = values[f"trip{index}"]
        if kind == "sum":
            if values[f"hit{index}"] not in (0, 1):
                raise CharacterizationError(f"sum code {code}: hit flag {values[f'hit{index}']} is not 0 or 1")
            if values[f"hit{index}"] == 1:
                summed.append((code, value))
            continue
        low, high = THR_RANGE if kind == "thr" else TRIM_RANGE
        margin = (high - low) / 2**SEARCH_STEPS * 2
        if value < low + margin or value > high - margin:
            raise CharacterizationError(f"{kind} code {code}: trip point {value:.4f} V at the search limit")
        (thr if kind == "thr" else trim).append((code, value))
    return thr, trim, summed


def measure_clock(folder, vdd):
    names = ["ine", "inx", "ino", "dqe", "dqx", "tap", "ckp", "ck0", "ck180"]
    data = read_table(folder / "clock" / "clock.txt", names)
    time = data["time"]
    half = vdd / 2
    ckp = crossings(time, data["ckp"], half)
    ck0 = crossings(time, data["ck0"], half)
    ck180 = crossings(time, data["ck180"], half)
    if ckp.size < 3 or ck0.size < 3 or ck180.size < 3:
        raise CharacterizationError("clock edges missing in the clock bench")

    # buffer delay from the second edge on
    delays = []
    for edge in ckp[1:]:
        later = ck0[ck0 > edge]
        if later.size:
            delays.append(later[0] - edge)

    # vernier samples
    offsets, early = [], []
    for slicer in ("e", "x"):
        signal = data[f"in{slicer}"]
        steps = np.sort(np.concatenate([crossings(time, signal, 0.0, True),
                                        crossings(time, signal, 0.0, False)]))
        for edge in ck0[1:]:
            near = steps[np.abs(steps - edge) < UI]
            read = edge + 0.42 * PERIOD
            if near.size != 1 or read > time[-1]:
                continue
            new_value = np.sign(np.interp(near[0] + 5e-12, time, signal))
            decided = np.sign(np.interp(read, time, data[f"dq{slicer}"]))
            offsets.append(near[0] - edge)
            early.append(decided == new_value)

    # decision delay at the large input, from CK180 to the tap pair switching
    switches = np.sort(np.concatenate([crossings(time, data["tap"], 0.0, True),
                                       crossings(time, data["tap"], 0.0, False)]))
    decision = []
    for edge in ck180[1:]:
        later = switches[(switches > edge) & (switches < edge + PERIOD / 2)]
        if later.size:
            decision.append(later[0] - edge)

    if not delays or len(decision) < 3:
        raise CharacterizationError("clock bench gave no buffer or decision delay")
    aperture, wrong = flip_offset(offsets, early)
    return {"buffer_delay": float(np.mean(delays)), "aperture": aperture,
            "aperture_wrong": wrong, "aperture_samples": len(offsets),
            "clock_to_switch": float(np.mean(decision))}


def characterize(folder, env=None):
    """Run every block bench at this corner and write params.txt, pulse.txt and fits.txt."""
    env = dict(os.environ if env is None else env)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not env.get(key):
            raise CharacterizationError(f"{key} is not set: run under signoff")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(env.get("SIGNOFF_VDD", "0.7"))
    corner = env.get("SIGNOFF_CORNER", "unknown").split()[0] if env.get("SIGNOFF_CORNER") else "unknown"
    wall = time.time()

    # the common modes set the levels that the slicer and tap benches drive around
    logs, cpu = run_all(folder, [("modes", modes_deck(env))])
    modes = echoed(logs["modes"], ["scm_v", "gcm_v"])
    trip, items = trip_deck(env, modes["scm_v"], modes["gcm_v"])
    decks = [("trip", lambda where: run_settled(where, "trip", trip)),
             ("clock", clock_deck(env, modes["scm_v"], modes["gcm_v"])),
             ("kick", kick_deck(env, modes["gcm_v"])), ("swing", swing_deck(env)),
             ("front", front_deck(env)), ("dac", dac_deck(env)),
             ("large", large_deck(env)), ("pulse", pulse_deck(env)),
             ("taps", taps_deck(env, modes["gcm_v"]))]
    more, seconds = run_all(folder, decks)
    logs.update(more)
    cpu.update(seconds)
    started = resource.getrusage(resource.RUSAGE_SELF)

    # CTLE
    ac, dc = measure_front(folder)
    freq = ac["freq"]
    params = {"format": FORMAT, "corner": corner, "ui_s": f"{UI:.10e}"}
    figures = {}
    ctle_db, ctle_gd, slopes = [], [], []
    fits = {}
    for code in range(8):
        result = fit.fit_ctle(freq, ac[f"hc{code}"])
        fits[f"ctle_k{code}"] = result
        ctle_db.append(result["error_db"])
        ctle_gd.append(result["error_gd_ps"])
        params[f"ctle_k{code}"] = " ".join(f"{result[key]:.6e}" for key in ("G", "wz", "wp1", "wp2", "tau"))
        linear, actual = compression_table(result["G"] * dc["x"], dc[f"y{code}"])
        params[f"ctle_comp_in_k{code}"] = " ".join(f"{value:.6e}" for value in linear)
        params[f"ctle_comp_out_k{code}"] = " ".join(f"{value:.6e}" for value in actual)
        slopes.append(slope_at_zero(linear, actual))
    figures["ctle_fit_db"] = max(ctle_db)
    figures["ctle_fit_gd_ps"] = max(ctle_gd)

    # gain stage
    corner_hz = loop_corner_hz(freq, ac["hg"])
    low = np.argmin(np.abs(freq - 1e8))
    stage = float(np.sqrt(np.abs(ac["h12"][low]) * np.abs(ac["h23"][low])))
    gain = fit.fit_gain(freq, ac["hg"], stage, corner_hz)
    fits["gain"] = gain
    params["gain"] = " ".join(f"{gain[key]:.6e}" for key in ("G", "A", "Af0", "Af1", "w0", "w00", "tau"))
    large = read_table(folder / "large" / "large_dc.txt", ["x", "y", "s", "z"])
    gain_dc = float(fit.gain_response([0.0], gain["G"], gain["A"], gain["Af0"], gain["Af1"],
                                      gain["w0"], gain["w00"], 0.0)[0].real)
    linear, actual = compression_table(gain_dc * large["x"], large["y"])
    params["gain_comp_in"] = " ".join(f"{value:.6e}" for value in linear)
    params["gain_comp_out"] = " ".join(f"{value:.6e}" for value in actual)
    params["dcoc_corner_hz"] = f"{corner_hz:.6e}"
    figures["ctle_comp_slope_min"] = min(slopes)
    figures["ctle_comp_slope_max"] = max(slopes)
    figures["gain_comp_slope"] = slope_at_zero(linear, actual)
    figures["gain_dc_v_per_v"] = slope_at_zero(large["x"], large["y"])
    figures["gain_dc_dcocen_low_v_per_v"] = slope_at_zero(large["x"], large["z"])
    figures["gain_fit_db"] = gain["error_db"]
    figures["gain_fit_gd_ps"] = gain["error_gd_ps"]

    # summer
    sum_slope = slope_at_zero(large["y"], large["s"])
    summer = fit.fit_summer(freq, ac["hs"], sum_slope)
    fits["sum"] = summer
    params["sum"] = f"{summer['w_sum']:.6e} {summer['tau']:.6e}"
    linear, actual = compression_table(large["y"], large["s"])
    params["sum_comp_in"] = " ".join(f"{value:.6e}" for value in linear)
    params["sum_comp_out"] = " ".join(f"{value:.6e}" for value in actual)
    figures["sum_gain"] = sum_slope
    figures["sum_fit_db"] = summer["error_db"]
    figures["sum_fit_gd_ps"] = summer["error_gd_ps"]

    # taps and threshold DAC
    taps = code_levels(logs["taps"], "tp{code}n", "tp{code}p", 64)
    dac = code_levels(logs["dac"], "th{code}p", "th{code}n", THR_COUNT)
    params["sum_tap_v"] = " ".join(f"{value:.6e}" for value in taps)
    figures["tap_step_mv"] = 1e3 * (taps[1] - taps[0])

    # trip points: the slicer's trip against the DAC output, read at every code
    # The slicers' inputs driven through 414 ohm miss the summer's own output
    # impedance and limiting, which moved the trip point near the one level
    # by up to 8 mV against a probe through the lane's DFE, so the table is
    # moved onto the codes probed through a summer, with no move at the
    # 414 ohm codes below them, where the summer is linear.
    thr, trim, summed = measure_trip(logs["trip"], items)
    below = [code for code in THR_CODES if code < min(SUM_CODES)]
    trip_all, differences = summer_correction(thr_table(dac, thr), dac, summed, below)
    for (code, _), difference in zip(summed, differences):
        figures[f"thr_summer_shift_{code}_mv"] = 1e3 * float(difference)
    params["thr_trip_v"] = " ".join(f"{value:.6e}" for value in trip_all)
    figures["thr_dac_step_min_mv"] = 1e3 * float(np.diff(dac).min())
    figures["thr_dac_step_max_mv"] = 1e3 * float(np.diff(dac).max())
    figures["thr_trip_min_mv"] = 1e3 * float(trip_all.min())
    figures["thr_trip_max_mv"] = 1e3 * float(trip_all.max())
    figures["thr_monotonic"] = int(np.all(np.diff(trip_all) > 0))

    trim_all, zero = trim_table(trim)
    params["trim_v"] = " ".join(f"{value:.6e}" for value in trim_all)
    figures["trim_span_mv"] = 1e3 * float(trim_all[-1] - trim_all[0])
    figures["slicer_offset_mv"] = 1e3 * float(-zero)

    # clock path
    clock = measure_clock(folder, vdd)
    clock_delay = clock["buffer_delay"] + clock["aperture"]
    decision_delay = clock["clock_to_switch"] - clock["aperture"]
    params["clock_delay_s"] = f"{clock_delay:.6e}"
    params["aperture_s"] = f"{clock['aperture']:.6e}"
    params["decision_delay_s"] = f"{decision_delay:.6e}"
    figures["clock_delay_ps"] = clock_delay * 1e12
    figures["aperture_ps"] = clock["aperture"] * 1e12
    figures["decision_delay_ps"] = decision_delay * 1e12
    figures["clock_buffer_ps"] = clock["buffer_delay"] * 1e12

    # slicer kickback on the summers
    kick = read_table(folder / "kick" / "kick.txt", ["sea", "soa", "seb", "sob", "ck0a", "ck180a", "ck0b", "ck180b"])
    kick_even, kick_error, kick_odd = kick_tables(kick, vdd, clock["aperture"])
    params["kick_even_v"] = " ".join(f"{value:.6e}" for value in kick_even)
    params["kick_error_v"] = " ".join(f"{value:.6e}" for value in kick_error)
    params["kick_odd_v"] = " ".join(f"{value:.6e}" for value in kick_odd)
    figures["kick_even_mv"] = 1e3 * float(kick_even[np.argmax(np.abs(kick_even))])
    figures["kick_error_mv"] = 1e3 * float(kick_error[np.argmax(np.abs(kick_error))])
    figures["kick_odd_mv"] = 1e3 * float(kick_odd[np.argmax(np.abs(kick_odd))])

    # channel pulse
    step = read_table(folder / "pulse" / "pulse_step.txt", ["pads"])
    dt = UI / PULSE_POINTS
    grid, pulse = pulse_from_step(step["time"], step["pads"], PULSE_EDGE_AT, dt, PULSE_SPAN)
    figures["pulse_peak_mv"] = 1e3 * float(pulse.max())

    # files
    out = folder / "model"
    out.mkdir(parents=True, exist_ok=True)
    params_path = out / "params.txt"
    pulse_path = out / "pulse.txt"
    width = max(len(key) for key in params)
    lines = [f"# RX14 lane model parameters, {corner}, from the block benches of this run"]
    lines += [f"{key:<{width}} = {value}" for key, value in params.items()]
    params_path.write_text("\n".join(lines) + "\n")
    pulse_path.write_text("".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(grid, pulse)))

    # Large signal. The fits are small-signal, and the static curves follow
    # the linear filters, so the model leaves a saturated stage at once while
    # the transistors must first slew out of their limit, later after a long
    # run than after a lone bit. The swing run through the whole chain is
    # replayed through the model, and the data-path latency (added to the gain
    # stage's delay, which only the data path carries) and the summer's pole
    # are fitted to the transistor summer's output.
    swing = read_table(folder / "swing" / "swing.txt", ["pads", "sume"])
    latency, pole, rms, before, after = swing_fit(params, params_path, swing, PULSE_CODE)
    gain_values = params["gain"].split()
    gain_values[6] = f"{float(gain_values[6]) + latency:.6e}"
    params["gain"] = " ".join(gain_values)
    params["sum"] = f"{pole:.6e} {params['sum'].split()[1]}"
    lines = [f"# RX14 lane model parameters, {corner}, from the block benches of this run"]
    lines += [f"{key:<{width}} = {value}" for key, value in params.items()]
    params_path.write_text("\n".join(lines) + "\n")
    figures["swing_latency_ps"] = latency * 1e12
    figures["swing_sum_pole_ghz"] = pole / (2 * np.pi * 1e9)
    figures["swing_rms_mv"] = rms * 1e3
    figures["swing_crossing_before_ps"] = before * 1e12
    figures["swing_crossing_after_ps"] = after * 1e12

    used = resource.getrusage(resource.RUSAGE_SELF)
    figures["characterize_cpu_s"] = sum(cpu.values()) + (used.ru_utime - started.ru_utime) + (used.ru_stime - started.ru_stime)
    figures["characterize_wall_s"] = time.time() - wall
    write_fits(out / "fits.txt", corner, fits, figures, clock, stage, cpu)
    return {"figures": figures, "params": params_path, "pulse": pulse_path}


def write_fits(path, corner, fits, figures, clock, stage, cpu):
    lines = [f"# RX14 block fits at {corner}, transistor block benches, 0.1 to 20 GHz", ""]
    lines.append(f"{'block':<8} {'worst_db':>9} {'worst_gd_ps':>11}  parameters")
    for name, result in fits.items():
        values = " ".join(f"{key}={value:.4g}" for key, value in result.items()
                          if key not in ("error_db", "error_gd_ps"))
        lines.append(f"{name:<8} {result['error_db']:9.3f} {result['error_gd_ps']:11.2f}  {values}")
    lines += ["", f"# gain-stage A = {stage:.4g}, measured at the operating point as the geometric mean of "
              "the n1-n2 and n2-n3 stage gains at 100 MHz",
              f"# aperture from {clock['aperture_samples']} vernier samples, {clock['aperture_wrong']} "
              "on the wrong side of the boundary",
              "# ngspice CPU seconds: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in sorted(cpu.items())),
              ""]
    for key, value in figures.items():
        lines.append(f"{key} = {value:.6g}")
    path.write_text("\n".join(lines) + "\n")


def main():
    env = dict(os.environ)
    if not env.get("SIGNOFF_DIR"):
        raise SystemExit("SIGNOFF_DIR is not set: run under signoff")
    try:
        result = characterize(env["SIGNOFF_DIR"], env)
    except (CharacterizationError, ValueError) as error:
        raise SystemExit(f"characterization failed: {error}")
    for key, value in result["figures"].items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
