# ---------------------------------------------------------------------------
# prbs.py  PRBS7 pattern generator
# ---------------------------------------------------------------------------

import numpy as np

PERIOD = 127


def prbs7(count, seed=0x7F):
    """Return count bits of the PRBS7 sequence (x^7 + x^6 + 1) as uint8."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)):
        raise ValueError(f"prbs7 count must be an integer, got {count!r}")
    if count < 1:
        raise ValueError(f"prbs7 count must be at least 1, got {count}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise ValueError(f"prbs7 seed must be an integer, got {seed!r}")
    if not 1 <= seed <= 0x7F:
        raise ValueError(f"prbs7 seed must be a nonzero 7-bit value, got {seed:#x}")

    # Bit 6 is stage 7, so the first seven bits out are the seed, MSB first
    state = int(seed)
    bits = np.empty(int(count), dtype=np.uint8)
    for n in range(int(count)):
        bits[n] = (state >> 6) & 1
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits
