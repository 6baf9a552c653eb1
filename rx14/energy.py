# ---------------------------------------------------------------------------
# energy.py  Supply energy per bit
# ---------------------------------------------------------------------------

import numpy as np

from rx14.eye import checked_trace


def energy_pj_per_bit(time, current, vdd, t0, t1, bit_rate):
    """Return the mean supply power over [t0, t1] divided by bit_rate, in pJ."""
    time, current = checked_trace(time, current)
    for name, value in (("vdd", vdd), ("bit_rate", bit_rate)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive, got {value}")
    if not (np.isfinite(t0) and np.isfinite(t1)) or t1 <= t0:
        raise ValueError(f"window [{t0}, {t1}] is empty or not finite")
    if t0 < time[0] or t1 > time[-1]:
        raise ValueError(
            f"window [{t0:.4g}, {t1:.4g}] s lies outside the data "
            f"[{time[0]:.4g}, {time[-1]:.4g}] s")

    # Window with interpolated ends
    inside = (time > t0) & (time < t1)
    window = np.concatenate(([t0], time[inside], [t1]))
    values = np.concatenate(([np.interp(t0, time, current)], current[inside],
                             [np.interp(t1, time, current)]))

    # ngspice reports a source that delivers power with a negative current
    power = -vdd * values
    mean_power = np.sum((power[1:] + power[:-1]) * np.diff(window)) / 2 / (t1 - t0)
    if mean_power <= 0:
        raise ValueError(
            f"mean supply power {mean_power:.4g} W is not positive; "
            "the current must be the supply source current as ngspice reports it")
    return float(mean_power / bit_rate * 1e12)
