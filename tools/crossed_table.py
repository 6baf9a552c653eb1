#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossed_table.py  block figures at the crossed corners, judged
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

CONFIG    = Path("crossed/crossed.toml")
LEFT_OUT  = Path("crossed/left_out.txt")
ROW_FILES = [Path("signoff/lane.toml")]

# The tap copy of a deck prints the same figures as the deck itself, so it is
# judged by the rows that read the original.
JUDGED_AS = {"dfe_loop_tap": "dfe_loop"}

# A measure may trail its trig and targ times. Anything else after the number
# (ngspice's "Stack = 0 bytes.") is no figure.
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s*$|\s+\S+\s*=)")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# ngspice can stop early and still exit 0. A singular matrix warned about
# while the operating point is stepped is no failure, so only errors count.
ABORTS = re.compile(r"^\s*(error|fatal)\b|aborted|interrupted|timestep too small"
                    r"|unknown subckt", re.IGNORECASE)


class TableError(Exception):
    pass


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

@dataclass
class Row:
    name:    str
    figure:  str
    low:     float | None = None
    high:    float | None = None
    unit:    str = ""
    stretch: bool = False
    at:      dict = field(default_factory=dict)
    corners: list = field(default_factory=list)

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"min {self.low:g}{unit}"
        return f"max {self.high:g}{unit}"

    def meets(self, value):
        if math.isnan(value):
            return False
        if self.low is not None and value < self.low:
            return False
        if self.high is not None and value > self.high:
            return False
        return True


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise TableError(f"{path}: missing")
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}")


def read_rows(paths, root=Path(".")):
    rows, seen = [], set()
    pending = list(paths)
    while pending:
        path = pending.pop(0)
        if path in seen:
            continue
        seen.add(path)
        data = load_toml(root / path)
        include = data.get("include", [])
        pending.extend(Path(item) for item in ([include] if isinstance(include, str) else include))
        for spec in data.get("spec", []):
            if "min" not in spec and "max" not in spec:
                raise TableError(f"{path}: row {spec.get('name')} has no limit")
            rows.append(Row(name=spec["name"], figure=spec["figure"],
                            low=spec.get("min"), high=spec.get("max"),
                            unit=spec.get("unit", ""), stretch=spec.get("stretch", False),
                            at=spec.get("at", {}), corners=spec.get("corners", [])))
    return rows


def rows_for(rows, figure, params):
    """Rows that read the figure under these parameters. A row narrowed to
    named corners names locked corners only, so it is left out here."""
    chosen = []
    for row in rows:
        if row.figure != figure or row.corners:
            continue
        if all(_same(params.get(key), value) for key, value in row.at.items()):
            chosen.append(row)
    return chosen


def _same(have, want):
    if isinstance(want, list):
        return any(_same(have, item) for item in want)
    try:
        return have is not None and math.isclose(float(have), float(want), rel_tol=1e-9)
    except (TypeError, ValueError):
        return str(have) == str(want)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

@dataclass
class Run:
    label:    str
    bench:    str
    crossing: str
    at:       dict
    folder:   Path
    figures:  dict = field(default_factory=dict)
    params:   dict = field(default_factory=dict)
    heading:  str = ""
    cpu_s:    float | None = None
    finished: str = ""
    problem:  str = ""


def parse_plan(text):
    plan = []
    for item in text.split():
        parts = item.split(":")
        if len(parts) not in (2, 3) or not all(parts):
            raise TableError(f"run {item!r} is not LABEL:BENCH or LABEL:BENCH:PARAM=VALUE")
        at = {}
        if len(parts) == 3:
            for pair in parts[2].split(","):
                key, sep, value = pair.partition("=")
                if not sep or not key or not value:
                    raise TableError(f"run {item!r}: {pair!r} is not PARAM=VALUE")
                at[key] = value
        plan.append((parts[0], parts[1], at))
    if not plan:
        raise TableError("no runs given")
    return plan


