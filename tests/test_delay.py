"""Edge delays, a delay line's step and range, and DCD against answers worked out by hand."""

import numpy as np
import pytest

from lofzq.delay import dcd, delays, step_and_range
from lofzq.edges import MeasureError


def approx(expected, abs=0.0):
    """pytest.approx without its default absolute slack of 1e-12, which would pass any pJ or ps."""
    return pytest.approx(expected, rel=1e-9, abs=abs)


PS = 1e-12
T = np.arange(0, 2001) * 1 * PS  # 0..2 ns on a 1 ps grid


def pulses(rises, falls, edge=10 * PS):
    """0 to 1 V pulses with straight edges of `edge` (s) centred on the given rise and fall times."""
    wave = np.zeros_like(T)
    for rise, fall in zip(rises, falls):
        up = np.clip((T - rise) / edge + 0.5, 0, 1)
        down = np.clip((T - fall) / edge + 0.5, 0, 1)
        wave += up - down
    return wave


VIN = pulses([200 * PS, 1000 * PS], [600 * PS, 1400 * PS])
VOUT = pulses([230 * PS, 1030 * PS], [650 * PS, 1450 * PS])  # rises 30 ps late, falls 50 ps late


def test_rising_falling_and_both():
    assert delays(T, VIN, VOUT, 0.5, +1) == approx([30 * PS, 30 * PS], abs=1e-15)
    assert delays(T, VIN, VOUT, 0.5, -1) == approx([50 * PS, 50 * PS], abs=1e-15)
    assert delays(T, VIN, VOUT, 0.5, 0) == approx([30 * PS, 50 * PS, 30 * PS, 50 * PS], abs=1e-15)


def test_inverting_path():
    inverted = 1 - VOUT  # falls 30 ps after each input rise, rises 50 ps after each input fall
    assert delays(T, VIN, inverted, 0.5, +1, invert=True) == approx([30 * PS, 30 * PS], abs=1e-15)
    assert delays(T, VIN, inverted, 0.5, -1, invert=True) == approx([50 * PS, 50 * PS], abs=1e-15)


def test_the_same_wave_has_zero_delay():
    assert delays(T, VIN, VIN, 0.5, 0) == approx([0, 0, 0, 0], abs=0)


def test_level_counts():
    # 10 ps edges: at 0.2 V the input crosses 3 ps before its centre, the output as well
    assert delays(T, VIN, VOUT, 0.2, +1) == approx([30 * PS, 30 * PS], abs=1e-15)
    slow = pulses([230 * PS, 1030 * PS], [650 * PS, 1450 * PS], edge=40 * PS)
    # a 40 ps output edge crosses 0.2 V 12 ps before its centre, the input 3 ps: 30 - 12 + 3 = 21 ps
    assert delays(T, VIN, slow, 0.2, +1) == approx([21 * PS, 21 * PS], abs=1e-15)


def test_an_input_edge_without_an_output_edge_raises():
    late = pulses([230 * PS], [650 * PS])  # the second pulse never comes out
    with pytest.raises(MeasureError):
        delays(T, VIN, late, 0.5, +1)
    with pytest.raises(MeasureError):
        delays(T, np.zeros_like(T), VOUT, 0.5, +1)  # no input edge at all


@pytest.mark.parametrize("args", [
    (T, VIN, VOUT[:-1], 0.5), (T[::-1], VIN, VOUT, 0.5), (T, VIN, np.where(T > 1e-9, np.nan, VOUT), 0.5),
    ([], [], [], 0.5), (T, VIN, VOUT, np.nan), (T, VIN, VOUT, 0.5, 2),
])
def test_garbled_delay_input_raises(args):
    with pytest.raises(MeasureError):
        delays(*args)


def test_step_and_range():
    codes = [0, 1, 2, 3]
    assert step_and_range(codes, np.array([10, 20, 22, 23]) * PS) == approx((10 * PS, 13 * PS))
    assert step_and_range(codes, np.array([10, 11, 13, 23]) * PS) == approx((10 * PS, 13 * PS))
    # sorted by code before the steps are taken
    assert step_and_range([3, 0, 2, 1], np.array([23, 10, 13, 11]) * PS) == approx((10 * PS, 13 * PS))
    # a delay that falls with the code has a negative range
    assert step_and_range(codes, np.array([23, 13, 11, 10]) * PS) == approx((10 * PS, -13 * PS))


@pytest.mark.parametrize("codes, values", [
    ([0, 1, 3], [1, 2, 3]),        # code 2 missing
    ([0, 1, 1, 2], [1, 2, 2, 3]),  # code 1 twice
    ([0, 0.5, 1], [1, 2, 3]),
    ([0], [1]),
    ([], []),
    ([0, 1, 2], [1, np.nan, 3]),
    ([0, 1, 2], [1, 2]),
])
def test_step_and_range_refuses(codes, values):
    with pytest.raises(MeasureError):
        step_and_range(codes, np.array(values, dtype=float) * PS)


def clock(high, low, periods=6, edge=10 * PS):
    """A clock with the given high and low times (s), edges centred on the crossing times."""
    t = np.arange(0, int(round(periods * (high + low) / PS)) + 101) * PS
    rises = 50 * PS + np.arange(periods + 1) * (high + low)
    wave = sum(np.clip((t - r) / edge + 0.5, 0, 1) - np.clip((t - r - high) / edge + 0.5, 0, 1) for r in rises)
    return t, wave


@pytest.mark.parametrize("high, low", [(112.5 * PS, 137.5 * PS), (137.5 * PS, 112.5 * PS)])
def test_dcd_is_half_the_difference_either_way(high, low):
    t, wave = clock(high, low)
    assert dcd(t, wave, 0.5) == approx(12.5 * PS, abs=1e-16)


def test_dcd_of_an_even_clock_is_zero():
    t, wave = clock(125 * PS, 125 * PS)
    assert dcd(t, wave, 0.5) == approx(0, abs=1e-16)


def test_dcd_needs_two_whole_periods():
    t, wave = clock(112.5 * PS, 137.5 * PS, periods=1)  # rises at 50 and 300 ps: one whole period
    with pytest.raises(MeasureError):
        dcd(t[t < 400 * PS], wave[t < 400 * PS], 0.5)
    with pytest.raises(MeasureError):
        dcd(t, np.zeros_like(t), 0.5)
    with pytest.raises(MeasureError):
        dcd(t, wave[:-1], 0.5)
