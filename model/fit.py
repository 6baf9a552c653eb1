# ---------------------------------------------------------------------------
# fit.py  Pole-zero fits of the lane blocks
# ---------------------------------------------------------------------------

import itertools

import numpy as np
from scipy.optimize import least_squares

TWO_PI   = 2.0 * np.pi
BAND_HZ  = (0.1e9, 20e9)
TAU_SPAN = (0.0, 100e-12)      # causal blocks only
W_SPAN   = (TWO_PI * 10e6, TWO_PI * 500e9)


# ---------------------------------------------------------------------------
# Block forms
# ---------------------------------------------------------------------------

def ctle_response(freq, gain, wz, wp1, wp2, tau):
    s = 1j * TWO_PI * np.asarray(freq, dtype=float)
    return gain * (1 + s / wz) / ((1 + s / wp1) * (1 + s / wp2)) * np.exp(-s * tau)


def gain_response(freq, gain, stage, af0, af1, w0, w00, tau, corner_hz=0.0):
    """-G A^3 / (p0 p^3 + A^2 (Af1 p0 + Af0 p)), with the offset loop's high-pass."""
    s = 1j * TWO_PI * np.asarray(freq, dtype=float)
    p0 = 1 + s / w00
    p = 1 + s / w0
    denominator = p0 * p**3 + stage**2 * (af1 * p0 + af0 * p)
    response = -gain * stage**3 / denominator * np.exp(-s * tau)
    if corner_hz > 0:
        response = response * s / (s + TWO_PI * corner_hz)
    return response


def summer_response(freq, gain, w_sum, tau):
    s = 1j * TWO_PI * np.asarray(freq, dtype=float)
    return gain * np.exp(-s * tau) / (1 + s / w_sum)


# ---------------------------------------------------------------------------
# Phase and group delay
# ---------------------------------------------------------------------------

def in_band(freq, band=BAND_HZ):
    freq = np.asarray(freq, dtype=float)
    mask = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if np.count_nonzero(mask) < 8:
        raise ValueError(f"fewer than 8 frequencies in {band[0]:.3g} to {band[1]:.3g} Hz")
    return mask


def phase(response):
    """Unwrapped phase, radians, from the first point."""
    return np.unwrap(np.angle(response))


def group_delay(freq, response):
    """-d(phase)/d(omega), seconds, by central differences on the given grid."""
    return -np.gradient(phase(response), TWO_PI * np.asarray(freq, dtype=float))


def fit_errors(freq, measured, fitted, band=BAND_HZ):
    """Worst magnitude error (dB) and group-delay error (ps) over the band."""
    freq = np.asarray(freq, dtype=float)
    measured = np.asarray(measured, dtype=complex)
    fitted = np.asarray(fitted, dtype=complex)
    mask = in_band(freq, band)
    db = 20 * np.log10(np.abs(fitted[mask]) / np.abs(measured[mask]))
    gd = group_delay(freq[mask], fitted[mask]) - group_delay(freq[mask], measured[mask])
    return float(np.max(np.abs(db))), float(np.max(np.abs(gd)) * 1e12)


def _residual(model, measured):
    """Log-magnitude (nepers) and phase (radians) differences, phase aligned at the first point."""
    magnitude = np.log(np.abs(model)) - np.log(np.abs(measured))
    turn = phase(model) - phase(measured)
    turn -= TWO_PI * np.round(turn[0] / TWO_PI)
    return np.concatenate([magnitude, turn])


