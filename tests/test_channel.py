"""S21 at a frequency and the pulse response from S21 by FFT, on channels with known answers."""

import numpy as np
import pytest

from lofzq.channel import peak_error_pct, phase_delay, pulse_response, s21_db, uniform_grid
from lofzq.edges import MeasureError, crossings

DF = 50e6
F = DF * np.arange(1, 2001)          # 50 MHz .. 100 GHz, the grid of bench/check_chan3.sp


def pulse(t, start=200e-12, width=125e-12, ramp=33.3e-12):
    """One bit with linear edges, 1 V."""
    rise = np.clip((t - start) / ramp, 0, 1)
    fall = np.clip((t - start - width) / ramp, 0, 1)
    return rise - fall


def test_s21_db_interpolates_the_complex_value():
    f = np.array([1e9, 2e9, 3e9])
    h = np.array([1.0, 0.5, 0.25]) * np.exp(-1j * np.array([0.1, 0.2, 0.3]))
    assert s21_db(f, h, 2e9) == pytest.approx(20 * np.log10(0.5), abs=1e-9)
    assert s21_db(f, h, 1.5e9) == pytest.approx(20 * np.log10(abs((h[0] + h[1]) / 2)), abs=1e-9)
    assert s21_db(f, h * 2, 2e9) == pytest.approx(0.0, abs=1e-9)      # a factor of 2 is 6 dB


@pytest.mark.parametrize("f", [0.5e9, 3.5e9, np.nan])
def test_s21_db_outside_the_sweep_raises(f):
    with pytest.raises(MeasureError):
        s21_db(np.array([1e9, 2e9, 3e9]), np.ones(3), f)


def test_phase_delay_of_a_pure_delay():
    h = np.exp(-2j * np.pi * F * 250e-12)
    assert phase_delay(F, h, 4e9) == pytest.approx(250e-12, rel=1e-6)
    assert phase_delay(F, np.conj(h), 4e9) == pytest.approx(-250e-12, rel=1e-6)   # a sign slip shows


def test_pulse_through_a_delay_and_a_gain_of_one_half():
    t = np.arange(0, 3e-9, 0.5e-12)
    x = pulse(t)
    h = 0.5 * np.exp(-2j * np.pi * F * 250e-12)
    ty, y = pulse_response(F, h, t, x)
    expect = 0.5 * pulse(ty, start=450e-12)
    on = ty < 3e-9
    assert np.max(np.abs(y[on] - expect[on])) < 0.01
    assert np.max(y) == pytest.approx(0.5, abs=0.01)
    # the response later by 250 ps, not earlier: a swapped sign of the phase would put it at -50 ps
    assert crossings(ty, y, 0.25, +1)[0] == pytest.approx(450e-12 + 33.3e-12 / 2, abs=2e-12)


def test_pulse_through_a_single_pole_matches_its_time_response():
    tau = 20e-12
    t = np.arange(0, 3e-9, 0.05e-12)
    x = pulse(t)
    h = 1 / (1 + 2j * np.pi * F * tau)
    ty, y = pulse_response(F, h, t, x)
    # the same pole in time: y' = (x - y) / tau, exactly for a input that is linear over each 0.05 ps step
    a = np.exp(-np.diff(t) / tau)
    expect = np.zeros_like(t)
    for n in range(t.size - 1):
        expect[n + 1] = a[n] * expect[n] + (1 - a[n]) * (x[n] + x[n + 1]) / 2
    on = ty < 2.5e-9
    assert np.max(np.abs(y[on] - np.interp(ty[on], t, expect))) < 0.01
    # a factor of 2 in tau shows: the peak of the bit drops from 0.996 to 0.93
    assert np.max(y) == pytest.approx(np.max(expect), abs=0.01)
    y2 = pulse_response(F, 1 / (1 + 4j * np.pi * F * tau), t, x)[1]
    assert np.max(y2) < np.max(y) - 0.05


def test_peak_error_is_relative_to_the_reference_peak_and_symmetric_in_sign():
    t = np.linspace(0, 1e-9, 101)
    ref = np.sin(np.pi * t / 1e-9)                # peak 1
    up, down = ref.copy(), ref.copy()
    up[50] += 0.02
    down[30] -= 0.05
    assert peak_error_pct(t, ref, t, up) == pytest.approx(2.0)
    assert peak_error_pct(t, ref, t, down) == pytest.approx(5.0)
    both = ref.copy()
    both[50] += 0.02
    both[30] -= 0.05
    assert peak_error_pct(t, ref, t, both) == pytest.approx(5.0)     # the worst, whichever sign
    both = ref.copy()
    both[50] += 0.05
    both[30] -= 0.02
    assert peak_error_pct(t, ref, t, both) == pytest.approx(5.0)
    assert peak_error_pct(t, 2 * ref, t, ref) == pytest.approx(50.0)


def test_grid_that_is_not_k_df_raises():
    with pytest.raises(MeasureError):
        uniform_grid(np.array([0.0, 1e9, 2e9]))                 # starts at DC
    with pytest.raises(MeasureError):
        uniform_grid(np.array([1e9, 2e9, 4e9]))                 # a gap
    with pytest.raises(MeasureError):
        uniform_grid(np.logspace(8, 10, 50))                    # a log sweep
    assert uniform_grid(F) == pytest.approx(DF)


@pytest.mark.parametrize("case", ["step", "nan", "short", "long"])
def test_pulse_response_rejects_garbled_input(case):
    t = np.arange(0, 3e-9, 1e-12)
    x, f, h = pulse(t), F, np.ones(F.size, dtype=complex)
    if case == "step":
        x = np.clip((t - 1e-9) / 30e-12, 0, 1)                 # never returns: its FFT would wrap a step
    elif case == "nan":
        h = h.copy()
        h[10] = np.nan
    elif case == "short":
        f, h = F[:10], h[:10]                                   # a 20 ns window, shorter than the input
        t = np.arange(0, 30e-9, 1e-12)
        x = pulse(t)
    elif case == "long":
        x = x[:-1]
    with pytest.raises(MeasureError):
        pulse_response(f, h, t, x)
