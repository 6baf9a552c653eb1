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
# Slicer offsets of the bring-up (even, odd, error slicer). The executable
# sets the other cases' offsets and prints every offset it applies, which
# the checks read. The bring-up, the error slicer at +60 mV and the
# threshold started at code 0 run at every corner's parameters, because the
# trim range and the one level follow the corner. The threshold's reach
# above the one level is tightest at ss_cold, the corner of the smallest
# DAC span. The other cases test the sequencer, so they run at the first
# corner only, as does the EQUALIZE time-out with its 65536 words.

OFFSETS_MV      = (15.0, -12.0, 9.0)
MODEL_CASES     = ("bringup", "error_offset", "threshold_far")
CORNER_CASES    = {"ss_cold": ("threshold_reach",)}
ONCE_CASES      = ("error_limit", "calfail", "reset_trim", "reset_equalize", "equalize_timeout",
                   "registers")
BRINGUP_CASES   = ("bringup", "error_offset", "error_limit", "threshold_reach", "threshold_far")
TRACE_CORNER    = "tt"
TRIM_TOLERANCE  = 1               # codes from the model's 50 % vote crossing
LMS_TOLERANCE   = 2               # codes from the model's LMS equilibrium
FAR_CODES       = 64              # threshold_far's start from the equilibrium, at least
TAP_CODES       = 64
THR_CODES       = 256
TRIM_CODES      = 128
TRIM_ZERO       = 64              # index of trim code 0
SLICERS         = ("even", "odd", "error")

# The bring-up votes 1023 words a trial, the register's default. The
# model's noise at the slicers in CAL is 10 to 55 mV rms against a trim
# step of 1 to 2 mV, and a 64-word vote scatters the trims by more than a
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


def read_table(path, key, count):
    """One table line of a model parameter file, of count values."""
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
    if margin.size != TRIM_CODES:
        raise BenchError(f"the trim table has {margin.size} codes, not {TRIM_CODES}")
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
    trim_v = read_table(par_path, "trim_v", TRIM_CODES)
    trip_0 = read_table(par_path, "thr_trip_v", THR_CODES)[0]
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


def beyond_range(trim_v, offset_v, threshold_v=0.0):
    """True when the slicer reads the same way at every trim code."""
    margin = offset_v + np.asarray(trim_v) - threshold_v
    return bool(np.all(margin > 0.0) or np.all(margin < 0.0))


def shifted_threshold(thr_trip_v, thr, residual_v):
    """Threshold code whose trip point lies residual_v above that of code thr.

    An error slicer left with residual_v of offset fires residual_v early,
    so the threshold LMS settles that much higher than the model's own
    equilibrium thr, which has neither offset nor trim. The code is
    fractional, and an end code beyond the table.
    """
    table = np.asarray(thr_trip_v)
    target = table[thr] + residual_v
    codes = np.arange(table.size, dtype=float)
    if np.any(np.diff(table) <= 0.0):
        raise BenchError("thr_trip_v does not rise with the code")
    return float(np.interp(target, table, codes))


def case_offsets(figures, case):
    """Slicer offsets (mV) that the executable printed for a case, or None."""
    names = [f"{case}_offset_{slicer}_mv" for slicer in SLICERS]
    if not all(name in figures for name in names):
        return None
    return tuple(figures[name] for name in names)


def inside_dac(code):
    """True when a fractional threshold code rounds to a code off both ends."""
    return 1 <= int(math.floor(code + 0.5)) <= THR_CODES - 2