def _check(freq, measured):
    freq = np.asarray(freq, dtype=float)
    measured = np.asarray(measured, dtype=complex)
    if freq.shape != measured.shape or freq.ndim != 1:
        raise ValueError("frequency and response must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(measured))):
        raise ValueError("response holds a NaN or infinite value")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must increase")
    if np.any(np.abs(measured) == 0):
        raise ValueError("response is zero at some frequency")
    mask = in_band(freq)
    return freq[mask], measured[mask]


def _best(residual, starts, lower, upper):
    """Least squares from each start; the lowest cost wins, first on a tie."""
    best = None
    for start in starts:
        start = np.clip(start, lower + 1e-9, upper - 1e-9)
        result = least_squares(residual, start, bounds=(lower, upper), method="trf",
                               x_scale="jac", max_nfev=400)
        if best is None or result.cost < best.cost - 1e-15:
            best = result
        if best.cost < 1e-20 * len(best.fun):
            break
    return best


def _low_gain(freq, measured):
    """Signed gain at the lowest in-band frequency."""
    first = measured[0]
    return float(np.abs(first) * np.sign(first.real if first.real != 0 else 1.0))


# ---------------------------------------------------------------------------
# CTLE
# ---------------------------------------------------------------------------

def fit_ctle(freq, measured):
    """G, wz, wp1, wp2, tau of one boost code, with wp1 <= wp2."""
    freq, measured = _check(freq, measured)
    gain0 = _low_gain(freq, measured)

    def unpack(x):
        return x[0], np.exp(x[1]), np.exp(x[2]), np.exp(x[3]), x[4] * 1e-12

    def residual(x):
        return _residual(ctle_response(freq, *unpack(x)), measured)

    log_w = np.log(W_SPAN)
    lower = np.array([-1e3, log_w[0], log_w[0], log_w[0], TAU_SPAN[0] * 1e12])
    upper = np.array([1e3, log_w[1], log_w[1], log_w[1], TAU_SPAN[1] * 1e12])
    starts = []
    for fz, fp1, fp2, tau in ((0.5e9, 3e9, 15e9, 0.0), (0.5e9, 8e9, 40e9, 0.0),
                              (1.5e9, 3e9, 15e9, 0.0), (4e9, 8e9, 40e9, 10.0)):
        starts.append(np.array([gain0, np.log(TWO_PI * fz), np.log(TWO_PI * fp1),
                                np.log(TWO_PI * fp2), tau]))
    result = _best(residual, starts, lower, upper)
    gain, wz, wp1, wp2, tau = unpack(result.x)
    wp1, wp2 = sorted((wp1, wp2))
    fitted = ctle_response(freq, gain, wz, wp1, wp2, tau)
    error_db, error_gd = fit_errors(freq, measured, fitted)
    return {"G": float(gain), "wz": float(wz), "wp1": float(wp1), "wp2": float(wp2),
            "tau": float(tau), "error_db": error_db, "error_gd_ps": error_gd}


# ---------------------------------------------------------------------------
# Gain stage
# ---------------------------------------------------------------------------
# Only G A^3, A^2 Af0 and A^2 Af1 show in the response, so the fit runs on
# those products and A comes from the operating point.

def fit_gain(freq, measured, stage, corner_hz=0.0):
    """G, Af0, Af1, w0, w00, tau of the gain stage for a given per-stage gain A."""
    if not np.isfinite(stage) or stage <= 0:
        raise ValueError(f"per-stage gain must be positive, got {stage}")
    freq, measured = _check(freq, measured)
    gain0 = _low_gain(freq, measured)

    def unpack(x):
        return x[0], x[1], x[2], np.exp(x[3]), np.exp(x[4]), x[5] * 1e-12

    def model(x):
        numerator, loop0, loop1, w0, w00, tau = unpack(x)
        # products written as G, Af0, Af1 for A = 1
        return gain_response(freq, -numerator, 1.0, loop0, loop1, w0, w00, tau, corner_hz)

    def residual(x):
        return _residual(model(x), measured)

    log_w = np.log(W_SPAN)
    lower = np.array([-1e4, -0.9, -0.9, log_w[0], log_w[0], TAU_SPAN[0] * 1e12])
    upper = np.array([1e4, 50.0, 50.0, log_w[1], log_w[1], TAU_SPAN[1] * 1e12])
    starts = []
    pairs = ((20e9, 10e9), (40e9, 20e9))
    for (f0, f00), (loop0, loop1) in itertools.product(pairs, ((0.5, 0.5), (2.0, 1.0))):
        numerator = gain0 * (1 + loop0 + loop1)
        starts.append(np.array([numerator, loop0, loop1, np.log(TWO_PI * f0),
                                np.log(TWO_PI * f00), 0.0]))
    result = _best(residual, starts, lower, upper)
    numerator, loop0, loop1, w0, w00, tau = unpack(result.x)
    fitted = model(result.x)
    error_db, error_gd = fit_errors(freq, measured, fitted)
    return {"G": float(-numerator / stage**3), "A": float(stage),
            "Af0": float(loop0 / stage**2), "Af1": float(loop1 / stage**2),
            "w0": float(w0), "w00": float(w00), "tau": float(tau),
            "error_db": error_db, "error_gd_ps": error_gd}


# ---------------------------------------------------------------------------
# Summer
# ---------------------------------------------------------------------------

def fit_summer(freq, measured, gain):
    """w_sum and tau_s for a gain fixed by the summer's DC slope."""
    freq, measured = _check(freq, measured)

    def unpack(x):
        return np.exp(x[0]), x[1] * 1e-12

    def residual(x):
        return _residual(summer_response(freq, gain, *unpack(x)), measured)

    log_w = np.log(W_SPAN)
    lower = np.array([log_w[0], TAU_SPAN[0] * 1e12])
    upper = np.array([log_w[1], TAU_SPAN[1] * 1e12])
    starts = [np.array([np.log(TWO_PI * f), 0.0]) for f in (5e9, 15e9, 40e9)]
    result = _best(residual, starts, lower, upper)
    w_sum, tau = unpack(result.x)
    fitted = summer_response(freq, gain, w_sum, tau)
    error_db, error_gd = fit_errors(freq, measured, fitted)
    return {"gain": float(gain), "w_sum": float(w_sum), "tau": float(tau),
            "error_db": error_db, "error_gd_ps": error_gd}
