"""tb/lane.py's clock leaf delay: a clock's crossings against its source's edges."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import lane  # noqa: E402
from lofzq.edges import MeasureError  # noqa: E402

T0, PERIOD = 125e-12, 500e-12


def clock(rise_lag, fall_lag, periods=4, edge=30e-12, invert=False):
    """A 0 to 1 V clock whose rises lag T0 + k PERIOD by rise_lag and whose falls lag half a period later
    by fall_lag, linear edges of `edge`, sampled every 0.5 ps."""
    time = np.arange(0, T0 + periods * PERIOD, 0.5e-12)
    points, levels = [0.0], [1.0 if invert else 0.0]
    for k in range(periods):
        for at, high in ((T0 + k * PERIOD + rise_lag, 1.0), (T0 + (k + 0.5) * PERIOD + fall_lag, 0.0)):
            level = 1.0 - high if invert else high
            points += [at - edge / 2, at + edge / 2]
            levels += [1.0 - level, level]
    return time, np.interp(time, points, levels)


@pytest.mark.parametrize("rise, fall", [(60e-12, 40e-12), (40e-12, 60e-12), (77e-12, 77e-12)])
def test_the_delay_is_the_mean_of_the_rising_and_the_falling_lags(rise, fall):
    time, wave = clock(rise, fall)
    assert lane.leaf_delay(time, wave, 0.5, T0, PERIOD) == pytest.approx((rise + fall) / 2, abs=0.05e-12)


def test_an_inverted_clock_or_one_over_a_quarter_period_late_fails():
    with pytest.raises(MeasureError):
        lane.leaf_delay(*clock(50e-12, 50e-12, invert=True), 0.5, T0, PERIOD)
    with pytest.raises(MeasureError):
        lane.leaf_delay(*clock(130e-12, 130e-12), 0.5, T0, PERIOD)


def test_too_few_edges_or_no_wave_fail():
    time, wave = clock(50e-12, 50e-12, periods=2)
    with pytest.raises(MeasureError):
        lane.leaf_delay(time, wave, 0.5, T0, PERIOD)
    with pytest.raises(MeasureError):
        lane.leaf_delay(time, np.zeros_like(time), 0.5, T0, PERIOD)
    with pytest.raises(MeasureError):
        lane.leaf_delay([], [], 0.5, T0, PERIOD)
