# ---------------------------------------------------------------------------
# test_error_slicer.py  Tests of error samples and one level
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from rx14.error_slicer import (latch_samples, one_level_mv, one_levels_by_previous, previous_bits,
                               ratio_on_ones)
from rx14.eye import height_at

UI = 1 / 14e9


def test_latch_samples_read_levels_at_instants():
    time = np.linspace(0, 1e-9, 1001)
    latch = np.where(time < 0.5e-9, 0.0, 0.7)
    assert list(latch_samples(time, latch, [0.2e-9, 0.8e-9], 0.7)) == [0, 1]
    assert list(latch_samples(time, 0.7 - latch, [0.2e-9, 0.8e-9], 0.7)) == [1, 0]


def test_latch_samples_refuse_bad_supply():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        latch_samples(time, time, [0.5e-9], 0.0)


def test_ratio_counts_only_ones():
    bits = [1, 1, 1, 1, 0, 0, 0, 0]
    errors = [1, 0, 0, 0, 1, 1, 1, 1]
    assert ratio_on_ones(errors, bits) == pytest.approx(0.25)
    assert ratio_on_ones([0, 1, 1, 1, 0, 0, 0, 0], bits) == pytest.approx(0.75)


def test_ratio_refuses_garbled_input():
    with pytest.raises(ValueError):
        ratio_on_ones([1, 0], [1])
    with pytest.raises(ValueError):
        ratio_on_ones([1, 2], [1, 1])
    with pytest.raises(ValueError):
        ratio_on_ones([1, 0], [0, 0])
    with pytest.raises(ValueError):
        ratio_on_ones([], [])


def test_one_level_is_median_of_ones_in_mv():
    values = [0.20, 0.24, 0.22, -0.30, -0.10]
    bits = [1, 1, 1, 0, 0]
    assert one_level_mv(values, bits) == pytest.approx(220.0)
    with pytest.raises(ValueError):
        one_level_mv([0.2, np.nan], [1, 1])
    with pytest.raises(ValueError):
        one_level_mv([0.2, 0.1], [0, 0])


def test_height_at_follows_the_offset():
    # triangle eye: levels +/-0.2 V at the centre, falling linearly to 0 half a UI away
    bits = np.array([1, 0] * 20)
    instants = (np.arange(bits.size) + 0.5) * UI
    time = np.linspace(0, (bits.size + 1) * UI, 40001)
    position = (time / UI) % 1.0
    shape = 0.2 * (1 - 2 * np.abs(position - 0.5))
    index = np.minimum((time / UI).astype(int), bits.size - 1)
    v = np.where(bits[index] == 1, shape, -shape)
    assert height_at(time, v, instants, bits, 0.0) == pytest.approx(400.0, rel=5e-3)
    assert height_at(time, v, instants, bits, 0.25 * UI) == pytest.approx(200.0, rel=1e-2)
    assert height_at(time, v, instants, bits, -0.25 * UI) == pytest.approx(200.0, rel=1e-2)
    with pytest.raises(ValueError):
        height_at(time, v, instants, bits, np.nan)
    with pytest.raises(ValueError):
        height_at(time, v, instants, np.ones(bits.size), 0.0)


def test_ones_split_by_previous_bit():
    values = np.array([0.180, 0.181, 0.190, -0.2, 0.192, 0.179])
    bits = np.array([1, 1, 1, 0, 1, 1])
    previous = np.array([1, 1, 0, 1, 0, -1])
    after_one, after_zero = one_levels_by_previous(values, bits, previous)
    assert after_one == pytest.approx(180.5)
    assert after_zero == pytest.approx(191.0)


def test_ones_split_gives_nan_for_an_empty_side():
    after_one, after_zero = one_levels_by_previous([0.18, 0.19], [1, 1], [1, 1])
    assert after_one == pytest.approx(185.0)
    assert np.isnan(after_zero)


def test_ones_split_refuses_garbled_input():
    with pytest.raises(ValueError):
        one_levels_by_previous([0.18, 0.19], [1, 1], [1])
    with pytest.raises(ValueError):
        one_levels_by_previous([0.18, 0.19], [1, 1], [1, 2])
    with pytest.raises(ValueError):
        one_levels_by_previous([0.18, float("nan")], [1, 1], [1, 0])
    with pytest.raises(ValueError):
        one_levels_by_previous([0.18, 0.19], [0, 0], [1, 0])


def test_previous_bit_is_the_other_slice_one_ui_earlier():
    even = np.array([2, 4, 6]) * UI
    odd = np.array([1, 3, 5, 7]) * UI
    odd_bits = np.array([0, 1, 1, 0], dtype=np.uint8)
    assert list(previous_bits(even, odd, odd_bits, UI)) == [0, 1, 1]
    # an edge with no odd edge before it, and the later odd edge never taken
    assert list(previous_bits(np.array([0, 2]) * UI, odd, odd_bits, UI)) == [-1, 0]
    with pytest.raises(ValueError):
        previous_bits(even, odd, odd_bits[:2], UI)
    with pytest.raises(ValueError):
        previous_bits(even, odd, odd_bits, 0.0)
