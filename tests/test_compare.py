# ---------------------------------------------------------------------------
# test_compare.py  Tests of the PRBS7 bit comparison
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from rx14.compare import best_alignment, count_errors
from rx14.prbs import prbs7

PATTERN = prbs7(127)


def reference(observed, pattern, stride):
    """Brute-force best offset, smallest on a tie."""
    best = None
    for offset in range(127):
        errors = sum(int(observed[k] != pattern[(offset + stride * k) % 127])
                     for k in range(len(observed)))
        if best is None or errors < best[1]:
            best = (offset, errors)
    return best


def test_known_offset():
    observed = np.roll(PATTERN, -40)[:100]
    assert best_alignment(observed, PATTERN) == (40, 0)


def test_known_offset_with_errors():
    observed = np.roll(PATTERN, -90)[:127].copy()
    observed[[3, 50, 111]] ^= 1
    assert best_alignment(observed, PATTERN) == (90, 3)


def test_wraps_past_one_period():
    observed = np.tile(PATTERN, 2)[5:5 + 200]
    assert best_alignment(observed, PATTERN) == (5, 0)


def test_half_rate_stride():
    positions = (17 + 2 * np.arange(64)) % 127
    assert best_alignment(PATTERN[positions], PATTERN, stride=2) == (17, 0)

    # Every other bit of PRBS7 is PRBS7 again, so only the offset tells
    assert best_alignment(PATTERN[positions], PATTERN)[0] != 17


def test_against_brute_force():
    generator = np.random.default_rng(7)
    cases = [np.zeros(7, dtype=np.uint8), np.ones(9, dtype=np.uint8)]
    cases += [generator.integers(0, 2, size) for size in (7, 12, 30)]
    for observed in cases:
        for stride in (1, 2):
            assert best_alignment(observed, PATTERN, stride) == reference(observed, PATTERN, stride)


def test_count_errors():
    assert count_errors([1, 0, 1, 1], [1, 1, 1, 0]) == 2
    assert count_errors(PATTERN, PATTERN) == 0
    assert count_errors(PATTERN, 1 - PATTERN) == 127


@pytest.mark.parametrize("observed, pattern, stride", [
    ([], PATTERN, 1),
    ([1, 0, 1, 1, 0, 0], PATTERN, 1),
    ([1, 0, 2, 1, 0, 0, 1], PATTERN, 1),
    ([[1, 0, 1, 1, 0, 0, 1]], PATTERN, 1),
    ([1, 0, 1, 1, 0, 0, 1], PATTERN[:126], 1),
    ([1, 0, 1, 1, 0, 0, 1], np.append(PATTERN, 1), 1),
    ([1, 0, 1, 1, 0, 0, 1], PATTERN, 0),
    ([1, 0, 1, 1, 0, 0, 1], PATTERN, 127),
    ([1, 0, 1, 1, 0, 0, 1], PATTERN, 1.5),
])
def test_bad_alignment_input_raises(observed, pattern, stride):
    with pytest.raises(ValueError):
        best_alignment(observed, pattern, stride)


@pytest.mark.parametrize("observed, expected", [
    ([], []),
    ([1, 0], [1, 0, 1]),
    ([1, 0, 3], [1, 0, 1]),
    ([1, 0, 1], [1, -1, 1]),
])
def test_bad_count_input_raises(observed, expected):
    with pytest.raises(ValueError):
        count_errors(observed, expected)
