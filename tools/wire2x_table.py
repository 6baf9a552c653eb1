#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# wire2x_table.py  margins at single and doubled wire loads
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = Path("signoff/lane.toml")

LEFT_OUT = {
    "channel": "its deck holds the board trace and pad models and no wire load",
    "logic":   "it simulates register-transfer code, with no wire load",
    "flow":    "it places and routes the logic, whose wires the router draws",
}

# Figures shown beside the rows' own, in table order. Each row's figure for
# a swept bench is added at the end of its group when not named here.
GROUPS = [
    ("Lane on transistors",
     "The lane bench runs PRBS7 through the channel and the transistor lane on "
     "the codes of the logic, trained on the model fitted in the same run.", [
        ("lane", "errors", "schematic"),
        ("lane", "bits", "schematic"),
        ("lane", "eye_mv", "schematic"),
        ("lane", "eye_ui", "schematic"),
        ("lane", "eye_sample_mv", "schematic"),
        ("lane", "eye_centre_ui", "schematic"),
        ("lane", "err_ratio", "schematic"),
        ("lane", "one_level_margin_mv", "schematic"),
        ("lane", "energy_pj", "schematic"),
        ("lane", "model_lane_eye_mv", "model"),
        ("lane", "model_error_pct", "model"),
        ("lane", "clock_phase_ps", "model"),
        ("lane", "logic_boost", "logic"),
        ("lane", "logic_tap", "logic"),
        ("lane", "logic_thr", "logic"),
        ("lane", "logic_trim_even", "logic"),
        ("lane", "logic_trim_odd", "logic"),
        ("lane", "logic_trim_error", "logic"),
        ("lane", "logic_status", "logic"),
    ]),
    ("Blocks on transistors",
     "Each block bench loads its block with the next stage and its wire loads.", [
        ("ctle", "peaking_db", "schematic"),
        ("ctle", "dc_gain_db", "schematic"),
        ("ctle", "peak_freq_ghz", "schematic"),
        ("gain", "bw_ghz", "schematic"),
        ("gain", "peaking_db", "schematic"),
        ("gain", "midband_gain_db", "schematic"),
        ("gain", "dcoc_corner_mhz", "schematic"),
        ("dfe_loop", "loop_ps", "schematic"),
        ("dfe_loop", "margin_ps", "schematic"),
        ("dfe_loop", "tap_step_mv", "schematic"),
        ("clk_buf", "skew_ps", "schematic"),
        ("clk_buf", "duty_pct", "schematic"),
        ("clk_buf", "delay_ps", "schematic"),
        ("deser", "word_errors", "schematic"),
        ("deser", "setup_ps", "schematic"),
        ("deser", "hold_ps", "schematic"),
        ("slicer", "trim_step_max_mv", "schematic"),
        ("slicer", "trim_monotonic", "schematic"),
        ("slicer", "trim_min_mv", "schematic"),
        ("slicer", "trim_max_mv", "schematic"),
        ("slicer", "tcq_ps", "schematic"),
        ("thr", "trip_over_one", "schematic"),
        ("thr", "trip_min_mv", "schematic"),
        ("thr", "trip_monotonic", "schematic"),
        ("thr", "trip_step_max_mv", "schematic"),
        ("cal_step", "settle_us", "schematic"),
        ("cal_step", "tau_us", "schematic"),
    ]),
    ("Model on block parameters",
     "The model bench fits the receiver model to block benches of its own run "
     "and chooses the codes and clock phase on it.", [
        ("model", "eye_mv", "model"),
        ("model", "eye_ui", "model"),
        ("model", "margin_ui", "model"),
        ("model", "boost", "model"),
        ("model", "tap", "model"),
        ("model", "thr", "model"),
    ]),
    ("Mismatch residuals",
     "The offset loop, slicer offset and CAL leak benches run at every corner, "
     "the first two over 20 fixed mismatch seeds.", [
        ("dcoc", "residual_mv", "schematic"),
        ("dcoc", "corner_mhz", "schematic"),
        ("dcoc", "corner_min_mhz", "schematic"),
        ("dcoc", "seeds", "schematic"),
        ("offset", "residual_mv", "schematic"),
        ("offset", "residual_tap0_mv", "schematic"),
        ("offset", "residual_tap63_mv", "schematic"),
        ("offset", "residual_tap24_mv", "schematic"),
        ("offset", "residual_tap48_mv", "schematic"),
        ("offset", "share_tap_sigma_mv", "schematic"),
        ("offset", "share_cal_sigma_mv", "schematic"),
        ("offset", "trim_at_limit_data", "schematic"),
        ("offset", "trim_at_limit_error", "schematic"),
        ("offset", "seeds", "schematic"),
        ("cal_leak", "leak_mvpp", "schematic"),
    ]),
]

