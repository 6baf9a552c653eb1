#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow.py  Lane logic through the OpenROAD flow, routed-layout figures
# ---------------------------------------------------------------------------

import argparse
import json
import os
import pathlib
import re
import resource
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]

RUN_SCRIPT  = ROOT / "flow" / "run.sh"
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"
PLATFORM    = "asap7"
DESIGN      = "rx14_ctrl"
CORNERS     = ("slow", "fast")

# Slack in the timer's own unit, converted by the unit it reports
TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}

# A slack this far out means no path was timed
SLACK_LIMIT_NS = 1e4

DERATES = (re.compile(r"^\s*set_timing_derate\s+-early\s+0\.95\s*$", re.M),
           re.compile(r"^\s*set_timing_derate\s+-late\s+1\.05\s*$", re.M))

# ---------------------------------------------------------------------------
# Timing session
# ---------------------------------------------------------------------------
# Run through the flow's own 'run' target, so that it sees the flow's
# corners and libraries. The committed constraints are read, not the copy
# that the flow carried along, and the final extraction is annotated.
# make pipes the session through tee, which hides its exit code, so the
# session ends on a line of its own that the reader requires.

TIMING_TCL = r"""
source $::env(SCRIPTS_DIR)/util.tcl
source_env_var_if_exists PLATFORM_TCL
source $::env(SCRIPTS_DIR)/read_liberty.tcl

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

puts "flow: unit time [sta::unit_scale_suffix time]"
foreach corner $::env(CORNERS) {
    puts "flow: setup $corner [sta::worst_slack -corner $corner -max]"
    puts "flow: hold $corner [sta::worst_slack -corner $corner -min]"
}
# The violation counts rely on checks that a report sets up first
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "flow: max_slew [sta::max_slew_violation_count]"
puts "flow: max_capacitance [sta::max_capacitance_violation_count]"
puts "flow: max_fanout [sta::max_fanout_violation_count]"
puts "flow: antenna_nets [check_antennas]"

# Standard cells without fillers, against the core
set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set cells 0
set area  0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller]} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
puts "flow: cells $cells"
puts "flow: area_um2 $area"
puts "flow: core_um2 $core_area"
puts "flow: end"
"""

ANTENNA_LINE = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")

TIMING_KEYS = ("max_slew", "max_capacitance", "max_fanout", "antenna_nets", "cells",
               "area_um2", "core_um2")


class BenchError(RuntimeError):
    """A report is missing or unreadable, or the flow stopped."""


def stage_folder(work, kind):
    return pathlib.Path(work) / kind / PLATFORM / DESIGN / "base"


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: {text!r} is not a number") from None
    if value != value:
        raise BenchError(f"{what} is not a number")
    return value


def parse_timing(text):
    """Figures of the timing session, slacks in ns.

    Lines that start with 'flow: ' are read. Each must parse, every corner
    and count must be there once, and the session must have ended. The
    antenna count must agree with the checker's own line.
    """
    unit, slacks, counts, ended = None, {}, {}, False
    antenna_report = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        match = ANTENNA_LINE.match(raw)
        if match:
            antenna_report.append(int(match.group(1)))
        if not raw.startswith("flow: "):
            continue
        words = raw[6:].split()
        where = f"timing line {line_number}"
        if ended:
            raise BenchError(f"{where} comes after the end line")
        if words == ["end"]:
            ended = True
        elif len(words) == 3 and words[:2] == ["unit", "time"]:
            match = re.fullmatch(r"1(fs|ps|ns|us)", words[2])
            if not match or unit is not None:
                raise BenchError(f"{where}: time unit {words[2]!r}")
            unit = match.group(1)
        elif len(words) == 3 and words[0] in ("setup", "hold") and words[1] in CORNERS:
            key = (words[0], words[1])
            if key in slacks:
                raise BenchError(f"{where}: {words[0]} at {words[1]} is printed twice")
            slacks[key] = number(words[2], where)
        elif len(words) == 2 and words[0] in TIMING_KEYS:
            if words[0] in counts:
                raise BenchError(f"{where}: {words[0]} is printed twice")
            counts[words[0]] = number(words[1], where)
        else:
            raise BenchError(f"{where} cannot be parsed: {raw!r}")

    if not ended:
        raise BenchError("the timing session did not reach its end line")
    if unit is None:
        raise BenchError("the timing session printed no time unit")
    missing = [f"{check} at {corner}" for check in ("setup", "hold") for corner in CORNERS
               if (check, corner) not in slacks]
    missing += [key for key in TIMING_KEYS if key not in counts]
    if missing:
        raise BenchError(f"the timing session printed no {', '.join(missing)}")

    if antenna_report != [counts["antenna_nets"]]:
        raise BenchError(f"the antenna checker reported {antenna_report} violating nets, "
                         f"the session printed {counts['antenna_nets']:g}")

    figures = {}
    for (check, corner), value in slacks.items():
        slack_ns = value * TIME_UNITS[unit]
        if abs(slack_ns) > SLACK_LIMIT_NS:
            raise BenchError(f"{check} slack at {corner} is {value:g} {unit}: no path was timed")
        figures[f"{check}_slack_{corner}_ns"] = slack_ns
    for key in ("max_slew", "max_capacitance", "max_fanout", "antenna_nets", "cells"):
        if counts[key] < 0 or not counts[key].is_integer():
            raise BenchError(f"{key} count {counts[key]:g} is not a count")
        figures[key] = int(counts[key])
    if counts["core_um2"] <= 0:
        raise BenchError("the core has no area")
    figures["area_um2"] = counts["area_um2"]
    figures["utilisation"] = counts["area_um2"] / counts["core_um2"]
    return figures


