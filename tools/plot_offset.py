#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_offset.py  Writes the residual offset histogram PNG
# ---------------------------------------------------------------------------
# Generates a datasheet plot from the offset bench's seed tables of a run:
#   python3 tools/plot_offset.py RUN/spec/offset doc/offset_histogram.png "caption"
# RUN/spec/offset holds one folder a corner with its offset_seeds.txt.

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SLICERS = ("even", "odd", "error")
TAPS    = (0, 24, 48, 63)
LIMIT   = 8.0                 # mV, row slicer_offset
HEADER  = ["seed", "slicer", "code", "trip_mv"] + [f"res_tap{tap}_mv" for tap in TAPS]


class SeedTableError(ValueError):
    pass


def read_seeds(path):
    """Residuals (mV) of every seed, slicer and tap code in one seed table."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SeedTableError(f"{path}: {error}") from None
    if not lines or lines[0].lstrip("# ").split() != HEADER:
        raise SeedTableError(f"{path}: not an offset seed table")
    residuals, seen = [], set()
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(HEADER) or words[1] not in SLICERS:
            raise SeedTableError(f"{path} line {number}: garbled row")
        try:
            seed, code = int(words[0]), int(words[2])
            values = [float(word) for word in words[4:]]
        except ValueError:
            raise SeedTableError(f"{path} line {number}: not a number") from None
        if not np.all(np.isfinite(values)) or not -64 <= code <= 63:
            raise SeedTableError(f"{path} line {number}: value out of range")
        if (seed, words[1]) in seen:
            raise SeedTableError(f"{path} line {number}: seed {seed} {words[1]} given twice")
        seen.add((seed, words[1]))
        residuals += values
    seeds = {seed for seed, _ in seen}
    if len(seen) != len(seeds) * len(SLICERS) or not seeds:
        raise SeedTableError(f"{path}: every seed must hold the three slicers")
    return np.array(residuals), len(seeds)


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_offset.py RUN/spec/offset OUTPUT.png CAPTION")
    folder, output, caption = pathlib.Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    try:
        tables = {corner: read_seeds(folder / corner / "offset_seeds.txt") for corner in CORNERS}
    except SeedTableError as error:
        raise SystemExit(str(error))

    bins = np.arange(-LIMIT - 1.0, LIMIT + 1.5, 0.5)
    figure, axes = plt.subplots(2, 2, figsize=(7, 4.6), dpi=80, sharex=True, sharey=True)
    for axis, corner in zip(axes.flat, CORNERS):
        residuals, seeds = tables[corner]
        worst = np.max(np.abs(residuals))
        axis.hist(np.clip(residuals, bins[0], bins[-1]), bins=bins, color="tab:blue")
        for side in (-LIMIT, LIMIT):
            axis.axvline(side, color="tab:red", linewidth=1.0)
        axis.set_title(f"{corner}: {seeds} seeds, worst {worst:.2f} mV", fontsize=9)
        axis.grid(alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("residual at the slicer (mV)")
    for axis in axes[:, 0]:
        axis.set_ylabel("slicers x tap codes")
    figure.suptitle(caption, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
