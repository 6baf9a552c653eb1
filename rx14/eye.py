# ---------------------------------------------------------------------------
# eye.py  Edges, sampling and eye opening of waveforms
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True, eq=False)
class EyeResult:
    """Eye opening at one node, with heights in mV across the scanned taus."""

    height_mv: float
    width_ui: float
    centre_ps: float
    heights: np.ndarray


def checked_trace(time, v):
    """Return time and v as float arrays after checking them as one waveform."""
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if time.ndim != 1 or v.ndim != 1:
        raise ValueError("time and v must be one-dimensional")
    if time.size != v.size:
        raise ValueError(f"time has {time.size} points, v has {v.size}")
    if time.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(v))):
        raise ValueError("waveform contains a NaN or infinite value")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, v


def _level(level):
    """Check a threshold level."""
    if not np.isfinite(level):
        raise ValueError(f"level must be finite, got {level}")
    return float(level)


def _crossings(time, v, level, start, end):
    """Interpolate the crossing time of each segment flagged by start/end."""
    index = np.nonzero(start & end)[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, v, level):
    """Return the times where v rises through level."""
    time, v = checked_trace(time, v)
    level = _level(level)
    return _crossings(time, v, level, v[:-1] < level, v[1:] >= level)


def falling_edges(time, v, level):
    """Return the times where v falls through level."""
    time, v = checked_trace(time, v)
    level = _level(level)
    return _crossings(time, v, level, v[:-1] > level, v[1:] <= level)


def sample(time, v, instants):
    """Sample v at the given instants by linear interpolation."""
    time, v = checked_trace(time, v)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise ValueError("no sampling instants given")
    if not np.all(np.isfinite(instants)):
        raise ValueError("sampling instants contain a NaN or infinite value")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError(
            f"sampling instants {instants.min():.4g} to {instants.max():.4g} s fall "
            f"outside the waveform {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(instants, time, v)


def eye(time, v, instants, bits, ui, steps=141):
    """Scan the eye of v around the sampling instants of the given bits."""
    time, v = checked_trace(time, v)
    instants = np.asarray(instants, dtype=float)
    bits = np.asarray(bits)
    if instants.ndim != 1 or bits.ndim != 1 or instants.size != bits.size:
        raise ValueError("instants and bits must be one-dimensional and of equal length")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must hold only 0 and 1")
    ones = bits == 1
    zeros = bits == 0
    if not ones.any() or not zeros.any():
        raise ValueError("an eye needs both ones and zeros")
    if not np.isfinite(ui) or ui <= 0:
        raise ValueError(f"ui must be positive, got {ui}")
    if isinstance(steps, bool) or not isinstance(steps, (int, np.integer)) or steps < 3:
        raise ValueError(f"steps must be an integer of 3 or more, got {steps!r}")

    def height(taus):
        values = sample(time, v, instants[None, :] + np.asarray(taus)[:, None])
        return values[:, ones].min(axis=1) - values[:, zeros].max(axis=1)

    taus = np.linspace(-ui / 2, ui / 2, steps)
    heights = height(taus)

    # Closed eye
    is_open = heights > 0
    if not is_open.any():
        best = int(np.argmax(heights))
        return EyeResult(float(heights[best] * 1e3), 0.0, float(taus[best] * 1e12),
                         heights * 1e3)

    # Open runs, edges interpolated to zero height
    def edge(inside, outside):
        return taus[outside] + (taus[inside] - taus[outside]) * (
            -heights[outside] / (heights[inside] - heights[outside]))

    runs = []
    k = 0
    while k < steps:
        if not is_open[k]:
            k += 1
            continue
        first = k
        while k + 1 < steps and is_open[k + 1]:
            k += 1
        left = taus[0] if first == 0 else edge(first, first - 1)
        right = taus[-1] if k == steps - 1 else edge(k, k + 1)
        runs.append((right - left, left, right))
        k += 1

    # Widest run, then the one nearest the sampling instant
    length, left, right = max(runs, key=lambda run: (run[0], -abs(run[1] + run[2])))
    centre = (left + right) / 2
    centre_height = height([centre])[0]
    return EyeResult(float(centre_height * 1e3), float(length / ui), float(centre * 1e12),
                     heights * 1e3)


def height_at(time, v, instants, bits, offset):
    """Eye height in mV of v sampled at instants + offset, worst one less worst zero."""
    bits = np.asarray(bits)
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or bits.ndim != 1 or instants.size != bits.size:
        raise ValueError("instants and bits must be one-dimensional and of equal length")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must hold only 0 and 1")
    if not (bits == 1).any() or not (bits == 0).any():
        raise ValueError("an eye needs both ones and zeros")
    if not np.isfinite(offset):
        raise ValueError(f"offset must be finite, got {offset}")
    values = sample(time, v, instants + offset)
    return float((values[bits == 1].min() - values[bits == 0].max()) * 1e3)


def worst_eye(results):
    """Return the eye with the smallest height, then the smallest width."""
    results = list(results)
    if not results:
        raise ValueError("worst_eye needs at least one result")
    for result in results:
        if not isinstance(result, EyeResult):
            raise ValueError(f"worst_eye takes EyeResult values, got {type(result).__name__}")
    return min(results, key=lambda result: (result.height_mv, result.width_ui))
