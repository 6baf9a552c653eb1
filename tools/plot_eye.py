#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_eye.py  Writes the summer eye and margin scan PNG
# ---------------------------------------------------------------------------
# Generates doc/lane_eye_tt.png from the lane.dat of one lane bench run:
#   python3 tools/plot_eye.py RUN_FOLDER doc/lane_eye_tt.png "caption"

import importlib.util
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rx14 import eye, wave  # noqa: E402

spec = importlib.util.spec_from_file_location("lane", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)

NAMES = ["vin", "sume", "sumo", "ck0", "ck180", "ck1g75", "idd", "er"] + [f"d{i}" for i in range(8)]


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_eye.py RUN_FOLDER OUTPUT.png CAPTION")
    folder, output, caption = pathlib.Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    data = wave.read_wrdata(folder / "lane.dat", NAMES)
    time = data["time"]
    vdd = float(np.max(data["ck0"]))
    window = lane.compared_window(time, data["vin"])
    slices = lane.slice_eyes(time, data, window, vdd)

    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2), dpi=80)
    ui_ps = lane.UI * 1e12
    offsets = np.linspace(-ui_ps, ui_ps, 201)

    # summer eyes, folded on each slicer's own instants
    for axis, (summer, edges, bits, result) in zip(axes[:2], slices):
        for edge, bit in zip(edges, bits):
            trace = eye.sample(time, data[summer], edge + offsets * 1e-12)
            axis.plot(offsets, trace * 1e3, color="tab:blue" if bit else "tab:red",
                      linewidth=0.5, alpha=0.5)
        axis.axvline(0, color="black", linewidth=0.8)
        axis.set_title(f"{'even' if summer == 'sume' else 'odd'} summer: "
                       f"{result.height_mv:.0f} mV, {result.width_ui:.2f} UI", fontsize=9)
        axis.set_xlabel("time from sampling instant (ps)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("differential (mV)")

    # margin scan
    for summer, _, _, result in slices:
        tau = np.linspace(-ui_ps / 2, ui_ps / 2, result.heights.size)
        axes[2].plot(tau, result.heights, label="even" if summer == "sume" else "odd")
    axes[2].axhline(60, color="grey", linestyle="--", linewidth=0.8, label="60 mV row")
    axes[2].set_title("eye height against sampling phase", fontsize=9)
    axes[2].set_xlabel("phase (ps)")
    axes[2].set_ylabel("height (mV)")
    axes[2].legend(fontsize=8)
    axes[2].grid(alpha=0.3)

    figure.suptitle(caption, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
