"""The clock leaf's delay (lofzq/clock_tree.py clock_lag, for tb/lane.py): a clock's crossings against a
reference clock's."""

import numpy as np
import pytest

from lofzq import clock_tree
from lofzq.edges import MeasureError

T0, PERIOD = 125e-12, 500e-12
START = T0 + PERIOD
TIME = np.arange(0, T0 + 4 * PERIOD, 0.5e-12)


def clock(rise_lag, fall_lag, edge=30e-12, invert=False):
    """A 0 to 1 V clock on TIME whose rises lag T0 + k PERIOD by rise_lag and whose falls lag half a period
    later by fall_lag, with linear edges of `edge`."""
    points, levels = [0.0], [0.0]
    for k in range(4):
        for at, high in ((T0 + k * PERIOD + rise_lag, 1.0), (T0 + (k + 0.5) * PERIOD + fall_lag, 0.0)):
            points += [at - edge / 2, at + edge / 2]
            levels += [1.0 - high, high]
    wave = np.interp(TIME, points, levels)
    return 1.0 - wave if invert else wave


@pytest.mark.parametrize("rise, fall", [(60e-12, 40e-12), (40e-12, 60e-12), (77e-12, 77e-12)])
def test_the_lag_is_the_mean_of_the_rising_and_the_falling_lags(rise, fall):
    reference = clock(20e-12, 22e-12)
    got = clock_tree.clock_lag(TIME, clock(20e-12 + rise, 22e-12 + fall), reference, 0.5, START, PERIOD)
    assert got == pytest.approx((rise + fall) / 2, abs=0.05e-12)


def test_a_clock_ahead_of_its_reference_inverted_or_a_quarter_period_late_fails():
    reference = clock(20e-12, 20e-12)
    for wave in (clock(10e-12, 10e-12), clock(70e-12, 70e-12, invert=True), clock(150e-12, 150e-12)):
        with pytest.raises(MeasureError):
            clock_tree.clock_lag(TIME, wave, reference, 0.5, START, PERIOD)


def test_too_few_edges_or_no_wave_fail():
    reference = clock(20e-12, 20e-12)
    with pytest.raises(MeasureError):
        clock_tree.clock_lag(TIME, clock(60e-12, 60e-12), reference, 0.5, TIME[-1] - PERIOD, PERIOD)
    with pytest.raises(MeasureError):
        clock_tree.clock_lag(TIME, np.zeros_like(TIME), reference, 0.5, START, PERIOD)
    with pytest.raises(MeasureError):
        clock_tree.clock_lag([], [], [], 0.5, START, PERIOD)