def corner_checks(corner, figures, par_path, codes, cases=MODEL_CASES + ONCE_CASES):
    """Checks against the model: trims, LMS codes, the calibration limit."""
    failures, extra = [], {}
    trim_v = read_table(par_path, "trim_v", TRIM_CODES)
    thr_trip_v = read_table(par_path, "thr_trip_v", THR_CODES)
    lms = {"tap": codes["lms_tap"], "thr": codes["lms_thr"]}

    def found(case, names):
        return {name: figures[f"{case}_{name}"] for name in names if f"{case}_{name}" in figures}

    # Bring-ups: trims at the vote crossing, tap and threshold at the LMS
    # equilibrium, the threshold moved by the error slicer's offset that the
    # trim leaves and by any offset added after the trim
    for case in (case for case in BRINGUP_CASES if case in cases):
        what = f"{corner} {case}"
        offsets = case_offsets(figures, case)
        late = figures.get(f"{case}_late_error_mv")
        if offsets is None or late is None:
            failures.append(f"{what}: no slicer offsets printed")
            continue
        # A slicer beyond the trim range must end exactly at the end code
        trims = expected_trims(par_path, offsets)
        thresholds = (0.0, 0.0, thr_trip_v[0])
        for name, target in trims.items():
            extra[f"{case}_{name}_crossing"] = round(target, 3)
        for (name, target), offset, threshold in zip(trims.items(), offsets, thresholds):
            tolerance = 0 if beyond_range(trim_v, offset * 1e-3, threshold) else TRIM_TOLERANCE
            failures += code_failures(found(case, [name]), {name: target}, tolerance, what)
        # The error slicer beyond its range sets the STATUS bit
        error_beyond = beyond_range(trim_v, offsets[2] * 1e-3, thr_trip_v[0])
        extra[f"{case}_error_beyond_range"] = int(error_beyond)
        if case == "error_limit" and not error_beyond:
            failures.append(f"{what}: {offsets[2]:g} mV lies inside the error trim range")
        if case == "bringup" and error_beyond:
            failures.append(f"{what}: {offsets[2]:g} mV lies beyond the error trim range")
        if case == "threshold_reach" and late <= 0.0:
            failures.append(f"{what}: no offset added to the error slicer after its trim")
        bit = figures.get(f"{case}_error_limit")
        if bit != int(error_beyond):
            failures.append(f"{what}: error-trim limit bit {bit}, the trim table gives "
                            f"{int(error_beyond)}")
        target = dict(lms)
        trim = figures.get(f"{case}_trim_error")
        if trim is not None and -TRIM_ZERO <= trim < TRIM_CODES - TRIM_ZERO:
            residual = (offsets[2] + late) * 1e-3 + trim_v[int(trim) + TRIM_ZERO]
            extra[f"{case}_residual_mv"] = round(residual * 1e3, 3)
            target["thr"] = shifted_threshold(thr_trip_v, lms["thr"], residual)
            extra[f"{case}_thr_expected"] = round(target["thr"], 3)
            if not inside_dac(target["thr"]):
                failures.append(f"{what}: the threshold's equilibrium {target['thr']:.1f} "
                                f"lies at an end of the DAC's codes")
        failures += code_failures(found(case, target), target, LMS_TOLERANCE, what)
        extra[f"{case}_lms_tap"], extra[f"{case}_lms_thr"] = lms["tap"], lms["thr"]

        # The far start must leave the threshold a long way to go
        start = figures.get(f"{case}_thr_start")
        if case == "threshold_far" and (start is None or abs(start - target["thr"]) < FAR_CODES):
            failures.append(f"{what}: EQUALIZE started at threshold {start}, not {FAR_CODES} "
                            f"codes or more from {target['thr']:.1f}")

    # Calibration failure: the odd trim at the end that the offset asks for
    if "calfail" in cases:
        offsets = case_offsets(figures, "calfail")
        if offsets is None:
            failures.append(f"{corner} calfail: no slicer offsets printed")
        else:
            if not beyond_range(trim_v, offsets[1] * 1e-3):
                failures.append(f"{corner} calfail: {offsets[1]:g} mV lies inside the trim range")
            limit = expected_trims(par_path, offsets)["trim_odd"]
            extra["calfail_trim_odd_limit"] = limit
            failures += code_failures(found("calfail", ["trim_odd"]), {"trim_odd": limit}, 0,
                                      f"{corner} calfail")
            if figures.get("calfail_status") != 2:
                failures.append(f"{corner} calfail: status {figures.get('calfail_status')}, not 2")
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
    cases = MODEL_CASES + CORNER_CASES.get(corner, ()) + (ONCE_CASES if once else ())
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
    checks, extra = corner_checks(corner, figures, files["params"], codes, cases)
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
