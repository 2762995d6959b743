"""lofzq/last_word.py: a read's last word at the demux pair, on waves worked out by hand."""

import numpy as np
import pytest

from lofzq.edges import MeasureError
from lofzq.last_word import last_word, last_word_bits, loads, reset_window, settled

PS = 1e-12
NS = 1e-9
VDD = 0.7
T = np.arange(0, 3001) * PS                      # 0..3 ns on a 1 ps grid


def wave(edges, start=0.0, ramp=20 * PS):
    """0/VDD levels from `start`, a straight ramp of `ramp` (s, 0 to 100 %) centred on each edge time."""
    v = np.full_like(T, start * VDD)
    level = start
    for t in edges:
        step = np.clip((T - t) / ramp + 0.5, 0, 1)
        v += step * VDD * (1 - 2 * level)
        level = 1 - level
    return v


# rst low from 0.2 to 2.0 ns; loads: even at 0.5, 1.0, 1.5 ns, odd at 0.625, 1.125, 1.625 ns, each ckd high
# 250 ps, so the odd one falls (wclk rises) last at 1.875 ns
RST = wave([0.2 * NS, 2.0 * NS], start=1)
EVEN = wave([0.5 * NS, 0.75 * NS, 1.0 * NS, 1.25 * NS, 1.5 * NS, 1.75 * NS])
ODD = wave([0.625 * NS, 0.875 * NS, 1.125 * NS, 1.375 * NS, 1.625 * NS, 1.875 * NS])
QUIET = [np.zeros_like(T)] * 4
# the odd demux's d2 rises 30 ps after its last load: 10 % to 90 % of a 20 ps ramp ends 8 ps after its middle
D2 = wave([1.655 * NS])


def test_known_answer():
    got = last_word(T, EVEN, ODD, RST, QUIET, QUIET[:2] + [D2, QUIET[3]], VDD, 0.1 * NS)
    assert got.load_even_s == pytest.approx(1.5 * NS, abs=0.01 * PS)
    assert got.load_odd_s == pytest.approx(1.625 * NS, abs=0.01 * PS)
    assert got.settled_s == pytest.approx(1.663 * NS, abs=0.01 * PS)
    assert got.wclk_s == pytest.approx(1.875 * NS, abs=0.01 * PS)
    assert got.rst_s == pytest.approx(2.0 * NS, abs=0.01 * PS)
    assert got.wclk_margin_s == pytest.approx(212 * PS, abs=0.01 * PS)
    assert got.rst_margin_s == pytest.approx(337 * PS, abs=0.01 * PS)
    assert got.by_reset == 0


def test_unchanged_word_settles_at_its_load():
    got = last_word(T, EVEN, ODD, RST, QUIET, QUIET, VDD, 0.1 * NS)
    assert got.settled_s == pytest.approx(1.625 * NS, abs=0.01 * PS)


def test_even_data_late_sets_the_settling():
    late = wave([1.7 * NS])                       # an even output still moving after the odd load
    got = last_word(T, EVEN, ODD, RST, [late] + QUIET[1:], QUIET, VDD, 0.1 * NS)
    assert got.settled_s == pytest.approx(1.708 * NS, abs=0.01 * PS)


def test_reset_makes_the_rise():
    # the odd ckd stays high after its last load until rst rises; it falls 20 ps later
    odd = wave([0.625 * NS, 0.875 * NS, 1.125 * NS, 1.375 * NS, 1.625 * NS, 2.02 * NS])
    got = last_word(T, EVEN, odd, RST, QUIET, QUIET, VDD, 0.1 * NS)
    assert got.by_reset == 1
    assert got.wclk_s == pytest.approx(2.02 * NS, abs=0.01 * PS)
    assert got.rst_margin_s == pytest.approx(375 * PS, abs=0.01 * PS)


def test_a_load_after_the_reset_is_not_counted():
    # rst rises at 1.6 ns: the odd load at 1.625 ns is cut, so the last word is the one of 1.0 and 1.125 ns,
    # and the even load of 1.5 ns leaves the pair's word cut
    rst = wave([0.2 * NS, 1.6 * NS], start=1)
    with pytest.raises(MeasureError, match="cut"):
        last_word(T, EVEN, ODD, rst, QUIET, QUIET, VDD, 0.1 * NS)


def test_both_orders():
    # the even and the odd demux swapped: the odd one would load first
    with pytest.raises(MeasureError, match="cut"):
        last_word(T, ODD, EVEN, RST, QUIET, QUIET, VDD, 0.1 * NS)


def test_window_and_loads():
    window = reset_window(T, RST, VDD, 0.0)
    assert window == pytest.approx((0.2 * NS, 2.0 * NS), abs=0.01 * PS)
    assert loads(T, ODD, VDD, window) == pytest.approx([0.625 * NS, 1.125 * NS, 1.625 * NS], abs=0.01 * PS)
    with pytest.raises(MeasureError, match="never leave reset"):
        reset_window(T, RST, VDD, 0.5 * NS)
    with pytest.raises(MeasureError, match="never closes"):
        reset_window(T, wave([0.2 * NS], start=1), VDD, 0.0)


def test_stuck_output_fails():
    stuck = np.where(T > 1.65 * NS, 0.5 * VDD, 0.0)
    with pytest.raises(MeasureError, match="never settles"):
        settled(T, stuck, VDD, 1.6 * NS, 2.5 * NS)


def test_no_fall_after_the_last_load_fails():
    odd = wave([0.625 * NS, 0.875 * NS, 1.125 * NS, 1.375 * NS, 1.625 * NS])
    with pytest.raises(MeasureError, match="never falls"):
        last_word(T, EVEN, odd, RST, QUIET, QUIET, VDD, 0.1 * NS)


def test_garbled_input_fails():
    bad = EVEN.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        last_word(T, bad, ODD, RST, QUIET, QUIET, VDD, 0.1 * NS)
    with pytest.raises(MeasureError, match="four"):
        last_word(T, EVEN, ODD, RST, QUIET[:3], QUIET, VDD, 0.1 * NS)
    with pytest.raises(MeasureError):
        last_word(T[:-1], EVEN, ODD, RST, QUIET, QUIET, VDD, 0.1 * NS)


SENT = np.array([1, 0] * 16)                      # 32 bits


def test_last_word_bits_known_answers():
    # offset 1: the last bit at place 32, the fifth word (32..39) holds it alone
    received = np.r_[0, SENT, np.zeros(7, int)]
    assert last_word_bits(SENT, received, 1) == (1, 0)
    # offset 0: the fourth word (24..31) holds the last eight bits; two of them wrong
    received = SENT.copy()
    received[[25, 31]] ^= 1
    assert last_word_bits(SENT, received, 0) == (8, 2)
    # offset 3: places 32..34 in the fifth word
    received = np.r_[np.zeros(3, int), SENT, np.zeros(5, int)]
    assert last_word_bits(SENT, received, 3) == (3, 0)


def test_last_word_missing_counts_as_errors():
    # offset 1 with only four words received: D31 not delivered
    assert last_word_bits(SENT, np.r_[0, SENT[:31]], 1) == (1, 1)
    # offset 3, the fifth word cut after its first bit
    assert last_word_bits(SENT, np.r_[np.zeros(3, int), SENT[:30]], 3) == (3, 2)


def test_last_word_bits_garbled_input_fails():
    with pytest.raises(MeasureError):
        last_word_bits(SENT, np.r_[2, SENT], 1)
    with pytest.raises(MeasureError):
        last_word_bits(SENT, SENT, -1)
    with pytest.raises(MeasureError):
        last_word_bits(SENT, SENT, 0, word=0)
