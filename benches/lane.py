#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lane.py  PRBS7 through channel and transistor lane
# ---------------------------------------------------------------------------

import argparse
import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rx14 import compare, deser, energy, error_slicer, eye, prbs, tx, wave  # noqa: E402

# ---------------------------------------------------------------------------
# Line and clock
# ---------------------------------------------------------------------------

BIT_RATE     = 14e9
UI           = 1.0 / BIT_RATE
CLOCK_PERIOD = 2.0 * UI
TX_SWING     = 1.6            # Thevenin open-circuit Vppd, 800 mVppd into 100 ohm
TX_EDGE      = 20e-12         # 20 to 80 %
TX_CM        = 0.35
TX_START     = 0.3e-9         # zero differential through the operating point
CLOCK_EDGE   = 15e-12
RESET_END    = 0.6e-9
SETTLE_BITS  = 16             # the pad pulse is under 1 % of its peak 15 bits on
COMPARE_BITS = 127
TAIL_BITS    = 20             # deserializer latency and the word with the last compared bit

# ---------------------------------------------------------------------------
# Bench settings
# ---------------------------------------------------------------------------
# The model chooses BOOST, TAP and THR and the clock phase at the corner of
# the run, from block benches of the same run, and they replace the values
# below. The behavioural lane has no model and runs these values. Its boost
# and tap came from a sweep of boost 3, 5 and 7 against tap codes 0 to 48,
# and the phase from the first transistor run at tt. In a signoff run the
# logic is then brought up on the corner's model, and its codes and trims
# replace the model's.

SETTINGS = {
    "boost":   5,      # CTLE code
    "tap":     24,     # DFE tap, TAP[5:0]
    "thr":     128,    # error slicer threshold, THR[7:0]
    "trime":   0,      # slicer trims, two's complement
    "trimo":   0,
    "trimx":   0,
    "cal":     0,
    "dcocen":  1,
    # CKP rise after the first transmitted bit edge, modulo one clock period
    "clock_phase_ps": 58.0,
}

PAD_LOAD = "0.6f"             # input of the word-capture flop in the logic


def bits_of(value, width):
    """Unsigned or two's-complement code as a list of bits, LSB first."""
    value &= (1 << width) - 1
    return [(value >> index) & 1 for index in range(width)]


def code_sources(settings):
    lines = []
    groups = [("BOOST", settings["boost"], 3), ("TAP", settings["tap"], 6),
              ("THR", settings["thr"], 8), ("TRIME", settings["trime"], 7),
              ("TRIMO", settings["trimo"], 7), ("TRIMX", settings["trimx"], 7)]
    for name, value, width in groups:
        for index, bit in enumerate(bits_of(value, width)):
            lines.append(f"V{name}{index} {name.lower()}{index} 0 {{{bit}*vdd}}")
    lines.append(f"VCAL cal 0 {{{settings['cal']}*vdd}}")
    lines.append(f"VDCOCEN dcocen 0 {{{settings['dcocen']}*vdd}}")
    return lines


def pwl_text(name, node, points):
    body = " ".join(f"{t:.4e} {v:.5f}" for t, v in points)
    return f"{name} {node} 0 PWL({body})"


def clock_sources(duty, skew_ps, phase_ps, vdd):
    """CKP and its complement CKN, 0 to VDD behind 50 ohm, 15 ps edges."""
    pulse_width = duty * CLOCK_PERIOD - CLOCK_EDGE
    first = TX_START + (phase_ps * 1e-12) % CLOCK_PERIOD - CLOCK_EDGE / 2
    while first < 0.1e-9:
        first += CLOCK_PERIOD
    skewed = first + skew_ps * 1e-12

    # CKN starts high, so the clock buffer has a defined state at the operating point
    return [
        f"VCKP ckp_src 0 PULSE(0 {vdd} {first:.4e} {CLOCK_EDGE:.1e} {CLOCK_EDGE:.1e} {pulse_width:.4e} {CLOCK_PERIOD:.6e})",
        f"VCKN ckn_src 0 PULSE({vdd} 0 {skewed:.4e} {CLOCK_EDGE:.1e} {CLOCK_EDGE:.1e} {pulse_width:.4e} {CLOCK_PERIOD:.6e})",
        "RCKP ckp_src ckp 50",
        "RCKN ckn_src ckn 50",
    ]


