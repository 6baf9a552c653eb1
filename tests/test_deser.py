# ---------------------------------------------------------------------------
# test_deser.py  Tests of the deserializer word capture
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from rx14.deser import decide, words_at_edges

VDD = 0.7
PERIOD = 1 / 1.75e9
FIRST_EDGE = 0.3e-9
WORDS = [
    [1, 0, 0, 0, 0, 0, 0, 0],
    [0, 1, 1, 0, 1, 0, 0, 1],
    [1, 1, 1, 1, 0, 0, 0, 0],
]


def capture_case(words):
    """Word clock and D0..D7 that change halfway between rising edges."""
    time = np.arange(0, FIRST_EDGE + len(words) * PERIOD - 0.2e-9, 1e-12)
    phase = ((time - FIRST_EDGE) / PERIOD) % 1.0
    clock = np.where(phase < 0.5, VDD, 0.0)
    clock = np.convolve(clock, np.ones(15) / 15, mode="same")
    clock[:20] = 0.0
    word = np.clip(np.floor((time - FIRST_EDGE) / PERIOD + 0.5).astype(int), 0, len(words) - 1)
    waves = [np.array(words)[word, bit] * VDD * 0.9 + 0.02 for bit in range(8)]
    return time, waves, clock


def test_words_d0_first():
    time, waves, clock = capture_case(WORDS)
    stream = words_at_edges(time, waves, clock, VDD)
    assert stream.tolist() == [bit for word in WORDS for bit in word]
    assert stream.dtype == np.uint8


def test_decide():
    assert decide([0.1, 0.35, 0.36, 0.7], 0.35).tolist() == [0, 0, 1, 1]


@pytest.mark.parametrize("values, level", [([], 0.35), ([0.1, np.nan], 0.35), ([0.1], np.inf)])
def test_bad_decide_input_raises(values, level):
    with pytest.raises(ValueError):
        decide(values, level)


def test_seven_waves_raise():
    time, waves, clock = capture_case(WORDS)
    with pytest.raises(ValueError, match="8 data waveforms"):
        words_at_edges(time, waves[:7], clock, VDD)


def test_short_wave_raises():
    time, waves, clock = capture_case(WORDS)
    waves[3] = waves[3][:-1]
    with pytest.raises(ValueError, match="D3"):
        words_at_edges(time, waves, clock, VDD)


def test_stopped_clock_raises():
    time, waves, clock = capture_case(WORDS)
    with pytest.raises(ValueError, match="no rising edge"):
        words_at_edges(time, waves, np.zeros_like(time), VDD)


def test_bad_vdd_raises():
    time, waves, clock = capture_case(WORDS)
    with pytest.raises(ValueError):
        words_at_edges(time, waves, clock, 0.0)
