"""Supply bounce over a window, on known answers."""

import numpy as np
import pytest

from lofzq.bounce import peak_to_peak
from lofzq.edges import MeasureError

NS = 1e-9


def sine(amplitude, dip_at=None):
    t = np.linspace(0, 10 * NS, 2001)
    v = 0.7 + amplitude * np.sin(2 * np.pi * t / NS)
    if dip_at is not None:
        v[np.argmin(np.abs(t - dip_at))] -= 0.05
    return t, v


def test_peak_to_peak_of_a_sine_is_twice_its_amplitude():
    assert peak_to_peak(*sine(0.01), 2 * NS, 8 * NS) == pytest.approx(0.02, rel=1e-3)


def test_only_the_window_counts():
    t, v = sine(0.01, dip_at=9 * NS)
    assert peak_to_peak(t, v, 2 * NS, 8 * NS) == pytest.approx(0.02, rel=1e-3)
    assert peak_to_peak(t, v, 2 * NS, 9.5 * NS) == pytest.approx(0.06, rel=0.05)


def test_window_ends_are_interpolated():
    t = np.array([0.0, 1.0, 2.0]) * NS
    v = np.array([0.0, 1.0, 0.0])
    assert peak_to_peak(t, v, 0.25 * NS, 0.75 * NS) == pytest.approx(0.5)
    assert peak_to_peak(t, v, 1.5 * NS, 1.75 * NS) == pytest.approx(0.25)


@pytest.mark.parametrize("t0, t1", [(8 * NS, 2 * NS), (2 * NS, 2 * NS), (-1 * NS, 2 * NS), (2 * NS, 11 * NS)])
def test_bad_windows_raise(t0, t1):
    with pytest.raises(MeasureError):
        peak_to_peak(*sine(0.01), t0, t1)


def test_garbled_wave_raises():
    t, v = sine(0.01)
    v[5] = np.nan
    with pytest.raises(MeasureError):
        peak_to_peak(t, v, 2 * NS, 8 * NS)
    with pytest.raises(MeasureError):
        peak_to_peak(t[:10], v, 2 * NS, 8 * NS)