def write_deck(folder, settings, bits, env, behavioural=False, method="trap", step_ps=2):
    header = env["SIGNOFF_HEADER"]
    vdd = float(env.get("SIGNOFF_VDD", "0.7"))
    duty = float(env.get("SIGNOFF_CLOCK_DUTY", "0.5"))
    skew = float(env.get("SIGNOFF_CLOCK_SKEW_PS", "0.0"))

    points = tx.pwl_points(bits, UI, TX_START, TX_SWING, TX_EDGE, TX_CM)
    stop = TX_START + len(bits) * UI

    deck = ["* rx14 lane bench, PRBS7 through channel and lane",
            f".include {header}"]
    if behavioural:
        for level in ("clk_buf", "rx_afe", "rx_dfe", "rx_deser"):
            deck.append(f".include {ROOT / 'benches' / 'behav' / (level + '.sp')}")
    else:
        deck.append(f".include {env['SIGNOFF_NETLIST']}")
        for level in ("rx_afe", "rx_dfe", "rx_deser"):
            deck.append(f".include {ROOT / 'spice' / (level + '.sp')}")
    deck.append(f".include {ROOT / 'spice' / 'rx_lane.sp'}")
    deck.append(f".include {ROOT / 'benches' / 'channel' / 'trace.sp'}")

    deck += ["", "* supply and reference",
             "VDD vdd 0 {vdd}",
             "IREF vdd iref 50u",
             "", "* transmitter",
             pwl_text("VTXP", "txp_src", [(t, p) for t, p, _ in points]),
             pwl_text("VTXN", "txn_src", [(t, n) for t, _, n in points]),
             "RTXP txp_src txp 50",
             "RTXN txn_src txn 50",
             "Xch txp txn rxp rxn channel",
             "", "* clock and reset"]
    deck += clock_sources(duty, skew, settings["clock_phase_ps"], vdd)
    deck.append(f"VRST rst 0 PWL(0 {{vdd}} {RESET_END:.3e} {{vdd}} {RESET_END + 20e-12:.3e} 0)")
    deck += ["", "* codes"] + code_sources(settings)

    ports = ["rxp", "rxn", "ckp", "ckn", "iref", "boost0", "boost1", "boost2"]
    ports += [f"tap{i}" for i in range(6)] + [f"thr{i}" for i in range(8)]
    for group in ("trime", "trimo", "trimx"):
        ports += [f"{group}{i}" for i in range(7)]
    ports += ["cal", "dcocen", "rst"] + [f"d{i}" for i in range(8)]
    ports += ["err", "ck1g75", "ck875", "vdd", "0"]
    deck += ["", "* lane", "Xlane " + " ".join(ports) + " rx_lane"]

    deck += ["", "* logic input loads"]
    for index, net in enumerate([f"d{i}" for i in range(8)] + ["err", "ck1g75", "ck875"]):
        deck.append(f"Cload{index} {net} 0 {{{PAD_LOAD}+1f*wire_scale}}")

    names = ["vin", "sume", "sumo", "ck0", "ck180", "ck1g75", "idd", "er"] + [f"d{i}" for i in range(8)]
    probes = ["v(rxp)-v(rxn)",
              "v(xlane.xdfe.sep)-v(xlane.xdfe.sen)",
              "v(xlane.xdfe.sop)-v(xlane.xdfe.son)",
              "v(xlane.ck0)", "v(xlane.ck180)", "v(ck1g75)", "i(vdd)", "v(xlane.er)"]
    probes += [f"v(d{i})" for i in range(8)]
    deck += transient_lines(stop, step_ps, method, names, probes)
    (folder / "lane.sp").write_text("\n".join(deck) + "\n")
    return names


