"""Sampling bits from a waveform and aligning received bits with sent ones, on known answers."""

import numpy as np
import pytest

from lofzq.bits import BitCompare, compare, compare_at, sample
from lofzq.edges import MeasureError
from lofzq.prbs import prbs7

NS = 1e-9
RAMP_T = np.array([0.0, 1.0]) * NS
RAMP = np.array([0.0, 1.0])  # 1 V/ns


def test_sample_reads_above_threshold_as_one():
    assert list(sample(RAMP_T, RAMP, np.array([0.2, 0.6]) * NS, 0.5)) == [0, 1]
    assert list(sample(RAMP_T, RAMP, np.array([0.2, 0.6]) * NS, 0.1)) == [1, 1]
    assert list(sample(RAMP_T, RAMP, np.array([0.2, 0.6]) * NS, 0.7)) == [0, 0]
    on = sample(np.array([0.0, 1.0, 2.0]) * NS, [0.0, 0.5, 1.0], [1.0 * NS], 0.5)
    assert list(on) == [0]  # exactly on the threshold reads 0


def test_sample_recovers_nrz_bits_at_bit_centres():
    ui, bits = 125e-12, prbs7(100)
    t = np.arange(len(bits) * 10 + 1) * ui / 10
    wave = 0.25 * bits[np.minimum(np.arange(t.size) // 10, len(bits) - 1)]
    assert np.array_equal(sample(t, wave, (np.arange(len(bits)) + 0.5) * ui, 0.125), bits)
    # 0.7 UI late, every read lands on the next bit
    assert np.array_equal(sample(t, wave, (np.arange(len(bits) - 1) + 1.2) * ui, 0.125), bits[1:])


@pytest.mark.parametrize("times", [[-0.1 * NS], [1.1 * NS], [], [np.nan], [[0.5 * NS]]])
def test_sample_time_off_the_waveform_raises(times):
    with pytest.raises(MeasureError):
        sample(RAMP_T, RAMP, times, 0.5)


def test_sample_garbled_wave_raises():
    with pytest.raises(MeasureError):
        sample(RAMP_T, [0.0, np.nan], [0.5 * NS], 0.5)
    with pytest.raises(MeasureError):
        sample(RAMP_T, RAMP, [0.5 * NS], np.nan)


SENT = prbs7(200)


def test_compare_finds_a_positive_shift():
    assert compare(SENT, SENT[5:105]) == BitCompare(bits=100, errors=0, shift=5)


def test_compare_finds_a_negative_shift():
    received = np.concatenate(([1, 1, 0], SENT[:97]))  # received[k] = sent[k - 3] for k >= 3
    assert compare(SENT, received) == BitCompare(bits=97, errors=0, shift=-3)


def test_compare_counts_errors_at_the_best_shift():
    received = SENT[5:105].copy()
    received[[0, 40, 99]] ^= 1
    assert compare(SENT, received) == BitCompare(bits=100, errors=3, shift=5)


def test_compare_beyond_max_shift_finds_no_alignment():
    result = compare(SENT, SENT[20:120], max_shift=16)
    assert result.shift != 20 and result.errors > 20


def test_ties_go_to_the_smallest_shift_either_side():
    sent = np.array([0, 0, 1, 1] * 10)  # matches itself every 4 bits
    assert compare(sent, sent[1:21]).shift == 1    # +1 beats -3
    assert compare(sent, sent[3:23]).shift == -1   # -1 beats +3
    sent = np.array([0, 1] * 20)
    assert compare(sent, 1 - sent) == BitCompare(bits=39, errors=0, shift=1)  # +1 and -1 tie: the positive


def test_shifts_with_fewer_than_8_bits_overlapping_do_not_count():
    sent = np.array([0, 1] * 10)  # 20 bits
    received = np.array([0, 1, 0, 1, 0, 1, 1, 1, 1, 1])  # bits 14..19 of sent, then ones
    assert compare(sent, received, max_shift=16).shift != 14


@pytest.mark.parametrize("sent, received, max_shift", [
    (SENT[:7], SENT[:7], 0),          # fewer than 8 bits overlap
    (SENT, SENT[:7], 4),
    ([], SENT, 4),
    (SENT, [], 4),
    (SENT[:20], [0, 1, 2] * 4, 4),    # not a bit
    (SENT[:20], [0, np.nan] * 6, 4),
    (SENT, SENT, -1),
    (SENT, SENT, 1.5),
])
def test_compare_refuses(sent, received, max_shift):
    with pytest.raises(MeasureError):
        compare(sent, received, max_shift)


def test_compare_at_reads_the_burst_at_its_offset_first_and_last_bit_included():
    sent = prbs7(40, state=0x35)
    received = np.r_[[1, 0, 1], sent, [0, 1]]
    assert compare_at(sent, received, 3) == BitCompare(40, 0, 3)


def test_compare_at_does_no_shift_search():
    sent = prbs7(40, state=0x35)
    received = np.r_[[1, 0, 1], sent, [0, 1]]
    wrong = compare_at(sent, received, 2)
    assert wrong.shift == 2 and wrong.bits == 40 and wrong.errors > 5
    assert compare_at(sent, received, 4).errors > 5


def test_compare_at_counts_only_bits_with_a_place_and_every_error():
    sent = prbs7(40, state=0x35)
    received = sent[2:38].copy()              # the first two and last two bits never received
    received[[0, 35]] ^= 1                    # and the first and last received ones wrong
    assert compare_at(sent, received, -2) == BitCompare(36, 2, -2)
    assert compare_at(sent, sent[:10], 0) == BitCompare(10, 0, 0)
    assert compare_at(sent, sent[:10], 12) == BitCompare(0, 0, 12)


@pytest.mark.parametrize("offset", [1.5, "two", None])
def test_compare_at_refuses_an_offset_that_is_not_whole(offset):
    with pytest.raises(MeasureError):
        compare_at(prbs7(16), prbs7(16), offset)


def test_compare_at_refuses_garbled_bits():
    with pytest.raises(MeasureError):
        compare_at([0, 1, 2], prbs7(16), 0)
