# ---------------------------------------------------------------------------
# deser.py  Word capture of the deserializer outputs
# ---------------------------------------------------------------------------

import numpy as np

from rx14.eye import checked_trace, rising_edges, sample

WORD_BITS = 8


def decide(values, level):
    """Return 1 where values lie above level, else 0, as uint8."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values to decide")
    if not np.all(np.isfinite(values)):
        raise ValueError("values contain a NaN or infinite value")
    if not np.isfinite(level):
        raise ValueError(f"level must be finite, got {level}")
    return (values > level).astype(np.uint8)


def words_at_edges(time, d_waves, clock, vdd):
    """Return the bits of D0..D7 at each rising clock edge, word by word, D0 first."""
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    d_waves = list(d_waves)
    if len(d_waves) != WORD_BITS:
        raise ValueError(f"need {WORD_BITS} data waveforms D0..D7, got {len(d_waves)}")
    time, clock = checked_trace(time, clock)
    for index, wave in enumerate(d_waves):
        if np.shape(wave) != time.shape:
            raise ValueError(f"D{index} has shape {np.shape(wave)}, time has {time.shape}")
        checked_trace(time, wave)

    edges = rising_edges(time, clock, vdd / 2)
    if edges.size == 0:
        raise ValueError("the clock has no rising edge through vdd/2")

    # Rows are words, columns D0..D7
    words = np.column_stack([decide(sample(time, wave, edges), vdd / 2) for wave in d_waves])
    return words.reshape(-1)