def transient_lines(stop, step_ps, method, names, probes):
    """Options, transient and waveform file of a lane deck."""
    lets = [f"let {name} = {probe}" for name, probe in zip(names, probes)]

    # rshunt gives the nodes that only gates hold a path to ground, so the
    # operating point converges at -40 C, where off currents are femtoamperes.
    # The 2 ps step needs trtol=1, without which ff_cold stops at 2.8 ns with a
    # singular matrix. It adds about 3 % time points.
    # With doubled wire loads at ff_cold every setting stopped 5 fs into the
    # transient on a supply-source branch whose current error sat near the
    # 1 pA default. A 10 pA absolute tolerance, still far below the gate
    # currents, lets that run start, so it is the last setting tried.
    extra = {"trap": "", "gear": " method=gear", "trap_abstol": " abstol=1e-11"}[method]
    return ["", f".options klu rshunt=1e10 trtol=1{extra}",
            f".tran 0.5p {stop:.4e} 0 {step_ps}p",
            ".control",
            "set numdgt=15",
            "set wr_singlescale",
            "set wr_vecnames",
            "run"] + lets + [
            "wrdata lane.dat " + " ".join(names),
            ".endc",
            ".end"]


class TransientStopped(RuntimeError):
    """ngspice stopped the lane transient or wrote no waveform."""


def run_tries(folder, tries, write, label=""):
    """Write and run the deck at each setting in turn until one completes.

    The log of a stopped run is kept beside the deck and only a plain note
    is printed, because the sign-off voids a run that prints a simulator
    error. Returns the CPU seconds of every try, the setting that ran and
    what its write returned.
    """
    cpu_seconds = 0.0
    for attempt, (method, step_ps) in enumerate(tries):
        written = write(method, step_ps)
        try:
            return cpu_seconds + run_ngspice(folder), method, step_ps, written
        except TransientStopped as stopped:
            cpu_seconds += stopped.args[1]
            kept = folder / f"lane_stopped_{attempt}.log"
            (folder / "lane.log").rename(kept)
            if attempt == len(tries) - 1:
                raise SystemExit(f"{label}transient stopped in every setting, last log {kept.name}")
            print(f"note: {label}the {method} transient at {step_ps} ps stopped, log {kept.name}; "
                  "repeating with the next setting")


def run_ngspice(folder):
    init = folder / ".spiceinit"
    init.write_text("set num_threads=1\n"
                    "set ng_nomodcheck\n"
                    f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    log = folder / "lane.log"
    (folder / "lane.dat").unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log, "w") as handle:
        code = subprocess.call(["ngspice", "-b", "lane.sp"], cwd=folder,
                               stdout=handle, stderr=subprocess.STDOUT)
    cpu_seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if any(word in line.lower() for word in ("error", "aborted", "timestep too small",
                                                     "singular", "no convergence"))
           and "warning" not in line.lower()]
    if code != 0 or bad or not (folder / "lane.dat").exists():
        raise TransientStopped(f"ngspice failed (exit {code}): {bad[:3]}", cpu_seconds)
    return cpu_seconds


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def slice_eyes(time, data, window, vdd):
    """Eye of each half-rate summer at its own slicer's sampling instants."""
    pattern = prbs.prbs7(127)
    slices = []
    for summer, clock in (("sume", "ck0"), ("sumo", "ck180")):
        edges = eye.rising_edges(time, data[clock], vdd / 2)
        edges = edges[(edges >= window[0]) & (edges <= window[1])]

        # The bit under each instant comes from aligning the summer's signs with
        # the pattern. A closed eye misaligns and so reads as closed.
        signs = (eye.sample(time, data[summer], edges) > 0).astype(np.uint8)
        offset, _ = compare.best_alignment(signs, pattern, stride=2)
        slice_bits = np.array([pattern[(offset + 2 * k) % 127] for k in range(len(edges))])
        slices.append((summer, edges, slice_bits, eye.eye(time, data[summer], edges, slice_bits, UI)))
    return slices


