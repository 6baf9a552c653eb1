# ---------------------------------------------------------------------------
# channel_post.py  Channel pulse against inverse FFT of S21
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

AC_FILE      = "channel_ac.txt"
TRAN_FILE    = "channel_tran.txt"
MIN_TOP_HZ   = 50e9
GRID_RELTOL  = 1e-6


class ChannelDataError(ValueError):
    pass


# ---------------------------------------------------------------------------
# File reading
# ---------------------------------------------------------------------------

def read_columns(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ChannelDataError(f"{path}: file is missing")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue

        # ngspice writes one line of vector names first (wr_vecnames)
        if not rows and number == 1 and not _is_number(fields[0]):
            continue

        if len(fields) != columns:
            raise ChannelDataError(
                f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ChannelDataError(f"{path}:{number}: not a number in '{line.strip()}'")

    if len(rows) < 2:
        raise ChannelDataError(f"{path}: fewer than two rows of data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ChannelDataError(f"{path}: contains nan or inf")
    return data


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_ac(path, min_top_hz=MIN_TOP_HZ):
    data = read_columns(path, 3)
    frequency = data[:, 0]
    s21 = data[:, 1] + 1j * data[:, 2]

    step = frequency[1] - frequency[0]
    if frequency[0] != 0.0:
        raise ChannelDataError(f"{path}: grid must start at 0 Hz, starts at {frequency[0]:g}")
    if step <= 0 or np.max(np.abs(np.diff(frequency) - step)) > GRID_RELTOL * step:
        raise ChannelDataError(f"{path}: frequency grid is not linear and rising")
    if frequency[-1] < min_top_hz:
        raise ChannelDataError(
            f"{path}: grid stops at {frequency[-1]:g} Hz, below {min_top_hz:g} Hz")
    return frequency, s21


def read_tran(path):
    data = read_columns(path, 3)
    time, incident, output = data[:, 0], data[:, 1], data[:, 2]

    if time[0] != 0.0:
        raise ChannelDataError(f"{path}: transient must start at t = 0, starts at {time[0]:g}")
    if np.any(np.diff(time) <= 0):
        raise ChannelDataError(f"{path}: time is not rising")
    return time, incident, output


# ---------------------------------------------------------------------------
# Pulse response from S21
# ---------------------------------------------------------------------------

def pulse_from_s21(frequency, s21, time, incident):
    """Response to the incident wave, as S21 times its spectrum, on a uniform grid."""
    step = frequency[1] - frequency[0]
    period = 1.0 / step

    # time step no coarser than the transient and fine enough for the grid top
    sample = min(np.median(np.diff(time)), 0.25 / frequency[-1])
    count = int(np.ceil(period / sample))
    count += count % 2
    grid = np.arange(count) * (period / count)

    # The FFT bins land exactly on the AC grid because the window is 1/step.
    # Bins above the grid top are left at zero. The AC coupling puts a zero
    # at DC, and its 10 us time constant is far longer than the window, so
    # the pulse area shows as an offset of area/window (about 0.2 % of the
    # peak on a 10 MHz grid).
    wave = np.interp(grid, time, incident)
    spectrum = np.fft.rfft(wave)
    transfer = np.zeros(spectrum.size, dtype=complex)
    transfer[:s21.size] = s21
    response = np.fft.irfft(spectrum * transfer, count)
    return grid, response


def pulse_error_pct(time, output, reference_time, reference):
    """Largest difference over the transient as a share of the reference peak."""
    inside = time <= reference_time[-1]
    expected = np.interp(time[inside], reference_time, reference)
    peak = np.max(np.abs(expected))
    if peak == 0.0:
        raise ChannelDataError("reference pulse is zero everywhere")
    return 100.0 * np.max(np.abs(output[inside] - expected)) / peak


def measure(folder, min_top_hz=MIN_TOP_HZ):
    folder = Path(folder)
    frequency, s21 = read_ac(folder / AC_FILE, min_top_hz)
    time, incident, output = read_tran(folder / TRAN_FILE)
    if time[-1] > 1.0 / (frequency[1] - frequency[0]):
        raise ChannelDataError("transient is longer than the FFT window of the AC grid")

    grid, response = pulse_from_s21(frequency, s21, time, incident)
    return pulse_error_pct(time, output, grid, response)


# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("channel_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        error = measure(folder)
    except ChannelDataError as problem:
        print(f"channel_post: {problem}", file=sys.stderr)
        return 1

    print(f"pulse_error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
