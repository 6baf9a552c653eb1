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