# The bench clock that every lane run holds to
PLAIN = {"clock_duty": 0.5, "clock_skew_ps": 0.0}

FALL_LIMIT = 0.25

# A measure may trail its trig and targ times. Anything else after the number
# (ngspice's "Stack = 0 bytes.") is no figure.
FIGURE  = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s*$|\s+\S+\s*=)")
NUMBER  = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
NOT_NUMBER = ("nan", "-nan", "inf", "-inf", "failed")
PARAM   = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$")


class TableError(Exception):
    pass


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

@dataclass
class Row:
    name:    str
    figure:  str
    low:     float | None
    high:    float | None
    unit:    str
    corners: list
    at:      dict

    def applies(self, corner):
        if self.corners and corner not in self.corners:
            return False
        return all(key == "wire_scale" or _same(PLAIN.get(key), value)
                   for key, value in self.at.items())


@dataclass
class Limit:
    low:   float | None
    high:  float | None
    unit:  str
    names: list

    def text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"min {self.low:g}{unit}"
        return f"max {self.high:g}{unit}"

    def margin(self, value):
        """Distance inside the limit, negative outside it."""
        sides = []
        if self.low is not None:
            sides.append(value - self.low)
        if self.high is not None:
            sides.append(self.high - value)
        return min(sides)


def _same(have, want):
    try:
        return have is not None and math.isclose(float(have), float(want), rel_tol=1e-9, abs_tol=1e-12)
    except (TypeError, ValueError):
        return str(have) == str(want)


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise TableError(f"{path}: missing")
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}")


def read_config(path, root):
    """Benches and rows of the configuration and every file it includes."""
    benches, rows = {}, []
    pending, seen = [Path(path)], set()
    while pending:
        current = pending.pop(0)
        if current in seen:
            continue
        seen.add(current)
        data = load_toml(root / current)
        include = data.get("include", [])
        pending.extend(Path(item) for item in ([include] if isinstance(include, str) else include))
        for bench in data.get("bench", []):
            benches[bench["name"]] = "deck" if "deck" in bench else "command"
        for spec in data.get("spec", []):
            if "min" not in spec and "max" not in spec:
                raise TableError(f"{current}: row {spec.get('name')} has no limit")
            rows.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"),
                            spec.get("unit", ""), spec.get("corners", []), spec.get("at", {})))
    return benches, rows


def limit_for(rows, figure, corner):
    """The tightest bound of every row that reads the figure at the corner."""
    chosen = [row for row in rows if row.figure == figure and row.applies(corner)]
    if not chosen:
        return None
    lows = [row.low for row in chosen if row.low is not None]
    highs = [row.high for row in chosen if row.high is not None]
    return Limit(max(lows) if lows else None, min(highs) if highs else None,
                 chosen[0].unit, [row.name for row in chosen])


# ---------------------------------------------------------------------------
# Logs
# ---------------------------------------------------------------------------

