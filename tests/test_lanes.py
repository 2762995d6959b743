"""Two lanes' streams compared: bits on the same UIs, a pattern's distance from its own shifts, and
the skew between two outputs' edges, on known answers."""

import numpy as np
import pytest

from lofzq.edges import MeasureError
from lofzq.lanes import SameBits, ShiftDistance, edge_skew, same_bits, shift_distance
from lofzq.prbs import unpack

PS = 1e-12
WORDS = unpack([0xE8, 0x13], 8)   # the lanes2 deck's words, b0 first


def test_same_bits_counts_agreeing_uis():
    assert same_bits([0, 1, 1, 0, 1], [0, 1, 0, 0, 1]) == SameBits(5, 4)
    assert same_bits(WORDS, WORDS) == SameBits(16, 16)
    assert same_bits(WORDS, 1 - WORDS) == SameBits(16, 0)


def test_same_bits_sees_a_stream_four_uis_late():
    late = np.concatenate(([0, 0, 0, 0], WORDS[:-4]))
    assert same_bits(WORDS, late).same < 16


@pytest.mark.parametrize("a, b", [([0, 1, 1], [0, 1]), ([], []), ([0, 2], [0, 1]), ([0, np.nan], [0, 1]),
                                  ([[0, 1]], [[0, 1]])])
def test_same_bits_garbled_input_raises(a, b):
    with pytest.raises(MeasureError):
        same_bits(a, b)


def test_shift_distance_of_the_deck_words():
    # 0001 0111 1100 1000 against itself one UI on: UIs 2, 3, 4, 9, 11 and 12 differ; shifts 2..8
    # differ in 6, 6, 6, 8, 7, 7, 7 UIs, so the least is 6, first at a shift of 1
    assert shift_distance(WORDS, 8) == ShiftDistance(6, 1)


def test_shift_distance_finds_a_repeating_pattern():
    # a word that is its own rotation by 4 (0x33, 1100 1100) repeated: a shift of 4 matches
    bits = unpack([0x33, 0x33], 8)
    assert shift_distance(bits, 8) == ShiftDistance(0, 4)
    assert shift_distance(bits, 3).differ > 0        # within 3 UIs no shift maps it onto itself


@pytest.mark.parametrize("bits, expected", [
    ([0, 1, 0, 1, 0, 1, 0, 1], ShiftDistance(0, 2)),   # the least at the second shift: 7 then 0
    ([0, 0, 1, 1, 0, 0, 1, 1], ShiftDistance(3, 1)),   # the least at the first shift: 3 then 6
])
def test_shift_distance_takes_the_least_in_both_orders(bits, expected):
    assert shift_distance(bits, 2) == expected


@pytest.mark.parametrize("bits, max_shift", [([0, 1, 1], 3), ([0, 1, 1], 0), ([0, 1, 1], 1.5), ([], 1),
                                             ([0, 3, 1], 1)])
def test_shift_distance_garbled_input_raises(bits, max_shift):
    with pytest.raises(MeasureError):
        shift_distance(bits, max_shift)


def square(t, rises, falls):
    """A 0/1 V wave with 1 ps ramps centred on the given rise and fall times."""
    wave = np.zeros_like(t)
    for r in rises:
        wave += np.clip((t - r) / PS + 0.5, 0, 1)
    for f in falls:
        wave -= np.clip((t - f) / PS + 0.5, 0, 1)
    return wave


T = np.arange(0, 1000.05, 0.1) * PS


def test_edge_skew_known_answer():
    a = square(T, [100 * PS, 500 * PS], [300 * PS, 700 * PS])
    b = square(T, [103 * PS, 502 * PS], [301 * PS, 705 * PS])
    assert edge_skew(T, a, b, 0.5) == pytest.approx(5 * PS, abs=0.01 * PS)
    assert edge_skew(T, a, a, 0.5) == pytest.approx(0, abs=0.01 * PS)


@pytest.mark.parametrize("rise_s, fall_s", [(7 * PS, 2 * PS), (2 * PS, 7 * PS)])
def test_edge_skew_worst_in_both_orders(rise_s, fall_s):
    a = square(T, [200 * PS], [600 * PS])
    b = square(T, [200 * PS + rise_s], [600 * PS + fall_s])
    assert edge_skew(T, a, b, 0.5) == pytest.approx(7 * PS, abs=0.01 * PS)
    assert edge_skew(T, b, a, 0.5) == pytest.approx(7 * PS, abs=0.01 * PS)   # lanes swapped


def test_edge_skew_counts_an_extra_edge():
    a = square(T, [200 * PS], [600 * PS])
    b = square(T, [200 * PS, 800 * PS], [600 * PS, 900 * PS])      # b has a pulse that a lacks
    # b's rise at 800 ps is 600 ps from a's only rise, its fall at 900 ps 300 ps from a's only fall
    assert edge_skew(T, a, b, 0.5) == pytest.approx(600 * PS, abs=0.01 * PS)
    assert edge_skew(T, b, a, 0.5) == pytest.approx(600 * PS, abs=0.01 * PS)


def test_edge_skew_garbled_input_raises():
    a = square(T, [200 * PS], [600 * PS])
    with pytest.raises(MeasureError):
        edge_skew(T, a, np.zeros_like(T), 0.5)                    # b never moves
    with pytest.raises(MeasureError):
        edge_skew(T, np.zeros_like(T), np.zeros_like(T), 0.5)     # neither moves
    with pytest.raises(MeasureError):
        edge_skew(T, a, np.where(T > 500 * PS, np.nan, a), 0.5)
    with pytest.raises(MeasureError):
        edge_skew(T, a, a[:-1], 0.5)
