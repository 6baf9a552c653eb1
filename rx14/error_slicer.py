# ---------------------------------------------------------------------------
# error_slicer.py  Error samples, their share on ones, one level
# ---------------------------------------------------------------------------

import numpy as np

from rx14 import eye


def latch_samples(time, latch, instants, vdd):
    """Logic level of a latch output at each instant, 1 above vdd/2."""
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    return (eye.sample(time, latch, instants) > vdd / 2).astype(np.uint8)


def _pair(errors, bits):
    errors = np.asarray(errors)
    bits = np.asarray(bits)
    if errors.ndim != 1 or bits.ndim != 1 or errors.size != bits.size or errors.size == 0:
        raise ValueError("errors and bits must be non-empty, one-dimensional and of equal length")
    for name, array in (("errors", errors), ("bits", bits)):
        if not np.all((array == 0) | (array == 1)):
            raise ValueError(f"{name} must hold only 0 and 1")
    if not (bits == 1).any():
        raise ValueError("no data one among the bits")
    return errors, bits


def ratio_on_ones(errors, bits):
    """Share of error samples at 1 among the data ones."""
    errors, bits = _pair(errors, bits)
    return float(errors[bits == 1].mean())


def one_level_mv(values, bits):
    """Median summer level in mV at the data ones."""
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    if values.ndim != 1 or values.size != bits.size or values.size == 0:
        raise ValueError("values and bits must be non-empty and of equal length")
    if not np.all(np.isfinite(values)):
        raise ValueError("values contain a NaN or infinite value")
    if not np.all((bits == 0) | (bits == 1)) or not (bits == 1).any():
        raise ValueError("bits must hold only 0 and 1, with at least one 1")
    return float(np.median(values[bits == 1]) * 1e3)


def one_levels_by_previous(values, bits, previous):
    """Median summer level in mV at the data ones after a one and after a zero.

    A previous bit of -1 (unknown) leaves its one out, and a side with no one
    gives NaN.
    """
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    previous = np.asarray(previous)
    if values.ndim != 1 or values.size != bits.size or values.size != previous.size or values.size == 0:
        raise ValueError("values, bits and previous bits must be non-empty and of equal length")
    if not np.all(np.isfinite(values)):
        raise ValueError("values contain a NaN or infinite value")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must hold only 0 and 1")
    if not np.all((previous == 0) | (previous == 1) | (previous == -1)):
        raise ValueError("previous bits must hold only 0, 1 and -1")
    if not (bits == 1).any():
        raise ValueError("no data one among the bits")
    levels = []
    for before in (1, 0):
        chosen = values[(bits == 1) & (previous == before)]
        levels.append(float(np.median(chosen) * 1e3) if chosen.size else float("nan"))
    return tuple(levels)


def previous_bits(edges, other_edges, other_bits, ui):
    """The bit of the other slice one UI before each edge, -1 where it has none within UI/2."""
    edges = np.asarray(edges, dtype=float)
    other_edges = np.asarray(other_edges, dtype=float)
    other_bits = np.asarray(other_bits)
    if other_edges.size != other_bits.size or other_edges.size == 0 or edges.size == 0:
        raise ValueError("edges and the other slice's edges and bits must be non-empty, the last two of equal length")
    if not ui > 0:
        raise ValueError(f"ui must be positive, got {ui}")
    wanted = edges - ui
    index = np.clip(np.searchsorted(other_edges, wanted), 1, other_edges.size - 1)
    nearer = np.where(np.abs(other_edges[index - 1] - wanted) < np.abs(other_edges[index] - wanted),
                      index - 1, index)
    found = np.abs(other_edges[nearer] - wanted) <= ui / 2
    return np.where(found, other_bits[nearer].astype(int), -1)
