# ---------------------------------------------------------------------------
# test_compare.py  Tests of the PRBS7 bit comparison
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from rx14 import compare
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


# ---------------------------------------------------------------------------
# Latency search
# ---------------------------------------------------------------------------

def _sent(count=200):
    from rx14.prbs import prbs7
    return prbs7(count)


def test_latency_known():
    sent = _sent()
    stream = np.concatenate([np.zeros(37, dtype=np.uint8), sent])
    latency, errors, compared = compare.best_latency(stream, sent, 32, 127)
    assert (latency, errors, compared) == (37, 0, 127)


def test_latency_counts_flipped_bits():
    sent = _sent()
    stream = np.concatenate([np.ones(5, dtype=np.uint8), sent]).copy()
    for index in (5 + 40, 5 + 41, 5 + 100):
        stream[index] ^= 1
    assert compare.best_latency(stream, sent, 32, 127) == (5, 3, 127)


def test_latency_flip_outside_window_is_not_counted():
    sent = _sent()
    stream = sent.copy()
    stream[10] ^= 1
    stream[170] ^= 1
    assert compare.best_latency(stream, sent, 32, 127) == (0, 0, 127)


def test_latency_inverted_stream_fails_every_bit():
    sent = _sent(159)
    stream = 1 - sent
    latency, errors, _ = compare.best_latency(stream, sent, 32, 127)
    assert (latency, errors) == (0, 127)


def test_latency_tie_takes_smallest_both_orders():
    sent = np.array([0, 1] * 20, dtype=np.uint8)
    stream = np.array([0, 1] * 30, dtype=np.uint8)
    assert compare.best_latency(stream, sent, 4, 10)[0] == 0
    stream = np.array([1, 0] * 30, dtype=np.uint8)
    assert compare.best_latency(stream, sent, 4, 10)[0] == 1


def test_latency_stream_too_short():
    sent = _sent()
    with pytest.raises(ValueError):
        compare.best_latency(sent[:100], sent, 32, 127)


def test_latency_garbled_stream():
    sent = _sent()
    with pytest.raises(ValueError):
        compare.best_latency(np.full(200, 2), sent, 32, 127)
    with pytest.raises(ValueError):
        compare.best_latency([], sent, 32, 127)


def test_latency_window_outside_sent():
    sent = _sent(100)
    with pytest.raises(ValueError):
        compare.best_latency(np.zeros(300, dtype=np.uint8), sent, 32, 127)
