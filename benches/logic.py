#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py  Logic bench around the model at every corner
# ---------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import resource
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]

EXECUTABLE = ROOT / "build" / "logic" / "rx14_logic"
CASE_DIR   = ROOT / "tests" / "cases" / "logic"
RESET_TEST = ROOT / "tests" / "logic" / "run_reset.sh"
CORNERS    = ("tt", "ss_hot", "ss_cold", "ff_cold")

# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------
# Slicer offsets of the bring-up (even, odd, error slicer), and the odd
# slicer offset of the calibration that cannot succeed, beyond the trim
# range. The bring-up runs at every corner's parameters. The other cases
# test the sequencer, which no corner's parameters change, so they run at
# the first corner only, as does the EQUALIZE time-out with its 65536 words.

OFFSETS_MV      = (15.0, -12.0, 9.0)
CALFAIL_ODD_MV  = 100.0
MODEL_CASES     = ("bringup",)
ONCE_CASES      = ("calfail", "reset_trim", "reset_equalize", "equalize_timeout", "registers")
TRACE_CORNER    = "tt"
TRIM_TOLERANCE  = 1               # codes from the model's 50 % vote crossing
LMS_TOLERANCE   = 2               # codes from the model's LMS equilibrium
TRIM_ZERO       = 32
CODES           = 64

# The bring-up votes 1023 words a trial, the register's default. The
# model's noise at the slicers in CAL is 10 to 55 mV rms against a 1.4 to
# 1.5 mV trim step, and a 64-word vote scatters the trims by more than a
# code, which would hide a search fault behind the noise.
BRINGUP_VOTE    = 1023

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9]+(?:\.[0-9]+)?(?:e[+-]?[0-9]+)?)$")


class BenchError(RuntimeError):
    """A part of the bench is missing, crashed or printed an unreadable line."""


# ---------------------------------------------------------------------------
# Executable output
# ---------------------------------------------------------------------------

def parse_output(text):
    """Figures, failed checks and notes of one run of the executable.

    Every line is a figure (name = number), a note or a failed check. The
    totals must be there and agree with the cases' own counts.
    """
    figures, failed, notes = {}, [], []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("note: "):
            notes.append(line[6:])
            continue
        if line.startswith("fail: "):
            failed.append(line[6:])
            continue
        match = FIGURE.match(line)
        if not match:
            raise BenchError(f"line {number} cannot be parsed: {raw!r}")
        name, value = match.group(1), float(match.group(2))
        if name in figures:
            raise BenchError(f"line {number}: {name} is printed twice")
        figures[name] = value

    for total in ("failures", "cases"):
        if total not in figures:
            raise BenchError(f"no '{total} = N' line")
    per_case = [value for name, value in figures.items() if name.endswith("_failures")]
    if sum(per_case) != figures["failures"]:
        raise BenchError(f"case failures add to {sum(per_case):g}, the total says "
                         f"{figures['failures']:g}")
    if len(per_case) != figures["cases"]:
        raise BenchError(f"{len(per_case)} cases report, the total says {figures['cases']:g}")
    if failed and figures["failures"] == 0:
        raise BenchError(f"{len(failed)} failed checks printed with 0 failures")
    return figures, failed, notes


def number_text(value):
    """A figure as printed: whole numbers in full, others to six digits."""
    return str(int(value)) if float(value).is_integer() else f"{value:.6g}"


