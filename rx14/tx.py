# ---------------------------------------------------------------------------
# tx.py  Thevenin NRZ transmitter waveform
# ---------------------------------------------------------------------------

import numpy as np

RAMP_PER_2080 = 1.0 / 0.6


def _bits(bits):
    """Check a bit sequence and return it as uint8."""
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("bits must be a non-empty one-dimensional sequence")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError("bits must hold only 0 and 1")
    return array.astype(np.uint8)


def pwl_points(bits, ui, t_start, swing, edge_2080, vcm):
    """Return (time, vp, vn) corners of an NRZ source that starts at t_start."""
    levels = _bits(bits)
    for name, value in (("ui", ui), ("t_start", t_start), ("swing", swing),
                        ("edge_2080", edge_2080)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive, got {value}")
    if not np.isfinite(vcm):
        raise ValueError(f"vcm must be finite, got {vcm}")
    ramp = edge_2080 * RAMP_PER_2080
    if ramp >= ui:
        raise ValueError(f"edge ramp {ramp:.3g} s (0 to 100 %) does not fit in ui {ui:.3g} s")

    def point(time, bit):
        half = swing / 4 if bit else -swing / 4
        return (time, vcm + half, vcm - half)

    # Start from zero differential
    # The first edge is the upper half of a full edge, so it crosses zero
    # exactly at t_start with the same slope as every other edge.
    points = [(0.0, vcm, vcm), (t_start, vcm, vcm), point(t_start + ramp / 2, levels[0])]

    # Edges centred on bit boundaries
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            boundary = t_start + k * ui
            points.append(point(boundary - ramp / 2, levels[k - 1]))
            points.append(point(boundary + ramp / 2, levels[k]))

    points.append(point(t_start + len(levels) * ui, levels[-1]))
    return points


def write_pwl(path, points, plus="txp_open", minus="txn_open"):
    """Write two ground-referenced PWL voltage sources as an ngspice include."""
    if len(points) < 2:
        raise ValueError("a PWL source needs at least two points")
    table = np.array(points, dtype=float)
    if table.ndim != 2 or table.shape[1] != 3:
        raise ValueError("points must be (time, vp, vn) triples")
    if not np.all(np.isfinite(table)):
        raise ValueError("points contain a NaN or infinite value")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError("PWL times must be strictly increasing")

    lines = []
    for source, node, column in (("VTXP", plus, 1), ("VTXN", minus, 2)):
        lines.append(f"{source} {node} 0 pwl(")
        for row in table:
            lines.append(f"+ {row[0]:.12e} {row[column]:.9e}")
        lines.append("+ )")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
