# ---------------------------------------------------------------------------
# wave.py  ngspice wrdata reader
# ---------------------------------------------------------------------------

import os

import numpy as np


def _is_number(text):
    """Tell whether a field parses as a float."""
    try:
        float(text)
    except ValueError:
        return False
    return True


def _parse_row(line, number):
    """Convert one data line to floats."""
    try:
        return [float(field) for field in line.split()]
    except ValueError:
        raise ValueError(f"line {number}: non-numeric field in {line.strip()!r}") from None


def read_wrdata(path, names):
    """Read named vectors from an ngspice wrdata file written with wr_vecnames."""
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise ValueError("read_wrdata needs at least one vector name")
    if not os.path.isfile(path):
        raise ValueError(f"wrdata file {path} does not exist")

    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"wrdata file {path} is empty")

    # Header
    header = [field.lower() for field in lines[0].split()]
    if _is_number(header[0]):
        raise ValueError(f"{path} has no vector names line (set wr_vecnames before wrdata)")
    if len(lines) < 2:
        raise ValueError(f"wrdata file {path} holds names but no data")

    # Column layout
    # Without wr_singlescale every vector gets its own copy of the scale.
    paired = len(header) >= 4 and len(header) % 2 == 0 and all(
        header[k] == header[0] for k in range(0, len(header), 2))
    if paired:
        value_columns = {header[k]: k for k in range(1, len(header), 2)}
        scale_columns = list(range(0, len(header), 2))
    else:
        value_columns = {name: k for k, name in enumerate(header) if k > 0}
        scale_columns = [0]

    # Data
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        row = _parse_row(line, number)
        if len(row) != len(header):
            raise ValueError(f"{path} line {number}: {len(row)} fields, header has {len(header)}")
        rows.append(row)
    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} contains a NaN or infinite value")

    time = table[:, 0]
    for column in scale_columns[1:]:
        if not np.array_equal(table[:, column], time):
            raise ValueError(f"{path}: scale column {column} differs from the first")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time is not strictly increasing")

    result = {"time": time}
    for name in names:
        key = name.strip().lower()
        if key not in value_columns:
            raise ValueError(f"vector {name!r} not in {path} (has {', '.join(header[1:])})")
        result[name] = table[:, value_columns[key]].copy()
    return result