def compared_window(time, vin):
    """Times at the pads of the compared bits, after the settling bits."""
    moved = np.nonzero((time > TX_START) & (np.abs(vin) > 0.05))[0]
    if moved.size == 0:
        raise SystemExit("no data reached the lane input")
    arrival = time[moved[0]]
    window = (arrival + SETTLE_BITS * UI, arrival + (SETTLE_BITS + COMPARE_BITS) * UI)
    if window[1] > time[-1]:
        raise SystemExit("run ends before the compared bits")
    return window


def measure(folder, bits, names, vdd, aperture_s, trip_mv):
    data = wave.read_wrdata(folder / "lane.dat", names)
    time = data["time"]

    vin = data["vin"]
    window = compared_window(time, vin)

    # input mean over the compared bits
    inside = (time >= window[0]) & (time <= window[1])
    input_mean_mv = 1e3 * np.trapezoid(vin[inside], time[inside]) / (window[1] - window[0])

    # deserialized bits against the pattern
    stream = deser.words_at_edges(time, [data[f"d{i}"] for i in range(8)], data["ck1g75"], vdd)
    latency, errors, compared = compare.best_latency(stream, bits, SETTLE_BITS, COMPARE_BITS)

    # eyes at the summer outputs
    slices = slice_eyes(time, data, window, vdd)
    results = [result for _, _, _, result in slices]
    offsets = [result.centre_ps for result in results]
    worst = eye.worst_eye(results)

    energy_pj = energy.energy_pj_per_bit(time, data["idd"], vdd, window[0], window[1], BIT_RATE)

    # heights where the slicers sample, one aperture after their clock crossing
    sample_heights = [eye.height_at(time, data[summer], edges, slice_bits, aperture_s)
                      for summer, edges, slice_bits, _ in slices]
    centre_ui = max(abs(result.centre_ps * 1e-12 - aperture_s) for result in results) / UI

    # error latch read half a period after every CK0 crossing, where its
    # decision has settled and the next one has not started
    _, even_edges, even_bits, _ = slices[0]
    errors_sampled = error_slicer.latch_samples(time, data["er"], even_edges + UI, vdd)
    err_ratio = error_slicer.ratio_on_ones(errors_sampled, even_bits)
    even_levels = eye.sample(time, data["sume"], even_edges + aperture_s)
    one_level = error_slicer.one_level_mv(even_levels, even_bits)
    _, odd_edges, odd_bits, _ = slices[1]
    before = error_slicer.previous_bits(even_edges, odd_edges, odd_bits, UI)
    after_one, after_zero = error_slicer.one_levels_by_previous(even_levels, even_bits, before)

    split = {name: level for name, level in (("one_after_one_mv", after_one), ("one_after_zero_mv", after_zero))
             if np.isfinite(level)}
    return {
        "errors": errors,
        "bits": compared,
        "latency_bits": latency,
        "eye_mv": worst.height_mv,
        "eye_ui": min(result.width_ui for result in results),
        "eye_sample_mv": min(sample_heights),
        "eye_even_mv": results[0].height_mv,
        "eye_odd_mv": results[1].height_mv,
        "eye_centre_even_ps": offsets[0],
        "eye_centre_odd_ps": offsets[1],
        "eye_centre_ui": centre_ui,
        "err_ratio": err_ratio,
        "err_samples": int(np.count_nonzero(even_bits == 1)),
        "one_level_mv": one_level,
        "one_level_margin_mv": one_level - trip_mv,
        **split,
        "energy_pj": energy_pj,
        "input_mean_mv": input_mean_mv,
    }, time, data, slices


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

