"""Supply bounce: the peak-to-peak of a supply's waveform over a window, such as a burst."""

import numpy as np

from lofzq.edges import MeasureError, checked, number


def peak_to_peak(time, wave, t0, t1):
    """Return max - min (V) of `wave` over [t0, t1] (s), the window's ends interpolated.

    A window that is empty, reversed or outside the waveform raises MeasureError.
    """
    time, wave = checked(time, wave)
    t0, t1 = number(t0, "t0"), number(t1, "t1")
    if not t0 < t1:
        raise MeasureError(f"the window {t0:.4g}..{t1:.4g} s is empty")
    if t0 < time[0] or t1 > time[-1]:
        raise MeasureError(f"the window {t0:.4g}..{t1:.4g} s falls outside the waveform's "
                           f"{time[0]:.4g}..{time[-1]:.4g} s")
    inside = (time > t0) & (time < t1)
    values = np.r_[np.interp([t0, t1], time, wave), wave[inside]]
    return float(values.max() - values.min())
