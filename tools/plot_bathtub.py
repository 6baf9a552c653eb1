#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_bathtub.py  Writes the model margin scan PNG
# ---------------------------------------------------------------------------
# Generates a datasheet plot from the bathtub.txt of one model bench run:
#   python3 tools/plot_bathtub.py RUN_FOLDER OUTPUT.png "caption"

import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_bathtub.py RUN_FOLDER OUTPUT.png CAPTION")
    folder, output, caption = pathlib.Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    path = folder / "bathtub.txt"
    header = path.read_text().splitlines()[0]
    found = re.search(r"needed_mv ([0-9.eE+-]+)", header)
    if not found:
        raise SystemExit(f"{path}: no needed_mv in the header")
    needed = float(found.group(1))
    rows = np.loadtxt(path)
    if rows.ndim != 2 or rows.shape[1] != 4:
        raise SystemExit(f"{path}: expected four columns")

    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=80)
    axis.plot(rows[:, 0], rows[:, 1], label="model with compression")
    axis.plot(rows[:, 2], rows[:, 3], linestyle="--", label="compression removed")
    axis.axhline(needed, color="grey", linewidth=0.8, label=f"2 Q sigma at 1e-12 ({needed:.0f} mV)")
    axis.axhline(60, color="black", linestyle=":", linewidth=0.8, label="60 mV row")
    axis.set_xlabel("sampling phase (ps)")
    axis.set_ylabel("peak-distortion height (mV)")
    axis.set_ylim(bottom=min(0.0, rows[:, 1].min()), top=max(rows[:, 1].max(), needed) * 1.4)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    axis.set_title(caption, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