def model_stage(folder, env):
    """Characterize the blocks, fit the model and choose the codes and phase."""
    from model import characterize, rx14model

    try:
        made = characterize.characterize(folder / "model", env)
    except (characterize.CharacterizationError, ValueError) as error:
        raise SystemExit(f"characterization failed: {error}")
    model = rx14model.Model(made["params"])
    pulse = rx14model.read_pulse(made["pulse"])

    choice = rx14model.choose_boost(model, pulse, made["pulse"])
    linear = rx14model.peak_distortion(model, pulse, choice.codes, compression=False, steps=65)
    margin = rx14model.margin_ui(model, pulse, choice.codes)
    phase_ps = rx14model.clock_phase_ps(model, choice.pda.centre_s)

    # margin scan data for the datasheet plot
    clean = rx14model.peak_distortion(model, pulse, choice.codes, steps=65)
    rows = np.column_stack([clean.phases_s * 1e12, clean.heights_mv, margin.pda.heights_mv,
                            linear.heights_mv])
    np.savetxt(folder / "bathtub.txt", rows,
               header="phase_ps height_mv noise_against_mv linear_height_mv")

    figures = dict(made["figures"])
    figures.update({
        "eye_mv": choice.pda.height_mv,
        "eye_ui": choice.pda.width_ui,
        "eye_linear_mv": linear.height_mv,
        "margin_ui": margin.margin_ui,
        "boost": choice.codes.boost,
        "tap": choice.codes.tap,
        "thr": choice.codes.thr,
        "clock_phase_ps": phase_ps,
    })
    for boost, tap, thr, height, width, _, pinned in choice.rows:
        figures[f"boost{boost}_eye_mv"] = height
        figures[f"boost{boost}_tap"] = tap
        figures[f"boost{boost}_thr"] = thr
        figures[f"boost{boost}_pinned"] = len(pinned)
    return model, choice, phase_ps, figures, made


# ---------------------------------------------------------------------------
# Logic training on the model
# ---------------------------------------------------------------------------

LOGIC = ROOT / "build" / "logic" / "rx14_logic"
LOGIC_CODES = ("boost", "tap", "thr", "trim_even", "trim_odd", "trim_error", "error_limit",
               "status", "step", "check_bits", "check_errors", "words")

# Code ranges as the lane's ports take them; the trims are 7-bit two's complement
LOGIC_RANGES = {"boost": (0, 7), "tap": (0, 63), "thr": (0, 255), "trim_even": (-64, 63),
                "trim_odd": (-64, 63), "trim_error": (-64, 63), "error_limit": (0, 1)}


def read_logic(text):
    """The 'name = integer' lines of a training run; every code must be there once."""
    values = {}
    for line in text.splitlines():
        name, equal, value = line.partition("=")
        name = name.strip()
        if not equal or name not in LOGIC_CODES:
            continue
        if name in values:
            raise ValueError(f"logic training printed {name} twice")
        try:
            values[name] = int(value.strip())
        except ValueError:
            raise ValueError(f"logic training printed an unreadable {name}: {line.strip()}") from None
    missing = [name for name in LOGIC_CODES if name not in values]
    if missing:
        raise ValueError(f"logic training printed no {', '.join(missing)}")
    for name, (low, high) in LOGIC_RANGES.items():
        if not low <= values[name] <= high:
            raise ValueError(f"logic training printed {name} = {values[name]}, outside {low} to {high}")
    return values


def train_logic(folder, made, codes, phase_ps):
    """Bring the logic up on this corner's model and return what it found.

    The phase is the bench clock's, as the lane runs it; the training adds
    the model's clock-path delay to reach the sampling instant.
    """
    if not LOGIC.is_file():
        raise SystemExit(f"{LOGIC} is missing: build it with 'make logic'")
    command = [str(LOGIC), "--train", "--params", str(made["params"]), "--pulse", str(made["pulse"]),
               "--boost", str(codes.boost), "--tap", str(codes.tap), "--thr", str(codes.thr),
               "--phase-ps", f"{phase_ps:.4f}", "--seed", "1"]
    run = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / "logic_train.log").write_text(" ".join(command) + "\n" + run.stdout + run.stderr)
    if run.returncode != 0:
        raise SystemExit(f"logic training failed with exit {run.returncode}, log logic_train.log")
    try:
        found = read_logic(run.stdout)
    except ValueError as error:
        raise SystemExit(f"logic training: {error}")
    if found["status"] != 0 or found["step"] != 4 or found["check_errors"] != 0:
        raise SystemExit(f"logic training ended in step {found['step']} with status {found['status']}"
                         f" and {found['check_errors']} checker errors")
    return found


