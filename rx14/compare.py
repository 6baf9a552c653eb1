# ---------------------------------------------------------------------------
# compare.py  Bit comparison against a PRBS7 period
# ---------------------------------------------------------------------------

import numpy as np

PERIOD = 127
MINIMUM_OBSERVED = 7


def _binary(values, name):
    """Check a non-empty one-dimensional 0/1 sequence."""
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional sequence")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.uint8)


def count_errors(observed, expected):
    """Count mismatches between two equal-length bit sequences."""
    observed = _binary(observed, "observed")
    expected = _binary(expected, "expected")
    if observed.size != expected.size:
        raise ValueError(f"observed has {observed.size} bits, expected has {expected.size}")
    return int(np.count_nonzero(observed != expected))


def best_alignment(observed, pattern, stride=1):
    """Return (offset, errors) of the cyclic pattern offset that best fits observed."""
    observed = _binary(observed, "observed")
    pattern = _binary(pattern, "pattern")
    if pattern.size != PERIOD:
        raise ValueError(f"pattern must hold one {PERIOD}-bit period, got {pattern.size}")
    if observed.size < MINIMUM_OBSERVED:
        raise ValueError(f"observed needs {MINIMUM_OBSERVED} bits or more, got {observed.size}")
    if isinstance(stride, bool) or not isinstance(stride, (int, np.integer)) or stride < 1:
        raise ValueError(f"stride must be a positive integer, got {stride!r}")
    if stride % PERIOD == 0:
        raise ValueError(f"stride {stride} is a multiple of the period")

    # Every offset at once
    offsets = np.arange(PERIOD)
    positions = (offsets[:, None] + stride * np.arange(observed.size)[None, :]) % PERIOD
    errors = np.count_nonzero(pattern[positions] != observed[None, :], axis=1)
    best = int(np.argmin(errors))
    return best, int(errors[best])


def best_latency(stream, sent, first, count):
    """Return (latency, errors, compared) for sent[first:first+count] found in stream.

    stream[first + latency + k] is compared with sent[first + k] for every
    latency that keeps the whole window inside the stream. The fewest errors
    win, and on a tie the smallest latency.
    """
    stream = _binary(stream, "stream")
    sent = _binary(sent, "sent")
    if first < 0 or count < 1 or first + count > sent.size:
        raise ValueError(f"window {first}..{first + count} does not fit {sent.size} sent bits")
    if stream.size < first + count:
        raise ValueError(f"stream holds {stream.size} bits, too few for the window ending at {first + count}")
    expected = sent[first:first + count]
    best = None
    for latency in range(stream.size - first - count + 1):
        errors = int(np.count_nonzero(stream[first + latency:first + latency + count] != expected))
        if best is None or errors < best[1]:
            best = (latency, errors, count)
    return best
