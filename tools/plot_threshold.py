#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_threshold.py  Writes the threshold trip point against code PNG
# ---------------------------------------------------------------------------
# Generates a datasheet plot from the corner parameter files of the model:
#   python3 tools/plot_threshold.py model doc/threshold_trip.png "caption"
# Each rx14_CORNER.par holds the error slicer's trip point at every THR code.

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CODES   = 256


class TableError(ValueError):
    pass


def read_trip(path):
    """Trip points in mV at THR codes 0 to 255 from one parameter file."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    found = [line for line in lines if line.split("=", 1)[0].strip() == "thr_trip_v"]
    if len(found) != 1:
        raise TableError(f"{path}: expected one thr_trip_v line, found {len(found)}")
    try:
        values = np.array([float(word) for word in found[0].split("=", 1)[1].split()])
    except ValueError:
        raise TableError(f"{path}: thr_trip_v does not parse") from None
    if values.size != CODES or not np.all(np.isfinite(values)):
        raise TableError(f"{path}: thr_trip_v holds {values.size} values, not {CODES} finite ones")
    return 1e3 * values


def steps(trip_mv):
    """Largest step in mV between adjacent codes, and whether every step rises."""
    difference = np.diff(np.asarray(trip_mv, dtype=float))
    return float(np.max(np.abs(difference))), bool(np.all(difference > 0))


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: plot_threshold.py MODEL_FOLDER OUT.png CAPTION")
    folder, out, caption = pathlib.Path(argv[1]), argv[2], argv[3]
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        trip = read_trip(folder / f"rx14_{corner}.par")
        largest, rising = steps(trip)
        axes.plot(np.arange(CODES), trip,
                  label=f"{corner}, step at most {largest:.2f} mV{'' if rising else ', not monotonic'}")
    axes.set_xlabel("THR code")
    axes.set_ylabel("trip point at the summer output (mV)")
    axes.set_xlim(0, CODES - 1)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(caption, fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main(sys.argv)