def parse_log(text, where):
    """Figures printed as name = number. A name printed twice or a value
    that is no number is refused."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.group(1), match.group(2).rstrip(",")
        if NUMBER.match(word):
            value = float(word)
        elif word.lower() in NOT_NUMBER:
            value = math.nan
        else:
            raise TableError(f"{where}:{number}: garbled figure line {line.strip()[:60]!r}")
        if name in figures:
            raise TableError(f"{where}:{number}: {name} printed twice")
        figures[name] = value
    return figures


def read_params(path):
    params = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PARAM.match(line.strip())
        if match:
            params[match.group(1)] = match.group(2)
    return params


@dataclass
class Run:
    bench:   str
    corner:  str
    scale:   float
    folder:  Path | None = None
    figures: dict = field(default_factory=dict)
    problem: str = ""
    cpu_s:   float | None = None
    wall_s:  float | None = None
    commit:  str = ""
    changes: list = field(default_factory=list)
    missed:  bool = False


def read_folder(run, kind):
    """Figures of one run folder, checked against its wire loads and clock."""
    log = run.folder / ("run.log" if kind == "deck" else "command.log")
    header = run.folder / ("run.sp" if kind == "deck" else "header.spice")
    if not log.is_file():
        run.problem = f"no {log.name} in {run.folder}"
        return
    if not header.is_file():
        run.problem = f"no {header.name} in {run.folder}"
        return
    params = read_params(header)
    wanted = {"wire_scale": run.scale} | PLAIN
    for key, value in wanted.items():
        if not _same(params.get(key), value):
            run.problem = f"{header.name} sets {key} = {params.get(key)}, not {value:g}"
            return
    try:
        run.figures = parse_log(log.read_text(errors="replace"), log)
        post = run.folder / "post.log"
        if kind == "deck" and post.is_file():
            more = parse_log(post.read_text(errors="replace"), post)
            twice = sorted(set(more) & set(run.figures))
            if twice:
                raise TableError(f"{post}: {twice[0]} printed by the deck and its post script")
            run.figures.update(more)
    except TableError as error:
        run.problem = str(error)
        return
    if not run.figures:
        run.problem = f"{log.name} holds no figure"


def load_base(base, bench, corner, kind):
    """A run of the sign-off folder, named by its corner alone."""
    run = Run(bench, corner, 1.0, base / "spec" / bench / corner)
    if not run.folder.is_dir():
        run.problem = "not run"
        return run
    read_folder(run, kind)
    return run


def parse_cpu(path):
    """GNU time output: an exit status line on failure, then user, system
    and elapsed seconds."""
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if any("terminated by signal" in line for line in lines):
        raise TableError(f"{path}: {lines[0]}")
    try:
        words = [float(word) for word in lines[-1].split()]
    except (IndexError, ValueError):
        raise TableError(f"{path}: unreadable CPU time")
    if len(words) not in (2, 3):
        raise TableError(f"{path}: unreadable CPU time")
    return words[0] + words[1], (words[2] if len(words) == 3 else None)


def load_sweep(results, bench, corner, kind):
    """A run of the sweep: its folder under BENCH/CORNER/spec/BENCH, named by
    the corner and each setting, and the records that make keeps beside it."""
    stem = results / bench / corner
    run = Run(bench, corner, 2.0)
    records = [stem.with_suffix(suffix) for suffix in (".cpu", ".out", ".failed")]
    if not stem.is_dir() and not any(path.is_file() for path in records):
        run.problem = "not run"
        return run

    commit = stem.with_suffix(".commit")
    if commit.is_file():
        lines = [line.strip() for line in commit.read_text().splitlines() if line.strip()]
        run.commit = lines[0] if lines else ""
        run.changes = lines[1:]

    cpu = stem.with_suffix(".cpu")
    if not cpu.is_file():
        run.problem = "no CPU time record, so the run never finished"
        return run
    try:
        run.cpu_s, run.wall_s = parse_cpu(cpu)
    except TableError as error:
        run.problem = str(error)
        return run
    run.missed = "non-zero status" in cpu.read_text()

    failed = stem.with_suffix(".failed")
    if failed.is_file():
        said = failed.read_text().strip() or "failed"
        run.problem = f"{said}, see {bench}/{corner}.out"
        return run

    found = sorted((stem / "spec" / bench).glob(f"{corner}_*")) if stem.is_dir() else []
    found = [path for path in found if "wire_scale_2.0" in path.name]
    if len(found) != 1:
        run.problem = f"{len(found)} run folders with wire_scale 2.0 under {stem / 'spec' / bench}"
        return run
    run.folder = found[0]
    read_folder(run, kind)
    return run


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

@dataclass
class Line:
    figure:  str
    source:  str
    corner:  str
    rows:    str
    limit:   str
    base:    str
    doubled: str
    change:  str
    margin1: str
    margin2: str
    percent: str
    mark:    str


def fmt(value):
    if math.isnan(value):
        return "nan"
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def signed(value):
    return fmt(value) if value < 0 or fmt(value) == "0" else "+" + fmt(value)


def value_text(run, name):
    if run.problem:
        return "not run" if run.problem == "not run" else "run failed"
    if name not in run.figures:
        return "missing"
    return fmt(run.figures[name])


def compare(figure, source, corner, limit, base, doubled):
    """One line of the table. Margins and marks only where both runs gave
    a number and a row reads the figure."""
    bench, name = figure.split(".", 1)
    one, two = value_text(base, name), value_text(doubled, name)
    line = Line(figure, source, corner, ", ".join(limit.names) if limit else "",
                limit.text() if limit else "", one, two, "", "", "", "", "")
    numbers = [run.figures.get(name) for run in (base, doubled)]
    if any(run.problem for run in (base, doubled)) or any(value is None or math.isnan(value)
                                                        for value in numbers):
        return line
    first, second = numbers
    line.change = signed(second - first)
    if limit is None:
        return line
    margin1, margin2 = limit.margin(first), limit.margin(second)
    line.margin1, line.margin2 = fmt(margin1), fmt(margin2)
    marks = []
    if margin1 != 0:
        fall = (margin1 - margin2) / abs(margin1)
        percent = round(-100.0 * fall, 1)
        line.percent = f"{percent:+.1f}" if percent else "0.0"
        if fall > FALL_LIMIT:
            marks.append("falls")
    if margin2 < 0:
        marks.append("below")
    line.mark = ", ".join(marks)
    return line


def problems(figure, corner, base, doubled):
    bench, name = figure.split(".", 1)
    found = []
    for label, run in (("1x", base), ("2x", doubled)):
        if run.problem:
            continue
        if name not in run.figures:
            found.append(f"{figure} at {corner} {label}: not printed")
        elif math.isnan(run.figures[name]):
            found.append(f"{figure} at {corner} {label}: not a number")
    return found


def select(benches, rows, swept, chosen):
    """Figures in table order, each row's figure of a swept bench included."""
    groups = [(title, intro, [(bench, name, source) for bench, name, source in items if bench in swept])
              for title, intro, items in chosen]
    named = {(bench, name) for _, _, items in groups for bench, name, _ in items}
    home = {bench: index for index, (_, _, items) in enumerate(groups) for bench, _, _ in items}
    for row in rows:
        bench, _, name = row.figure.partition(".")
        if bench in swept and (bench, name) not in named:
            if bench not in home:
                raise TableError(f"row {row.name} reads {row.figure}, whose bench has no group")
            groups[home[bench]][2].append((bench, name, "model" if bench == "model" else "schematic"))
            named.add((bench, name))
    for bench in swept:
        if bench not in benches:
            raise TableError(f"bench {bench} is not in the configuration")
    return groups


