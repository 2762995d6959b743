"""The inner eye against a waveform whose eye is worked out by hand.

The wave carries PRBS7 bits at 125 ps. Each bit's level at its centre is 0.8 V (a one after a one),
0.7 V (a one after a zero), 0.2 V (a zero after a zero) or 0.3 V (a zero after a one), and the wave
runs straight from one bit centre to the next. Then, g UI before the centre and f UI after it:

    worst one  = min(0.7 - 0.5 g, 0.7 - 0.4 f)   (from 0.2 before a 0-1-0, to 0.3 after it)
    worst zero = max(0.3 + 0.5 g, 0.3 + 0.4 f)
    height     = 0.4 - g before the centre, 0.4 - 0.8 f after it: largest, 0.4 V, at phase 0.5

At threshold 0.5 V the eye is open from phase 0.1 (g < 0.4) to the end of the UI (f < 0.5):
phases 0.11..0.99 of 100, width 0.89 UI. At 0.4 V it is open from 0.3 (the zeros, g < 0.2) to
0.75 (the zeros, f < 0.25): phases 0.31..0.74, width 0.44 UI.
"""

import numpy as np
import pytest

from lofzq.edges import MeasureError
from lofzq.eye import Eye, eye, longest_run
from lofzq.prbs import prbs7


def approx(expected, abs=0.0):
    """pytest.approx without its default absolute slack of 1e-12, which would pass any pJ or ps."""
    return pytest.approx(expected, rel=1e-9, abs=abs)


UI, T0 = 125e-12, 1e-9
BITS = prbs7(2 * 127)


def wave(bits=BITS, t0=T0):
    previous = np.concatenate((bits[:1], bits[:-1]))
    level = np.where(bits == 1, 0.8, 0.2) + np.where(bits == 1, -0.1, 0.1) * (bits != previous)
    t = t0 + np.arange(-20, 40 * len(bits) + 20) * UI / 40
    return t, np.interp(t, t0 + (np.arange(len(bits)) + 0.5) * UI, level)


def test_known_eye_at_two_thresholds():
    t, v = wave()
    assert eye(t, v, UI, T0, BITS, 0.5) == approx(Eye(0.4, 0.89, 0.5), abs=1e-9)
    assert eye(t, v, UI, T0, BITS, 0.4) == approx(Eye(0.4, 0.44, 0.5), abs=1e-9)


def test_a_late_t0_moves_the_best_phase_earlier_and_cuts_the_eye_at_the_bit_end():
    t, v = wave()
    # reads at phase p land at p + 0.25 of the bit; from p = 0.75 on they read the next bit
    assert eye(t, v, UI, T0 + 0.25 * UI, BITS, 0.5) == approx(Eye(0.4, 0.75, 0.25), abs=1e-9)


def test_wrong_ui_or_wrong_bits_shut_the_eye():
    t, v = wave()
    assert eye(t, v, 1.1 * UI, T0, BITS, 0.5).width_ui == 0
    assert eye(t, v, 0.5 * UI, T0, BITS, 0.5).width_ui == 0
    shut = eye(t, v, UI, T0, 1 - BITS, 0.5)  # ones and zeros swapped: every one reads low
    assert shut.height_v == approx(-0.6) and shut.width_ui == 0


def test_the_open_run_wraps_round_the_ui():
    # bit edges 0.005 UI long, between the phases read, and a dip in the middle of every one that
    # takes it to 0.5 V or below from phase 0.4 to 0.6: open at 0.00..0.39 and 0.61..0.99, one run
    # of 79 phases across the bit's end (40 without the wrap)
    j = np.arange(200 * len(BITS))
    t, k, p = T0 + j * UI / 200, j // 200, (j % 200) / 200
    dip = np.clip(1 - np.abs(p - 0.5) / 0.2, 0, None) * 0.6  # 0.6 V deep at the centre, 0.2 UI each side
    v = np.where(BITS[k] == 1, 0.8 - dip, 0.2)
    result = eye(t, v, UI, T0, BITS, 0.5)
    assert result.width_ui == approx(0.79)
    assert not 0.3 < result.best_phase_ui < 0.7  # full height only away from the dip
    assert result.height_v == approx(0.6)


def test_longest_run_reads_a_ring():
    assert longest_run([True, True, False, False, True]) == 3
    assert longest_run([False, True, True, True, False]) == 3
    assert longest_run([True] * 5) == 5
    assert longest_run([False] * 5) == 0


def test_reads_off_the_waveform_are_skipped():
    t, v = wave()
    keep = t >= T0 + 10.5 * UI  # the first ten bits and half of the eleventh are not on it
    assert eye(t[keep], v[keep], UI, T0, BITS, 0.5) == approx(Eye(0.4, 0.89, 0.5), abs=1e-9)


def test_too_few_ones_or_zeros_raises():
    t, v = wave()
    with pytest.raises(MeasureError):
        eye(t, v, UI, T0, BITS[:20], 0.5)  # 20 bits: fewer than 16 ones or zeros
    with pytest.raises(MeasureError):
        eye(t, v, UI, T0 + 240 * UI, BITS, 0.5)  # most reads fall after the waveform


@pytest.mark.parametrize("change", [
    dict(ui=0), dict(ui=-UI), dict(ui=np.nan), dict(t0=np.nan), dict(threshold=np.nan),
    dict(phases=1), dict(phases=10.5), dict(bits=[]), dict(bits=np.full(254, 2)),
])
def test_garbled_arguments_raise(change):
    t, v = wave()
    args = dict(ui=UI, t0=T0, bits=BITS, threshold=0.5) | change
    with pytest.raises(MeasureError):
        eye(t, v, **args)


@pytest.mark.parametrize("garble", ["nan", "short", "backwards", "empty"])
def test_garbled_waveform_raises(garble):
    t, v = wave()
    if garble == "nan":
        v[100] = np.nan
    elif garble == "short":
        v = v[:-1]
    elif garble == "backwards":
        t = t[::-1]
    else:
        t, v = t[:0], v[:0]
    with pytest.raises(MeasureError):
        eye(t, v, UI, T0, BITS, 0.5)