# ---------------------------------------------------------------------------
# Routing reports
# ---------------------------------------------------------------------------

MARKER_LINES = (re.compile(r"^violation type: \S.*$"),
                re.compile(r"^\s+srcs:.*$"),
                re.compile(r"^\s+congestion information:.*$"),
                re.compile(r"^\s+comment:.*$"),
                re.compile(r"^\s+bbox = \( *-?[0-9.]+, *-?[0-9.]+ *\) - "
                           r"\( *-?[0-9.]+, *-?[0-9.]+ *\) on Layer \S+$"))


def count_drc_markers(path):
    """Markers in the detailed router's final violation report.

    Each marker opens with its type and carries one box; an empty file is
    a clean route. A line of no known form is refused.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    markers, boxes = 0, 0
    for line_number, raw in enumerate(path.read_text().splitlines(), 1):
        if not raw.strip():
            continue
        if not any(pattern.match(raw) for pattern in MARKER_LINES):
            raise BenchError(f"{path.name} line {line_number} cannot be parsed: {raw!r}")
        if raw.startswith("violation type:"):
            if boxes != markers:
                raise BenchError(f"{path.name} line {line_number}: the marker before has no box")
            markers += 1
        elif raw.lstrip().startswith("bbox"):
            boxes += 1
            if boxes != markers:
                raise BenchError(f"{path.name} line {line_number}: a box outside a marker")
    if boxes != markers:
        raise BenchError(f"{path.name}: the last marker has no box")
    return markers


def route_metric(path, key):
    """One whole-number metric of the detailed routing step."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from None
    if key not in metrics:
        raise BenchError(f"{path.name} holds no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise BenchError(f"{path.name}: {key} is {value!r}, not a count")
    return value


def routing_figures(work):
    """DRC markers after detailed routing, checked against the router's own count."""
    markers = count_drc_markers(stage_folder(work, "reports") / "5_route_drc.rpt")
    counted = route_metric(stage_folder(work, "logs") / "5_2_route.json",
                           "detailedroute__route__drc_errors")
    if markers != counted:
        raise BenchError(f"the route report holds {markers} markers, the router counted {counted}")
    return {"drc": markers}


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def combine(timing, routing):
    """Printed figures: worst slacks over both corners and the violation total."""
    figures = dict(routing)
    figures.update(timing)
    figures["antenna"] = figures.pop("antenna_nets")
    figures["violations"] = (figures["drc"] + figures["antenna"] + figures["max_slew"]
                             + figures["max_capacitance"] + figures["max_fanout"])
    for check in ("setup", "hold"):
        figures[f"{check}_slack_ns"] = min(timing[f"{check}_slack_{corner}_ns"]
                                           for corner in CORNERS)
    return figures


def check_derates(path=CONSTRAINTS):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    if not all(pattern.search(path.read_text()) for pattern in DERATES):
        raise BenchError(f"{path.name} does not set the 5 % early and late derates")


def number_text(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_flow(work, log):
    with open(log, "w") as out:
        done = subprocess.run(["bash", str(RUN_SCRIPT), str(work)], cwd=ROOT, stdout=out,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"the flow stopped with exit {done.returncode}; see {log}")
    final = stage_folder(work, "results") / "6_final.odb"
    if not final.is_file():
        raise BenchError(f"the flow ended without {final.name}")


def run_timing(work, folder):
    script = folder / "flow_timing.tcl"
    script.write_text(TIMING_TCL)
    environment = dict(os.environ, FLOW_SDC=str(CONSTRAINTS))
    done = subprocess.run(["bash", str(RUN_SCRIPT), str(work), "run", f"RUN_SCRIPT={script}",
                           "RUN_LOG_NAME_STEM=flow_timing"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "flow_timing.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the timing session stopped with exit {done.returncode}")
    errors = [line for line in done.stdout.splitlines() if line.startswith("[ERROR")]
    if errors:
        raise BenchError(f"the timing session failed: {errors[0]}")
    return parse_timing(done.stdout)


def main():
    parser = argparse.ArgumentParser(description="RX14 logic through the OpenROAD flow")
    parser.add_argument("--out", help="run folder outside signoff (default $SIGNOFF_DIR)")
    parser.add_argument("--measure-only", action="store_true",
                        help="read a flow already run in the folder instead of running it")
    args = parser.parse_args()

    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set: run under signoff or give --out")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"

    try:
        check_derates()
        if not args.measure_only:
            run_flow(work, folder / "flow.log")
        routing = routing_figures(work)
        timing = run_timing(work, folder)
        figures = combine(timing, routing)
    except (BenchError, OSError) as error:
        raise SystemExit(f"flow bench: {error}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 1)
    for name in ("violations", "setup_slack_ns", "hold_slack_ns",
                 "setup_slack_slow_ns", "setup_slack_fast_ns",
                 "hold_slack_slow_ns", "hold_slack_fast_ns",
                 "drc", "antenna", "max_slew", "max_capacitance", "max_fanout",
                 "cells", "area_um2", "utilisation", "cpu_s"):
        print(f"{name} = {number_text(figures[name])}")


if __name__ == "__main__":
    main()
