#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_channel.py  Generates doc/channel_loss.png from ngspice
# ---------------------------------------------------------------------------

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT       = Path(__file__).resolve().parents[1]
TRACE      = ROOT / "benches" / "channel" / "trace.sp"
OUTPUT     = ROOT / "doc" / "channel_loss.png"
NYQUIST    = 7e9
SKIN_DB    = 6.0
DIEL_DB    = 8.25

DECK = """channel loss for the datasheet plot
.include {trace}
VP  SP  0    dc 0 ac  0.5
VN  SN  0    dc 0 ac -0.5
RP  SP  IP   50
RN  SN  IN   50
XT  IP  IN   OP  ON  trace
RLP OP  0    50
RLN ON  0    50
.control
set wr_singlescale
ac lin 2001 0 20G
let sdd21 = 2*(v(op) - v(on))
wrdata loss.txt sdd21
.endc
.end
"""


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def simulate(folder):
    deck = Path(folder) / "loss.sp"
    deck.write_text(DECK.format(trace=TRACE))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                         capture_output=True, text=True)
    result = Path(folder) / "loss.txt"
    if run.returncode != 0 or not result.is_file() or "abort" in run.stdout.lower():
        sys.exit(f"plot_channel: ngspice failed\n{run.stdout}\n{run.stderr}")

    data = np.loadtxt(result)
    frequency = data[:, 0]
    loss = -20 * np.log10(np.hypot(data[:, 1], data[:, 2]))
    return frequency, loss


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------

def plot(frequency, loss, path):
    target = SKIN_DB * np.sqrt(frequency / NYQUIST) + DIEL_DB * frequency / NYQUIST
    at_nyquist = np.interp(NYQUIST, frequency, loss)

    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    axes.plot(frequency / 1e9, loss, color="tab:blue", label="trace model (ngspice)")
    axes.plot(frequency / 1e9, target, color="gray", linestyle="--", linewidth=1,
              label="fit target")
    axes.plot(NYQUIST / 1e9, at_nyquist, "o", color="tab:red")
    axes.annotate(f"{at_nyquist:.2f} dB at 7 GHz", (NYQUIST / 1e9, at_nyquist),
                  xytext=(9, at_nyquist - 6), arrowprops={"arrowstyle": "->"})

    axes.set_xlim(0, 20)
    axes.set_ylim(0, None)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Differential insertion loss (dB)")
    axes.set_title("Board trace, 50 ohm per side")
    axes.grid(True, linewidth=0.5, alpha=0.5)
    axes.legend(loc="upper left")

    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return at_nyquist


def main():
    parser = argparse.ArgumentParser(description="Plot the trace insertion loss.")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()

    with tempfile.TemporaryDirectory(prefix="plot_channel_") as folder:
        frequency, loss = simulate(folder)
    at_nyquist = plot(frequency, loss, arguments.output)
    print(f"loss_db = {at_nyquist:.3f}")


if __name__ == "__main__":
    main()
