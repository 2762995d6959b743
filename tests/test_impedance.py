"""Driver impedance at one pad voltage and pull-up to pull-down mismatch, on worked answers."""

import numpy as np
import pytest

from lofzq.edges import MeasureError
from lofzq.impedance import mismatch_pct, r_pull_down, r_pull_up


def approx(expected, abs=0.0):
    """pytest.approx without its default absolute slack of 1e-12, which would pass any pJ or ps."""
    return pytest.approx(expected, rel=1e-9, abs=abs)


V = np.linspace(0, 0.5, 11)  # 50 mV steps: v_at = 0.225 V falls between two of them


def test_pull_up_of_a_resistor_to_vddq():
    i = (0.5 - V) / 40  # 40 ohm to 0.5 V, sourcing into the pad
    assert r_pull_up(V, i, 0.5, 0.25) == approx(40)
    assert r_pull_up(V, i, 0.5, 0.225) == approx(40)


def test_pull_up_is_large_signal_not_slope():
    # i = (0.5 - v) / 40 * (1 + (0.5 - v)): at 0.25 V, 7.8125 mA; large-signal 32 ohm, slope 26.7 ohm
    fine = np.linspace(0, 0.5, 201)
    i = (0.5 - fine) / 40 * (1 + (0.5 - fine))
    assert r_pull_up(fine, i, 0.5, 0.25) == approx(0.25 / 7.8125e-3)


def test_pull_up_uses_the_supply_given():
    i = np.full_like(V, 5e-3)  # a 5 mA source: r = (vddq - v_at) / 5 mA
    assert r_pull_up(V, i, 0.5, 0.25) == approx(50)
    assert r_pull_up(V, i, 0.55, 0.25) == approx(60)


def test_pull_down_of_a_resistor_to_ground():
    i = -V / 38  # sinking from the pad
    assert r_pull_down(V, i, 0.25) == approx(38)
    assert r_pull_down(V, i, 0.225) == approx(38)
    assert r_pull_down(V[::-1], i[::-1], 0.225) == approx(38)  # a downward sweep


def test_wrong_sign_of_current_raises():
    with pytest.raises(MeasureError):
        r_pull_up(V, -(0.5 - V) / 40, 0.5, 0.25)
    with pytest.raises(MeasureError):
        r_pull_down(V, V / 38, 0.25)


@pytest.mark.parametrize("v_at", [-0.01, 0.51, np.nan])
def test_v_at_off_the_sweep_raises(v_at):
    with pytest.raises(MeasureError):
        r_pull_up(V, (0.5 - V) / 40, 0.6, v_at)
    with pytest.raises(MeasureError):
        r_pull_down(V, -V / 38, v_at)


def test_v_at_at_a_rail_raises():
    with pytest.raises(MeasureError):
        r_pull_up(V, (0.5 - V) / 40 + 1e-3, 0.5, 0.5)  # no drop across the pull-up
    with pytest.raises(MeasureError):
        r_pull_down(V, -V / 38 - 1e-3, 0.0)


@pytest.mark.parametrize("v, i", [
    (V[:-1], -V / 38),                              # lengths differ
    (np.r_[V[:5], V[4:]], -np.r_[V[:5], V[4:]] / 38),  # a repeated voltage
    (np.r_[V[:6], V[3:]], -np.r_[V[:6], V[3:]] / 38),  # turns back
    (V, np.where(V > 0.3, np.nan, -V / 38)),
    ([], []),
])
def test_garbled_sweep_raises(v, i):
    with pytest.raises(MeasureError):
        r_pull_down(v, i, 0.25)


def test_mismatch_against_the_pull_down():
    assert mismatch_pct(44, 40) == approx(10)
    assert mismatch_pct(36, 40) == approx(10)
    assert mismatch_pct(40, 44) == approx(400 / 44)
    assert mismatch_pct(40, 36) == approx(400 / 36)


@pytest.mark.parametrize("r_pu, r_pd", [(40, 0), (0, 40), (-40, 40), (np.nan, 40), (40, None)])
def test_mismatch_refuses(r_pu, r_pd):
    with pytest.raises(MeasureError):
        mismatch_pct(r_pu, r_pd)