def read_codes(path):
    """The case file of model codes: name = value lines and # comments."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    values = {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#")[0].strip()
        if not line:
            continue
        name, equal, value = (part.strip() for part in line.partition("="))
        if not equal or not name or not value:
            raise BenchError(f"{path} line {number} cannot be parsed: {raw!r}")
        values[name] = value
    needed = ("boost", "tap", "thr", "clock_phase_ps", "lms_tap", "lms_thr")
    missing = [name for name in needed if name not in values]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    try:
        codes = {name: int(values[name]) for name in needed if name != "clock_phase_ps"}
        codes["clock_phase_ps"] = float(values["clock_phase_ps"])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    return codes


def read_table(path, key, count=CODES):
    """One table line of a model parameter file."""
    for raw in pathlib.Path(path).read_text().splitlines():
        line = raw.split("#")[0]
        name, equal, value = line.partition("=")
        if equal and name.strip() == key:
            try:
                table = np.array([float(word) for word in value.split()])
            except ValueError:
                raise BenchError(f"{path}: {key} holds a word that is not a number") from None
            if table.size != count:
                raise BenchError(f"{path}: {key} has {table.size} values, not {count}")
            return table
    raise BenchError(f"{path}: no {key}")


# ---------------------------------------------------------------------------
# Expected codes
# ---------------------------------------------------------------------------

def vote_crossing(trim_v, offset_v, threshold_v=0.0):
    """Trim code where the slicer's vote crosses 50 %, as a fraction of a code.

    The slicer sees offset + trim_v(code) against its threshold, and the
    noise is symmetric, so half the votes are ones where the two are equal.
    Beyond the trim range the nearest end code is returned.
    """
    margin = offset_v + np.asarray(trim_v) - threshold_v
    codes = np.arange(margin.size) - TRIM_ZERO
    for k in range(margin.size - 1):
        if margin[k] == 0.0:
            return float(codes[k])
        if margin[k] * margin[k + 1] < 0.0:
            return float(codes[k] + margin[k] / (margin[k] - margin[k + 1]))
    if margin[-1] == 0.0:
        return float(codes[-1])
    return float(codes[int(np.argmin(np.abs(margin)))])


def expected_trims(par_path, offsets_mv):
    """Codes where each slicer's vote crosses 50 % for the offsets (mV).

    During the trim the threshold code is 0, so the error slicer's trip
    point is thr_trip_v at code 0.
    """
    trim_v = read_table(par_path, "trim_v")
    trip_0 = read_table(par_path, "thr_trip_v")[0]
    even, odd, error = (value * 1e-3 for value in offsets_mv)
    return {"trim_even": vote_crossing(trim_v, even),
            "trim_odd": vote_crossing(trim_v, odd),
            "trim_error": vote_crossing(trim_v, error, trip_0)}


def code_failures(found, expected, tolerance, what):
    """Failed checks where a found code lies more than tolerance from its expected code.

    A fractional expectation is taken at its nearest code first.
    """
    failures = []
    for name, target in expected.items():
        if name not in found:
            failures.append(f"{what}: no {name} figure")
            continue
        code = int(math.floor(target + 0.5))
        if abs(found[name] - code) > tolerance:
            failures.append(f"{what}: {name} {found[name]:g} is more than {tolerance} "
                            f"from {code}")
    return failures


def corner_checks(corner, figures, par_path, codes):
    """Checks against the model: trims, LMS codes, the calibration limit."""
    failures, extra = [], {}

    def found(case, names):
        return {name: figures[f"{case}_{name}"] for name in names if f"{case}_{name}" in figures}

    # Bring-up: trims at the vote crossing, tap and threshold at the LMS equilibrium
    trims = expected_trims(par_path, OFFSETS_MV)
    for name, target in trims.items():
        extra[f"bringup_{name}_crossing"] = round(target, 3)
    failures += code_failures(found("bringup", trims), trims, TRIM_TOLERANCE,
                              f"{corner} bringup")
    lms = {"tap": codes["lms_tap"], "thr": codes["lms_thr"]}
    extra["bringup_lms_tap"], extra["bringup_lms_thr"] = lms["tap"], lms["thr"]
    failures += code_failures(found("bringup", lms), lms, LMS_TOLERANCE, f"{corner} bringup")

    # Calibration failure: a code limit must be the end the offset asks for
    if figures.get("calfail_status") == 2:
        limit = expected_trims(par_path, (0.0, CALFAIL_ODD_MV, 0.0))["trim_odd"]
        extra["calfail_trim_odd_limit"] = limit
        failures += code_failures(found("calfail", ["trim_odd"]), {"trim_odd": limit}, 0,
                                  f"{corner} calfail")
    return failures, extra


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def case_files(corner):
    files = {"params": CASE_DIR / f"{corner}.par", "pulse": CASE_DIR / f"{corner}_pulse.txt",
             "codes": CASE_DIR / f"{corner}_codes.txt"}
    for path in files.values():
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return files


def run_corner(executable, corner, folder, once):
    files = case_files(corner)
    codes = read_codes(files["codes"])
    cases = MODEL_CASES + (ONCE_CASES if once else ())
    command = [str(executable), "--params", str(files["params"]), "--pulse", str(files["pulse"]),
               "--boost", str(codes["boost"]), "--tap", str(codes["tap"]),
               "--thr", str(codes["thr"]), "--phase-ps", f"{codes['clock_phase_ps']:.4f}",
               "--offsets-mv", ",".join(f"{value:g}" for value in OFFSETS_MV),
               "--vote", str(BRINGUP_VOTE),
               "--cases", ",".join(cases)]
    if corner == TRACE_CORNER:
        command += ["--trace", str(folder / f"training_{corner}.txt")]
    log = folder / f"logic_{corner}.log"
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{corner}: the executable stopped with exit {done.returncode}: "
                         f"{done.stderr.strip()[-300:]}")
    figures, failed, notes = parse_output(done.stdout)
    checks, extra = corner_checks(corner, figures, files["params"], codes)
    return figures, failed, checks, notes, extra


def run_reset_test(folder):
    if not RESET_TEST.is_file():
        raise BenchError(f"{RESET_TEST} is missing")
    out = folder / "reset"
    done = subprocess.run(["bash", str(RESET_TEST), str(out)], cwd=ROOT, capture_output=True,
                          text=True)
    (folder / "reset_test.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the reset test stopped with exit {done.returncode}: "
                         f"{done.stderr.strip()[-300:]}")
    lines = [line.strip() for line in done.stdout.splitlines() if line.strip()]
    if len(lines) != 1:
        raise BenchError(f"the reset test printed {len(lines)} lines, not one")
    match = FIGURE.match(lines[0])
    if not match or match.group(1) != "unknown_outputs" or "." in match.group(2):
        raise BenchError(f"the reset test printed {lines[0]!r}")
    return int(match.group(2))


def main():
    parser = argparse.ArgumentParser(description="RX14 logic bench")
    parser.add_argument("--out", help="run folder outside signoff (default $SIGNOFF_DIR)")
    parser.add_argument("--executable", default=str(EXECUTABLE),
                        help="Verilator build of the bench (default build/logic/rx14_logic)")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="model corners, comma-separated (default all four)")
    args = parser.parse_args()

    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set: run under signoff or give --out")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corners = args.corners.split(",")
    if any(corner not in CORNERS for corner in corners):
        raise SystemExit(f"corners are {', '.join(CORNERS)}")

    try:
        executable = pathlib.Path(args.executable).resolve()
        if not executable.is_file():
            raise BenchError(f"{executable} is missing; build it with 'make logic'")
        for corner in corners:
            case_files(corner)
        results = {corner: run_corner(executable, corner, folder, once=index == 0)
                   for index, corner in enumerate(corners)}
        unknown = run_reset_test(folder)
    except (BenchError, OSError) as error:
        raise SystemExit(f"logic bench: {error}")

    failures, cases = 0, 0
    for corner, (figures, failed, checks, notes, extra) in results.items():
        for line in failed + checks:
            print(f"failed check at {corner}: {line}")
        for name, value in list(figures.items()) + list(extra.items()):
            if name not in ("failures", "cases"):
                print(f"{corner}_{name} = {number_text(value)}")
        failures += int(figures["failures"]) + len(checks)
        cases += int(figures["cases"])
    for note in results[corners[0]][3]:
        print(f"note: {note}")

    cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"cpu_s = {cpu_s:.1f}")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
