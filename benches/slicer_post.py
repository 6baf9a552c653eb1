#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# slicer_post.py  Trim range, steps and monotonicity from the slicer bench
# ---------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

SLICERS    = ("data", "error")
CODES      = range(-64, 64)
RUN_LOG    = "run.log"
TRIP_LINE  = re.compile(r"^trim (\S+) code (\S+): (\S+) mV\s*$")


class TrimTableError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Code sets
# ---------------------------------------------------------------------------
# The reduced set holds both ends with their neighbours and both codes of
# every carry of bits 3 to 6 of the offset-binary code u = c + 64.

def reduced_codes():
    codes = set()
    for code in CODES:
        u = code + 64
        if u in (0, 1, 126, 127) or u % 8 in (0, 7):
            codes.add(code)
    return sorted(codes)


def full_codes():
    return list(CODES)


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_trips(text):
    """Trip points (mV about code 0) of each slicer, by code."""
    tables = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("trim ") or " code " not in line:
            continue
        found = TRIP_LINE.match(line.strip())
        if not found:
            raise TrimTableError(f"line {number}: garbled trip line {line.strip()!r}")
        slicer, code_text, value_text = found.groups()
        if slicer not in SLICERS:
            raise TrimTableError(f"line {number}: unknown slicer {slicer!r}")
        try:
            code, value = int(code_text), float(value_text)
        except ValueError:
            raise TrimTableError(f"line {number}: garbled trip line {line.strip()!r}") from None
        if value != value or abs(value) == float("inf"):
            raise TrimTableError(f"line {number}: trip point is {value_text}")
        table = tables.setdefault(slicer, {})
        if code in table:
            raise TrimTableError(f"line {number}: code {code} of the {slicer} slicer given twice")
        table[code] = value

    for slicer in SLICERS:
        if slicer not in tables:
            raise TrimTableError(f"no trip points of the {slicer} slicer")
        codes = sorted(tables[slicer])
        if codes not in (reduced_codes(), full_codes()):
            raise TrimTableError(f"the {slicer} slicer has {len(codes)} codes, neither the reduced "
                                 f"set of {len(reduced_codes())} nor all {len(full_codes())}")
    return tables


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures_of(table):
    """Range, steps between adjacent codes and monotonicity of one slicer."""
    codes = sorted(table)
    values = [table[code] for code in codes]
    steps = [table[code + 1] - table[code] for code in codes if code + 1 in table]
    rising = all(later > earlier for earlier, later in zip(values, values[1:]))
    return {"trim_min_mv": min(values) - table[0],
            "trim_max_mv": max(values) - table[0],
            "trim_step_max_mv": max(steps),
            "trim_step_min_mv": min(steps),
            "trim_monotonic": int(rising),
            "trim_codes": len(codes),
            "trim_pairs": len(steps)}


def worst_of(tables):
    """Each figure at its worse slicer, and the range a side."""
    own = {slicer: figures_of(tables[slicer]) for slicer in SLICERS}
    worst = {"trim_min_mv": max(own[slicer]["trim_min_mv"] for slicer in SLICERS),
             "trim_max_mv": min(own[slicer]["trim_max_mv"] for slicer in SLICERS),
             "trim_step_max_mv": max(own[slicer]["trim_step_max_mv"] for slicer in SLICERS),
             "trim_step_min_mv": min(own[slicer]["trim_step_min_mv"] for slicer in SLICERS),
             "trim_monotonic": min(own[slicer]["trim_monotonic"] for slicer in SLICERS),
             "trim_codes": min(own[slicer]["trim_codes"] for slicer in SLICERS)}
    worst["trim_range_mv"] = min(-worst["trim_min_mv"], worst["trim_max_mv"])
    return own, worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / RUN_LOG
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise SystemExit(f"slicer post: {path}: {error}")
    try:
        own, worst = worst_of(read_trips(text))
    except TrimTableError as error:
        raise SystemExit(f"slicer post: {path}: {error}")
    for slicer in SLICERS:
        for name, value in own[slicer].items():
            print(f"{name}_{slicer} = {value:.6g}")
    for name, value in worst.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
