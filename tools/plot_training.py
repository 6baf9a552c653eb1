#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_training.py  Writes the logic training trace PNG
# ---------------------------------------------------------------------------
# Generates a datasheet plot from the trace of the logic bench's bring-up:
#   python3 tools/plot_training.py RUN_FOLDER/training_tt.txt doc/training_tt.png "caption"

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

STEPS = {2: "TRIM", 3: "EQUALIZE", 4: "CHECK", 5: "STOP"}
COLUMNS = ("words", "tap", "thr", "trim_even", "trim_odd", "trim_error", "step")


def read_trace(path):
    """Rows of words, tap, thr, three trims and step; the first line names them."""
    path = pathlib.Path(path)
    lines = path.read_text().splitlines()
    if not lines or lines[0].lstrip("# ").split() != list(COLUMNS):
        raise SystemExit(f"{path}: not a training trace")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(COLUMNS):
            raise SystemExit(f"{path} line {number}: expected {len(COLUMNS)} numbers")
        try:
            rows.append([int(word) for word in words])
        except ValueError:
            raise SystemExit(f"{path} line {number}: not an integer") from None
    if len(rows) < 2:
        raise SystemExit(f"{path}: fewer than two rows")
    return np.array(rows)


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_training.py TRACE OUTPUT.png CAPTION")
    trace, output, caption = sys.argv[1], sys.argv[2], sys.argv[3]
    rows = read_trace(trace)

    # Words from TRIM entry on; SETTLE holds every code still
    entries = {step: rows[np.argmax(rows[:, 6] == step), 0] for step in STEPS
               if np.any(rows[:, 6] == step)}
    if 2 not in entries:
        raise SystemExit(f"{trace}: the trace never enters TRIM")
    start = entries[2]
    shown = rows[rows[:, 0] >= start]
    words = (shown[:, 0] - start) / 1000.0

    figure, axes = plt.subplots(2, 1, figsize=(7, 4.2), dpi=80, sharex=True)
    for column, label in ((1, "tap"), (2, "threshold")):
        axes[0].step(words, shown[:, column], where="post", label=label)
    for column, label in ((3, "even trim"), (4, "odd trim"), (5, "error trim")):
        axes[1].step(words, shown[:, column], where="post", label=label)
    for axis in axes:
        for step, word in entries.items():
            axis.axvline((word - start) / 1000.0, color="grey", linewidth=0.7, linestyle=":")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8, loc="center right")
    for step, word in entries.items():
        axes[0].text((word - start) / 1000.0, axes[0].get_ylim()[1], f" {STEPS[step]}",
                     fontsize=8, va="top")
    axes[0].set_ylabel("code")
    axes[1].set_ylabel("code (two's complement)")
    axes[1].set_xlabel("words of 16 bits from TRIM entry (thousands)")
    figure.suptitle(caption, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