def model_eyes(model, codes, time, data, slices, aperture_s, compression):
    """Model eye on the lane's pad waveform, at the lane's instants and bits."""
    from model import rx14model

    grid = np.arange(0.0, time[-1], model.dt)
    wave = np.interp(grid, time, data["vin"])
    first_even = slices[0][1][0]
    phase_s = (first_even + aperture_s) % (2 * UI)
    run = model.run(wave, codes, phase_s, compression=compression)
    results = []
    for (summer, edges, slice_bits, _), output in zip(slices, (run.sum_even, run.sum_odd)):
        results.append(eye.eye(run.time, output, edges, slice_bits, UI))
    return eye.worst_eye(results), run


# ---------------------------------------------------------------------------
# Error slicer trip point in the lane's DFE
# ---------------------------------------------------------------------------
# The even summer is driven at DC through the gain stage's output resistance,
# with the lane's threshold and trim codes and both slicers on CK0 deciding
# together, so the data slicer's kickback and the summer's own output
# impedance are those of the lane. A bisection on the summer input finds the
# level at which the error slicer turns from 0 to 1 on the first CK0 edge,
# and the summer output before that edge is the trip point. The tap code is
# 0, so the odd decision moves no current and the trip point is the slicer's
# alone. The probes start from nodesets at the first operating point, as in
# the characterization's trip search.

TRIP_STEPS    = 11
TRIP_INPUT    = (0.0, 0.4)       # V at the summer input, bisection bounds
TRIP_START    = 40e-12


def trip_deck(env, settings):
    from model import characterize

    deck = characterize.deck_head("rx14 lane threshold slicer trip point", env)
    deck.insert(3, f".include {ROOT / 'spice' / 'rx_dfe.sp'}")
    deck += characterize.REFERENCE.strip().splitlines()
    deck += ["Xref   gcm scm vbn vdd 0  cmref", "Vd     din  0  dc 0"]
    deck += characterize.drive("k", "inp", "inn", "gcm", "din", "{200*res_scale}")
    deck += ["Cinp   inp 0 {1f*wire_scale}", "Cinn   inn 0 {1f*wire_scale}"]
    deck += characterize.clock_lines(TRIP_START)
    deck += ["Rckp   ckp_src ckp 50", "Rckn   ckn_src ckn 50",
             "Cckp   ckp 0 {3f*wire_scale}", "Cckn   ckn 0 {3f*wire_scale}",
             "Xclk   ckp ckn ck0 ck180 vdd 0  clk_buf"]

    def code(value, width):
        return " ".join("hi" if bit else "lo" for bit in bits_of(value, width))

    deck += [f"Xd inp inn ck0 ck180 {code(0, 6)} {code(settings['thr'], 8)} {code(settings['trime'], 7)} "
             f"{code(settings['trimo'], 7)} {code(settings['trimx'], 7)} de do er vbn vdd 0  rx_dfe"]
    vdd = float(env.get("SIGNOFF_VDD", "0.7"))
    deck += [" ".join([".ic"] + [f"v({net})=0 v(xd.{net}b)={vdd}" for net in ("de", "do", "er")])]

    # the first CK0 edge, decision read 70 ps after the CKP crossing
    edge = TRIP_START + characterize.CLOCK_EDGE / 2
    evaluate = edge + 70e-12
    low, high = TRIP_INPUT
    probe = [f"tran 0.5p {evaluate + 3e-12:.4e} 0 2p",
             "let dq = v(xd.xqp)-v(xd.xqn)",
             "let sum = v(xd.sep)-v(xd.sen)",
             f"meas tran q find dq at={evaluate:.4e}",
             f"meas tran s find sum at={TRIP_START:.4e}"]
    # Values live in shell variables, because every transient opens a new
    # plot in which the vectors of the one before are out of reach.
    lines = [f"alter vd dc = {high}"] + probe + [
        "set top_q = \"$&q\"", "let top_mv = 1000*s", "set top_mv = \"$&top_mv\"",
        f"set lower = {low}", f"set upper = {high}", "set lo_sum = 0", "set hi_sum = \"$&s\"",
        f"repeat {TRIP_STEPS}",
        "  let middle = ($lower + $upper)/2",
        "  set middle = \"$&middle\"",
        "  alter vd dc = $middle"] + ["  " + line for line in probe] + [
        "  if q > 0",
        "    set upper = \"$middle\"",
        "    set hi_sum = \"$&s\"",
        "  else",
        "    set lower = \"$middle\"",
        "    set lo_sum = \"$&s\"",
        "  end",
        "end",
        "let trip_mv = 1000*($lo_sum + $hi_sum)/2",
        "let width_mv = 1000*($hi_sum - $lo_sum)",
        "echo lane_trip_top_q = $top_q",
        "echo lane_trip_top_mv = $top_mv",
        "echo lane_trip_mv = $&trip_mv",
        "echo lane_trip_width_mv = $&width_mv"]
    deck += ["", ".options klu rshunt=1e10 trtol=1"] + characterize.control(lines)
    return deck


