# ---------------------------------------------------------------------------
# test_prbs.py  Tests of the PRBS7 generator
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from rx14.prbs import prbs7


def recurrence(seed, count):
    """Bits of b[n] = b[n-6] xor b[n-7], with the seed as the first seven bits."""
    bits = [(seed >> (6 - k)) & 1 for k in range(7)]
    while len(bits) < count:
        bits.append(bits[-6] ^ bits[-7])
    return bits[:count]


def test_first_bits_from_all_ones():
    assert "".join(str(b) for b in prbs7(16)) == "1111111000000100"


@pytest.mark.parametrize("seed", [0x7F, 0x01, 0x55, 0x40])
def test_matches_recurrence(seed):
    assert prbs7(300, seed).tolist() == recurrence(seed, 300)


def test_period_is_127():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert int(bits[:127].sum()) == 64

    # 127 is prime, so the only shorter period would be a constant
    assert 0 < bits[:127].sum() < 127


def test_output_type():
    bits = prbs7(10)
    assert bits.dtype == np.uint8
    assert bits.shape == (10,)


@pytest.mark.parametrize("seed", [0, 0x80, -1, 1.0, True])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed)


@pytest.mark.parametrize("count", [0, -5, 2.5, "16", None, True])
def test_bad_count_raises(count):
    with pytest.raises(ValueError):
        prbs7(count)
