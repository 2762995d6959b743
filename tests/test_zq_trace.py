"""The ZQ step trace against code lines and a step clock whose values are written out by hand."""

import numpy as np
import pytest

from lofzq.edges import MeasureError
from lofzq.zq_trace import code_at, step_trace

NS = 1e-9
VDD = 0.7
T = np.arange(0, 1001) * 0.1 * NS  # 0 .. 100 ns, 0.1 ns grid


def lines_for(changes):
    """Six bit lines (bit 0 first) holding code c from each time t of [(t_ns, c), ...] on, 20 ps edges."""
    code = np.zeros_like(T, dtype=int)
    for t_ns, value in changes:
        code[T >= t_ns * NS] = value
    return [VDD * ((code >> k) & 1).astype(float) for k in range(6)]


def clock(rises_ns, high_ns=10.0):
    wave = np.zeros_like(T)
    for t in rises_ns:
        wave[(T >= t * NS) & (T < (t + high_ns) * NS)] = VDD
    return wave


# Steps at 10, 30, 50, 70 ns; the codes change on "CLK_CN" 8 ns after each step edge.
CLOCK = clock([10, 30, 50, 70])
PD = lines_for([(0, 31), (18, 30), (38, 29), (58, 30)])
PU = lines_for([(0, 31), (18, 31), (38, 31), (58, 32)])


def test_known_trace():
    assert step_trace(T, CLOCK, PD, PU, VDD) == [(1, 31, 31), (2, 30, 31), (3, 29, 31), (4, 30, 32)]


def test_bit_weights_and_order():
    # 22 = 010110, 1 = 000001 and 32 = 100000: a factor of 2 or a reversed order reads otherwise
    lines = lines_for([(0, 22), (40, 1), (60, 32)])
    assert code_at(T, lines, 20 * NS, VDD) == 22
    assert code_at(T, lines, 50 * NS, VDD) == 1
    assert code_at(T, lines, 70 * NS, VDD) == 32


def test_sides_are_not_swapped():
    pd = lines_for([(0, 5)])
    pu = lines_for([(0, 40)])
    assert step_trace(T, CLOCK, pd, pu, VDD)[0] == (1, 5, 40)
    assert step_trace(T, CLOCK, pu, pd, VDD)[0] == (1, 40, 5)


def test_codes_are_read_before_the_rising_edge_not_the_falling():
    # The code changes at 15 ns, between the rising (10 ns) and falling (20 ns) edges of step 1.
    lines = lines_for([(0, 10), (15, 11)])
    assert step_trace(T, clock([10]), lines, lines, VDD) == [(1, 10, 10)]


def test_a_code_changing_just_before_the_edge_counts_for_that_step():
    # Changed 2 ns before the edge: read 1 ns before it, so the new code is the one judged.
    lines = lines_for([(0, 10), (8, 12)])
    assert step_trace(T, clock([10]), lines, lines, VDD) == [(1, 12, 12)]


def test_a_bit_between_levels_fails():
    lines = lines_for([(0, 31)])
    lines[3] = lines[3].copy()
    lines[3][(T > 5 * NS) & (T < 12 * NS)] = 0.5 * VDD
    with pytest.raises(MeasureError, match="bit 3"):
        step_trace(T, CLOCK, lines, PU, VDD)


def test_missing_or_garbled_input_fails():
    with pytest.raises(MeasureError, match="six bit lines"):
        step_trace(T, CLOCK, PD[:5], PU, VDD)
    with pytest.raises(MeasureError, match="crossings"):
        step_trace(T, np.zeros_like(T), PD, PU, VDD)  # no step at all
    broken = CLOCK.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        step_trace(T, broken, PD, PU, VDD)
    with pytest.raises(MeasureError):
        step_trace(T[:-1], CLOCK, PD, PU, VDD)
    with pytest.raises(MeasureError, match="not positive"):
        code_at(T, PD, 20 * NS, -0.7)
    with pytest.raises(MeasureError, match="outside"):
        code_at(T, PD, 200 * NS, VDD)
    with pytest.raises(MeasureError, match="no bit lines"):
        code_at(T, [], 20 * NS, VDD)