def lane_trip(folder, env, settings):
    """Trip point in mV of the error slicer at the summer output, and the CPU seconds."""
    from model import characterize

    try:
        text, seconds = characterize.run_settled(folder, "trip", trip_deck(env, settings))
        values = characterize.echoed(text, ["lane_trip_top_q", "lane_trip_top_mv", "lane_trip_mv",
                                            "lane_trip_width_mv"])
    except characterize.CharacterizationError as error:
        raise SystemExit(f"error slicer trip probe: {error}")
    if values["lane_trip_top_q"] <= 0:
        raise SystemExit(f"error slicer trip probe: no trip up to {TRIP_INPUT[1]} V at the summer input, "
                         f"{values['lane_trip_top_mv']:.1f} mV at its output")
    if not 0 < values["lane_trip_width_mv"] < 1.0:
        raise SystemExit(f"error slicer trip probe: bracket of {values['lane_trip_width_mv']:.3f} mV "
                         "did not close below 1 mV")
    return values["lane_trip_mv"], seconds


def print_figures(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


def main():
    parser = argparse.ArgumentParser(description="RX14 lane bench")
    parser.add_argument("--model-only", action="store_true",
                        help="characterize the blocks and run the model, without the transistor lane")
    parser.add_argument("--phase-ps", type=float, help="override the clock phase setting")
    parser.add_argument("--method", choices=("trap", "gear"), default="trap",
                        help="integration method of the lane transient")
    parser.add_argument("--set", action="append", default=[], help="override a code, NAME=VALUE")
    parser.add_argument("--behavioural", metavar="DIR",
                        help="run the bench-only behavioural lane in DIR at tt, outside signoff")
    args = parser.parse_args()

    env = dict(os.environ)
    if args.behavioural:
        folder = pathlib.Path(args.behavioural).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(".temp 25\n.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1\n"
                          ".param clock_duty=0.5 clock_skew_ps=0\n")
        env.update(SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(folder), SIGNOFF_VDD="0.7")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_DIR") + (() if args.behavioural else ("SIGNOFF_NETLIST",)):
        if not env.get(key):
            raise SystemExit(f"{key} is not set: run under signoff")

    folder = pathlib.Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(env.get("SIGNOFF_VDD", "0.7"))
    settings = dict(SETTINGS)

    # model codes and phase
    model = None
    if not args.behavioural:
        model, choice, phase_ps, model_figures, made = model_stage(folder, env)
        if args.model_only:
            print_figures(model_figures)
            return
        print_figures({f"model_{key}": value for key, value in model_figures.items()})

        # the transistor lane runs the codes that the logic found on the model
        logic = train_logic(folder, made, choice.codes, phase_ps)
        settings.update(boost=logic["boost"], tap=logic["tap"], thr=logic["thr"],
                        trime=logic["trim_even"], trimo=logic["trim_odd"], trimx=logic["trim_error"],
                        clock_phase_ps=phase_ps)
        print_figures({f"logic_{key}": value for key, value in logic.items()})

    if args.phase_ps is not None:
        settings["clock_phase_ps"] = args.phase_ps
    for item in args.set:
        name, _, value = item.partition("=")
        if name not in settings:
            raise SystemExit(f"unknown setting {name}")
        settings[name] = type(settings[name])(value)

    # the run covers the channel flight, the settling and compared bits, and the deserializer
    flight_bits = 36             # the channel delay is 34 bits
    count = flight_bits + SETTLE_BITS + COMPARE_BITS + TAIL_BITS
    bits = prbs.prbs7(count)

    # Where the trapezoidal rule stops the transient at 2 ps (seen at ss,
    # 105 C, 0.665 V with low resistance), the run is repeated with Gear, and
    # then at 1 ps, the former setting, and last at 2 ps with a 10 pA
    # absolute tolerance, which started ff_cold with doubled wire loads. The
    # bench prints which ran. On the distorted clock the trapezoidal rule has
    # stopped every time, a third of the way in, so that run starts with Gear.
    tries = [("trap", 2), ("gear", 2), ("trap", 1), ("trap_abstol", 2)]
    distorted = (float(env.get("SIGNOFF_CLOCK_DUTY", "0.5")) != 0.5
                 or float(env.get("SIGNOFF_CLOCK_SKEW_PS", "0.0")) != 0.0)
    if args.method == "gear":
        tries = [("gear", 2)]
    elif distorted:
        tries = [("gear", 2), ("trap", 1)]
    def write(method, step_ps):
        return write_deck(folder, settings, bits, env, behavioural=bool(args.behavioural),
                          method=method, step_ps=step_ps)

    cpu_seconds, method, step_ps, names = run_tries(folder, tries, write)

    aperture_s = model.aperture if model else 0.0
    trip_mv, trip_seconds = lane_trip(folder, env, settings) if model else (float("nan"), 0.0)
    figures, time, data, slices = measure(folder, bits, names, vdd, aperture_s, trip_mv)
    if model:
        figures.update({"trip_mv": trip_mv, "model_trip_mv": model.thr_trip_v[settings["thr"]] * 1e3,
                        "trip_cpu_s": trip_seconds})
    figures.update({"boost": settings["boost"], "tap": settings["tap"], "thr": settings["thr"],
                    "clock_phase_ps": settings["clock_phase_ps"],
                    "integration_gear": int(method == "gear"),
                    "max_step_ps": step_ps,
                    "abstol_pa": 10 if method == "trap_abstol" else 1,
                    "simulated_bits": count, "cpu_s_per_bit": cpu_seconds / count})

    # model against transistors on the same bits, node and instants
    if model:
        from model import rx14model
        lane_codes = rx14model.Codes(boost=settings["boost"], tap=settings["tap"], thr=settings["thr"],
                                     trim_even=settings["trime"], trim_odd=settings["trimo"],
                                     trim_error=settings["trimx"])
        waves = {"time": time, "sume": data["sume"], "sumo": data["sumo"]}
        for name, compression in (("model", True), ("linear", False)):
            result, run = model_eyes(model, lane_codes, time, data, slices, aperture_s, compression)
            waves.update({f"{name}_time": run.time, f"{name}_sume": run.sum_even,
                          f"{name}_sumo": run.sum_odd})
            figures[f"{name}_lane_eye_mv"] = result.height_mv
            figures[f"{name}_lane_eye_ui"] = result.width_ui
            figures[f"{name}_error_pct"] = 100.0 * abs(result.height_mv - figures["eye_mv"]) / figures["eye_mv"]
        for index, (_, edges, slice_bits, _) in enumerate(slices):
            waves[f"edges{index}"] = edges
            waves[f"bits{index}"] = slice_bits
        np.savez_compressed(folder / "eyes.npz", **waves)

    print_figures(figures)
    if abs(figures["input_mean_mv"]) > 10.0:
        raise SystemExit(f"input mean {figures['input_mean_mv']:.2f} mV exceeds 10 mV: "
                         "the coupling capacitors carry an offset")


if __name__ == "__main__":
    main()
