"""Checks of a channel model: its S21 at a frequency, and its pulse response from S21 by FFT.

An .ac sweep on the uniform grid f_k = k df (k = 1..K) gives H(f_k) = v(out) / v(source). The
response of the channel to an input x(t) is the inverse FFT of X(f) H(f) on the matching time grid

    dt = 1 / (2 K df),  N = 2 K samples,  window T = N dt = 1 / df,

with H(0) taken as |H(df)| (the DC gain of a passive channel is real and positive). The input must
return to its starting value within the window, so that the FFT's periodic extension adds no step.
Comparing that response with the .tran response of the same input checks the time-domain model
(T lines, time step) against its own frequency response.
"""

import numpy as np

from lofzq.edges import MeasureError, checked, number


def s21_db(freq, s21, f):
    """Return 20 log10 |S21| (dB) at frequency f (Hz), interpolating the complex S21 linearly."""
    freq, re, im = checked(freq, np.real(s21), np.imag(s21))
    f = number(f, "f")
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"f = {f} Hz lies outside the sweep {freq[0]}..{freq[-1]} Hz")
    value = complex(np.interp(f, freq, re), np.interp(f, freq, im))
    if value == 0:
        raise MeasureError(f"S21 is zero at {f} Hz")
    return 20 * np.log10(abs(value))


def phase_delay(freq, h, f):
    """Return the phase delay (s) of H at frequency f: -unwrapped phase / (2 pi f), the sweep from df."""
    freq, re, im = checked(freq, np.real(h), np.imag(h))
    f = number(f, "f")
    if not freq[0] <= f <= freq[-1] or f <= 0:
        raise MeasureError(f"f = {f} Hz lies outside the sweep {freq[0]}..{freq[-1]} Hz")
    phase = np.unwrap(np.angle(re + 1j * im))
    return float(-np.interp(f, freq, phase) / (2 * np.pi * f))


def uniform_grid(freq):
    """Return df if freq is k df for k = 1..K (to 1 part in 10^6), else raise MeasureError."""
    freq = checked(freq)
    df = freq[0]
    if df <= 0:
        raise MeasureError(f"the sweep starts at {df} Hz, not at its step")
    if np.max(np.abs(freq - df * np.arange(1, freq.size + 1))) > 1e-6 * freq[-1]:
        raise MeasureError("the sweep is not the uniform grid df, 2 df, ..., K df (use .ac lin from the step)")
    return df


def pulse_response(freq, h, time, x):
    """Return (t, y): the response to input x(time) of a channel with H(freq), by FFT.

    freq: k df for k = 1..K; h: complex H there; x: the input (V) at `time` (s), zero time first.
    """
    df = uniform_grid(freq)
    freq, re, im = checked(freq, np.real(h), np.imag(h))
    time, x = checked(time, x)
    k = freq.size
    dt, n = 1 / (2 * k * df), 2 * k
    if time[-1] - time[0] >= n * dt:
        raise MeasureError(f"the input spans {time[-1] - time[0]} s, more than the FFT window {n * dt} s")
    if abs(x[-1] - x[0]) > 1e-3 * max(np.max(np.abs(x)), 1e-30):
        raise MeasureError("the input does not return to its first value: its periodic extension would step")
    t = time[0] + dt * np.arange(n)
    xs = np.interp(t, time, x, right=x[-1])
    spectrum = np.concatenate(([np.hypot(re[0], im[0])], re + 1j * im))  # H at 0, df, ..., K df
    y = np.fft.irfft(np.fft.rfft(xs) * spectrum, n)
    return t, y


def peak_error_pct(t_ref, y_ref, t, y):
    """Return 100 max |y - y_ref| / max |y_ref| over the span that both cover (y interpolated on t_ref)."""
    t_ref, y_ref = checked(t_ref, y_ref)
    t, y = checked(t, y)
    inside = (t_ref >= t[0]) & (t_ref <= t[-1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError("the two responses share no time span")
    peak = np.max(np.abs(y_ref[inside]))
    if peak == 0:
        raise MeasureError("the reference response is zero")
    return float(100 * np.max(np.abs(np.interp(t_ref[inside], t, y) - y_ref[inside])) / peak)