def parse_log(text):
    """Figures printed as name = number, in order. A name printed more than
    once keeps every value."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.group(1), match.group(2)
        word = word.rstrip(",")
        if NUMBER.match(word):
            figures.setdefault(name, []).append(float(word))
        elif word.lower() in ("nan", "-nan", "inf", "-inf", "failed"):
            figures.setdefault(name, []).append(float("nan"))
    return figures


def log_problem(text):
    for line in text.splitlines():
        if ABORTS.search(line):
            return f"log reports: {line.strip()[:80]}"
    return ""


def parse_deck_header(text):
    params, heading = {}, ""
    for line in text.splitlines():
        if line.startswith("* run at"):
            heading = line[len("* run at"):].strip()
        match = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            params[match.group(1)] = match.group(2)
        match = re.match(r"^\.temp\s+(\S+)", line)
        if match:
            params["temp"] = match.group(1)
    return params, heading


def parse_cpu(path):
    """GNU time output: an exit status line on failure, then user and system
    seconds."""
    if not path.is_file():
        return None, "no CPU time record, so the run never finished"
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    status = next((line for line in lines if "exited with non-zero status" in line
                   or "terminated by signal" in line), "")
    try:
        user, system = (float(word) for word in lines[-1].split())
    except (IndexError, ValueError):
        return None, f"{path}: unreadable CPU time"
    return user + system, (f"signoff sim {status.lower().replace('command ', '')}" if status else "")


def run_folder(spec, crossing, at):
    """signoff sim names a run by its corner, followed by each --at setting
    (x1_tap_code_63.0)."""
    if not at:
        return spec / crossing, ""
    found = sorted(spec.glob(f"{crossing}_*")) if spec.is_dir() else []
    if len(found) == 1:
        return found[0], ""
    return spec / crossing, f"{len(found)} run folders for {crossing} with settings under {spec}"


def load_run(results, label, bench, crossing, at):
    folder, problem = run_folder(results / label / crossing / "spec" / bench, crossing, at)
    run = Run(label=label, bench=bench, crossing=crossing, at=at, folder=folder)
    record = results / label / f"{crossing}.cpu"
    if not record.is_file() and not (results / label / crossing).is_dir():
        run.problem = "not run"
        return run
    run.cpu_s, run.problem = parse_cpu(record)
    run.problem = run.problem or problem
    if record.is_file():
        stamp = datetime.fromtimestamp(record.stat().st_mtime, timezone.utc)
        run.finished = stamp.strftime("%Y-%m-%d %H:%M")

    log = run.folder / "run.log"
    deck = run.folder / "run.sp"
    if not log.is_file():
        run.problem = run.problem or "no run.log"
        return run
    text = log.read_text(errors="replace")
    run.figures = parse_log(text)

    # A deck's post script prints the figures it judges into post.log
    post = run.folder / "post.log"
    if post.is_file():
        more = post.read_text(errors="replace")
        for name, values in parse_log(more).items():
            run.figures.setdefault(name, []).extend(values)
        text += "\n" + more
    if deck.is_file():
        run.params, run.heading = parse_deck_header(deck.read_text(errors="replace"))
    reported = log_problem(text)
    if reported and run.problem:
        run.problem = f"{run.problem}, {reported}"
    run.problem = run.problem or reported
    if not run.figures and not run.problem:
        run.problem = "run.log holds no figure"
    for key, value in at.items():
        if not _same(run.params.get(key), value):
            run.problem = run.problem or f"deck has {key} = {run.params.get(key)}, not {value}"
    return run


# ---------------------------------------------------------------------------
# Judging
# ---------------------------------------------------------------------------

@dataclass
class Line:
    bench:    str
    crossing: str
    figure:   str
    value:    str
    row:      str
    verdict:  str
    folder:   str


def fmt(value):
    if math.isnan(value):
        return "nan"
    return f"{value:.4g}"


def judge(runs, rows):
    """One line a figure and run, plus the failures. A figure that another
    crossing of the same bench printed and this one did not is missing."""
    lines, failures = [], []
    names = {}
    for run in runs:
        names.setdefault(run.label, [])
        for name in run.figures:
            if name not in names[run.label]:
                names[run.label].append(name)

    for run in runs:
        shown = run.label if not run.at else \
            run.bench + " (" + ", ".join(f"{k} {v}" for k, v in run.at.items()) + ")"
        folder = str(run.folder)
        if run.problem:
            lines.append(Line(shown, run.crossing, "(run)", "", "", f"failed: {run.problem}", folder))
            failures.append(f"{shown} at {run.crossing}: {run.problem}")
            continue
        judged = JUDGED_AS.get(run.bench, run.bench)
        params = dict(run.params)
        params.update(run.at)
        for name in names[run.label]:
            values = run.figures.get(name)
            row_list = rows_for(rows, f"{judged}.{name}", params)
            row_text = "; ".join(f"{row.name} ({row.limit_text()})" for row in row_list)
            if values is None:
                lines.append(Line(shown, run.crossing, name, "", row_text, "missing", folder))
                failures.append(f"{shown} at {run.crossing}: {name} not printed")
                continue
            value_text = fmt(values[0]) if len(values) == 1 else \
                f"{fmt(min(values))} to {fmt(max(values))} ({len(values)} values)"
            if any(math.isnan(value) for value in values):
                lines.append(Line(shown, run.crossing, name, value_text, row_text, "not a number", folder))
                failures.append(f"{shown} at {run.crossing}: {name} is not a number")
                continue
            if not row_list:
                lines.append(Line(shown, run.crossing, name, value_text, "", "no row", folder))
                continue
            missed = [row for row in row_list if not all(row.meets(value) for value in values)]
            if not missed:
                verdict = "meets"
            elif all(row.stretch for row in missed):
                verdict = "misses (stretch)"
            else:
                verdict = "MISSES"
                failures.append(f"{shown} at {run.crossing}: {name} = {value_text} misses "
                                + ", ".join(row.name for row in missed if not row.stretch))
            lines.append(Line(shown, run.crossing, name, value_text, row_text, verdict, folder))
    return lines, failures


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

def rst_table(header, body):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(cells) for cells in body] + [rule])


def read_left_out(path):
    if not path.is_file():
        raise TableError(f"{path}: missing")
    left = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.strip()
        if not text or text.startswith("#"):
            continue
        bench, _, reason = text.partition(" ")
        if not reason.strip():
            raise TableError(f"{path}:{number}: no reason for {bench}")
        left.append((bench, reason.strip()))
    return left


def write_doc(path, crossings, runs, lines, failures, left_out, command):
    corner_rows = []
    for name, corner in crossings.items():
        params = corner.get("params", {})
        corner_rows.append([name, corner["process"], f"{corner['vdd']:.3f}", corner["temp"],
                            f"{params.get('res_scale', 1):.2f}", f"{params.get('cap_scale', 1):.2f}"])
    cpu_rows = [[r.label, r.crossing, "" if r.cpu_s is None else f"{r.cpu_s:.1f}", r.finished,
                 str(r.folder)] for r in runs]
    total = sum(r.cpu_s or 0.0 for r in runs)

    judged, order = {}, []
    for l in lines:
        if not l.row:
            continue
        key = (l.bench, l.figure, l.row)
        if key not in judged:
            judged[key] = {}
            order.append(key)
        mark = "" if l.verdict == "meets" else f" ({l.verdict})"
        judged[key][l.crossing] = f"{l.value}{mark}"
    failed = {(l.bench, l.crossing): "not run" if l.verdict.endswith("not run") else "run failed"
              for l in lines if l.figure == "(run)"}
    summary = [[bench, figure, row]
               + [judged[(bench, figure, row)].get(name, failed.get((bench, name), "not printed"))
                  for name in crossings]
               for bench, figure, row in order]

    text = [
        ".. Generated by tools/crossed_table.py from the runs under build/crossed",
        f".. ({command}). Do not edit: run ``make crossed`` again.",
        "",
        "=====================",
        "Crossed Corner Runs",
        "=====================",
        "",
        "1 Crossings",
        "===========",
        "",
        "The locked corners pair each process with one end of the supply,",
        "temperature and passive ranges. The crossings below are other ends that",
        "the ranges allow. Each block bench runs once at each, on the schematic,",
        "with wire_scale 1.0, a 50 % bench clock and no skew.",
        "",
        rst_table(["Crossing", "Process", "VDD (V)", "T (C)", "res_scale", "cap_scale"], corner_rows),
        "",
        "2 Rows",
        "======",
        "",
        "The figures that a row of the lane configuration reads are summarized",
        "below. A row narrowed to named corners, or one taken at other parameters",
        "(doubled wire loads), is not applied. The tap copy of the tap loop deck",
        "is judged by the rows of the tap loop bench.",
        "",
        rst_table(["Bench", "Figure", "Row"] + list(crossings), summary) if summary
        else "No row reads a figure of these runs.",
        "",
        "3 Figures",
        "=========",
        "",
        "Every figure that each run printed is listed below.",
        "",
        rst_table(["Bench", "Crossing", "Figure", "Value", "Row", "Verdict"],
                  [[l.bench, l.crossing, l.figure, l.value, l.row, l.verdict] for l in lines]),
        "",
        "4 Failures",
        "==========",
        "",
    ]
    if failures:
        text.append("The following failed or missed a row.")
        text.append("")
        text.extend(f"- {item}" for item in failures)
    else:
        text.append("No run failed and no figure missed a row.")
    text += ["", "5 Benches Not Run", "=================", ""]
    if left_out:
        text.append("The following benches were not run at the crossings.")
        text.append("")
        text.append(rst_table(["Bench", "Reason"], [[b, r] for b, r in left_out]))
    else:
        text.append("Every block bench was run.")
    text += ["", "6 Runs", "======", "",
             f"Each run and its CPU time are listed below, {total / 60:.1f} CPU minutes in all.",
             "", rst_table(["Run", "Crossing", "CPU (s)", "Finished (UTC)", "Folder"], cpu_rows), ""]
    path.write_text("\n".join(text) + "\n")


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def build(results, output, plan_text, crossing_text, root=Path(".")):
    config = load_toml(root / CONFIG)
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    benches = [bench["name"] for bench in config.get("bench", [])]
    rows = read_rows(ROW_FILES, root)
    left_out = read_left_out(root / LEFT_OUT)

    plan = parse_plan(plan_text)
    crossings = crossing_text.split()
    if not crossings:
        raise TableError("no crossings given")
    for name in crossings:
        if name not in corners:
            raise TableError(f"crossing {name} is not a corner of {CONFIG}")
    for _, bench, _ in plan:
        if bench not in benches:
            raise TableError(f"bench {bench} is not in {CONFIG}")

    failures = []
    planned = {bench for _, bench, _ in plan}
    left_names = {bench for bench, _ in left_out}
    for bench in benches:
        if bench not in planned and bench not in left_names:
            failures.append(f"{bench}: in {CONFIG} but neither run nor listed in {LEFT_OUT}")

    runs = [load_run(results, label, bench, crossing, at)
            for label, bench, at in plan for crossing in crossings]
    lines, judged_failures = judge(runs, rows)
    failures += judged_failures
    write_doc(output, {name: corners[name] for name in crossings}, runs, lines,
              failures, left_out, "make crossed")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the block benches at the crossed corners")
    parser.add_argument("results", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--runs", required=True, help="LABEL:BENCH[:PARAM=VALUE] items")
    parser.add_argument("--crossings", required=True)
    args = parser.parse_args(argv)
    try:
        failures = build(args.results, args.output, args.runs, args.crossings)
    except TableError as error:
        print(f"crossed_table: {error}", file=sys.stderr)
        return 2
    for item in failures:
        print(f"crossed_table: {item}", file=sys.stderr)
    print(f"crossed_table: wrote {args.output}, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