def rst_table(header, body):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(cells) for cells in body] + [rule])


def describe_sweep(runs):
    commits = sorted({run.commit for run in runs if run.commit})
    if not commits:
        return "make wire2x (commit not recorded) (schematic)"
    text = "make wire2x at commit" + ("s " if len(commits) > 1 else " ") + ", ".join(commits)
    if any(run.changes for run in runs):
        text += " with local changes"
    return text + " (schematic)"


def paragraph(*sentences):
    return textwrap.fill(" ".join(sentences), width=76, break_on_hyphens=False)


def write_doc(path, base_name, sweep_name, groups, lines, runs, failures, swept):
    marked = [line for line in lines if line.mark]
    cpu = sum(run.cpu_s or 0.0 for run in runs)
    wall = sum(run.wall_s or 0.0 for run in runs)
    header = ["Figure", "Source", "Corner", "Row", "Limit", "1x", "2x", "Change",
              "Margin 1x", "Margin 2x", "Margin (%)", "Mark"]

    text = [
        ".. Generated by tools/wire2x_table.py from the runs under build/wire2x and",
        f".. the {base_name}. Do not edit: run ``make wire2x`` again.",
        "",
        "=========================",
        "Doubled Wire Load Margins",
        "=========================",
        "",
        "1 Runs",
        "======",
        "",
        paragraph("No analog block is drawn, so every estimated wire load is doubled to",
                  "stand in for its layout (wire_scale 2.0, so 0.3 fF local, 2 fF between",
                  "blocks and 6 fF on clocks). Each bench that carries wire loads runs once",
                  "at each corner with a 50 % bench clock and no skew."),
        "",
        paragraph(f"The 1x column is the {base_name} (schematic), at wire_scale 1.0.",
                  f"The 2x column is {sweep_name}, at wire_scale 2.0.",
                  "A source of model marks a figure of the receiver model fitted to the",
                  "block benches of that run, and logic marks a code that the logic",
                  "reached when trained on that model."),
        "",
        paragraph("A margin is the distance inside the tightest row that reads the figure",
                  "at that corner, and is negative outside it. Its change is a share of",
                  "the margin at 1x. A margin is marked below when it lies outside its",
                  "limit at 2x, and falls when it shrinks by more than",
                  f"{FALL_LIMIT * 100:.0f} % of its size at 1x."),
        "",
        "2 Margins",
        "=========",
        "",
    ]
    for number, (title, intro, items) in enumerate(groups, 1):
        names = {f"{bench}.{name}" for bench, name, _ in items}
        body = [[line.figure, line.source, line.corner, line.rows, line.limit, line.base,
                 line.doubled, line.change, line.margin1, line.margin2, line.percent, line.mark]
                for line in lines if line.figure in names]
        if not body:
            continue
        heading = f"2.{number} {title}"
        text += [heading, "-" * len(heading), "", paragraph(intro), "", rst_table(header, body), ""]

    text += ["3 Marked Margins", "================", ""]
    if marked:
        text += ["The margins that are marked in the tables above are listed below.", "",
                 rst_table(["Figure", "Corner", "Limit", "1x", "2x", "Margin (%)", "Mark"],
                           [[line.figure, line.corner, line.limit, line.base, line.doubled,
                             line.percent, line.mark] for line in marked]), ""]
    else:
        text += ["No margin closes below its limit or falls by more than a quarter.", ""]

    left = [[bench, reason] for bench, reason in LEFT_OUT.items() if bench not in swept]
    text += ["4 Benches Not Run", "=================", ""]
    text += (["The following benches of the configuration are not swept.", "",
              rst_table(["Bench", "Reason"], left), ""] if left else ["Every bench is swept.", ""])

    text += ["5 Failures", "==========", ""]
    if failures:
        text += ["The following runs or figures failed.", ""] + [f"- {item}" for item in failures] + [""]
    else:
        text += ["No run failed and every figure was printed.", ""]

    text += ["6 Sweep Runs", "============", "",
             paragraph(f"Each run of the sweep is listed below, {cpu / 60:.1f} CPU minutes and",
                       f"{wall / 60:.1f} minutes of run time in all. The ``signoff sim`` command",
                       "exits with 1 when a row is missed, and such a run is listed as measured with a row",
                       "missed. Its figures are in the tables above."), "",
             rst_table(["Bench", "Corner", "CPU (s)", "Run time (s)", "Commit", "Status"],
                       [[run.bench, run.corner, "" if run.cpu_s is None else f"{run.cpu_s:.0f}",
                         "" if run.wall_s is None else f"{run.wall_s:.0f}",
                         run.commit + (" with local changes" if run.changes else ""),
                         run.problem or ("measured, a row missed" if run.missed else "measured")]
                        for run in runs]), ""]
    path.write_text("\n".join(text))


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def build(results, output, base, base_name, bench_text, corner_text, config=CONFIG, root=Path("."),
          chosen=None):
    benches, rows = read_config(config, root)
    swept = bench_text.split()
    corners = corner_text.split()
    if not swept or not corners:
        raise TableError("no benches or no corners given")
    if not (base / "spec").is_dir():
        raise TableError(f"{base}: no spec folder of a sign-off run")
    failures = [f"{bench}: in the configuration but neither swept nor left out"
                for bench in benches if bench not in swept and bench not in LEFT_OUT]
    groups = select(benches, rows, swept, GROUPS if chosen is None else chosen)

    base_runs, sweep_runs = {}, []
    for bench in swept:
        for corner in corners:
            base_runs[bench, corner] = load_base(base, bench, corner, benches[bench])
            run = load_sweep(results, bench, corner, benches[bench])
            sweep_runs.append(run)
            for label, item in (("1x", base_runs[bench, corner]), ("2x", run)):
                if item.problem:
                    failures.append(f"{bench} at {corner} {label}: {item.problem}")
    doubled = {(run.bench, run.corner): run for run in sweep_runs}

    lines = []
    for _, _, items in groups:
        for bench, name, source in items:
            figure = f"{bench}.{name}"
            for corner in corners:
                limit = limit_for(rows, figure, corner)
                one, two = base_runs[bench, corner], doubled[bench, corner]
                lines.append(compare(figure, source, corner, limit, one, two))
                failures += problems(figure, corner, one, two)

    write_doc(output, base_name, describe_sweep(sweep_runs), groups, lines, sweep_runs,
              failures, swept)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Margins at single and doubled wire loads")
    parser.add_argument("results", type=Path, help="folder of the make wire2x runs")
    parser.add_argument("output", type=Path)
    parser.add_argument("--base", type=Path, required=True, help="sign-off run folder at wire_scale 1.0")
    parser.add_argument("--base-run", required=True, help="name of the sign-off run for the table")
    parser.add_argument("--benches", required=True)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--config", type=Path, default=CONFIG)
    args = parser.parse_args(argv)
    try:
        failures = build(args.results, args.output, args.base, args.base_run,
                         args.benches, args.corners, args.config)
    except TableError as error:
        print(f"wire2x_table: {error}", file=sys.stderr)
        return 2
    for item in failures:
        print(f"wire2x_table: {item}", file=sys.stderr)
    print(f"wire2x_table: wrote {args.output}, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
