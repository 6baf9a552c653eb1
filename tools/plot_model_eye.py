#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_model_eye.py  Writes the model against transistor eye PNG
# ---------------------------------------------------------------------------
# Generates a datasheet plot from the eyes.npz of one lane bench run:
#   python3 tools/plot_model_eye.py RUN_FOLDER OUTPUT.png "caption"

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rx14 import eye  # noqa: E402

UI = 1 / 14e9


def fold(axis, time, trace, edges, bits, title):
    offsets = np.linspace(-UI, UI, 161)
    heights = []
    for edge, bit in zip(edges, bits):
        axis.plot(offsets * 1e12, eye.sample(time, trace, edge + offsets) * 1e3,
                  color="tab:blue" if bit else "tab:red", linewidth=0.5, alpha=0.5)
    result = eye.eye(time, trace, edges, bits, UI)
    heights.append(result.height_mv)
    axis.axvline(0, color="black", linewidth=0.8)
    axis.set_title(f"{title}: {result.height_mv:.0f} mV, {result.width_ui:.2f} UI", fontsize=9)
    axis.set_xlabel("time from CK0 crossing (ps)")
    axis.grid(alpha=0.3)


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_model_eye.py RUN_FOLDER OUTPUT.png CAPTION")
    folder, output, caption = pathlib.Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    data = np.load(folder / "eyes.npz")
    edges, bits = data["edges0"], data["bits0"]

    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2), dpi=80)
    fold(axes[0], data["time"], data["sume"], edges, bits, "transistors")
    fold(axes[1], data["model_time"], data["model_sume"], edges, bits, "model")
    fold(axes[2], data["linear_time"], data["linear_sume"], edges, bits, "model, no compression")
    axes[1].set_ylim(axes[0].get_ylim())
    axes[0].set_ylabel("even summer output (mV)")
    figure.suptitle(caption, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
