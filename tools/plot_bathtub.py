#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_bathtub.py  Writes the model margin scan PNG
# ---------------------------------------------------------------------------
# Generates a datasheet plot from the bathtub.txt of one model bench run:
#   python3 tools/plot_bathtub.py RUN_FOLDER OUTPUT.png "caption"

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_bathtub.py RUN_FOLDER OUTPUT.png CAPTION")
    folder, output, caption = pathlib.Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    rows = np.loadtxt(folder / "bathtub.txt")
    if rows.ndim != 2 or rows.shape[1] != 4:
        raise SystemExit(f"{folder / 'bathtub.txt'}: expected four columns")
    phase = rows[:, 0] - rows[:, 0].mean()

    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=80)
    axis.plot(phase, rows[:, 1], label="model")
    axis.plot(phase, rows[:, 2], label="model, 7.03 x 1 mV rms against each level")
    axis.plot(phase, rows[:, 3], linestyle="--", label="compression removed")
    axis.axhline(60, color="black", linestyle=":", linewidth=0.8, label="60 mV row")
    axis.axhline(0, color="grey", linewidth=0.8)
    axis.set_xlabel("sampling phase from the scan centre (ps)")
    axis.set_ylabel("peak-distortion height (mV)")
    axis.set_ylim(-100, max(rows[:, 1].max(), 100) * 1.5)
    axis.legend(fontsize=7, loc="lower center")
    axis.grid(alpha=0.3)
    axis.set_title(caption, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
