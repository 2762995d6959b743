"""Supply energy over a window and energy per bit, on worked answers."""

import numpy as np
import pytest

from lofzq.edges import MeasureError
from lofzq.energy import energy, per_bit


def approx(expected, abs=0.0):
    """pytest.approx without its default absolute slack of 1e-12, which would pass any pJ or ps."""
    return pytest.approx(expected, rel=1e-9, abs=abs)


NS = 1e-9
T = np.array([0.0, 1.0, 2.0]) * NS


def test_constant_draw():
    # 0.5 V delivering 2 mA (i(V) = -2 mA) for 1 ns: 1 pJ
    assert energy(T, [(0.5, np.full(3, -2e-3))], 0.5 * NS, 1.5 * NS) == approx(1e-12)


def test_window_ends_between_time_points():
    # i(V) = -1 mA per ns: power 0.5 mW per ns, so the energy from 0.3 to 1.7 ns is
    # 0.5e-3 * (1.7^2 - 0.3^2) / 2 * 1 ns = 0.7 pJ
    assert energy(T, [(0.5, -1e-3 * T / NS)], 0.3 * NS, 1.7 * NS) == approx(0.7e-12)
    assert energy(T, [(0.5, -1e-3 * T / NS)], 0.0, 2.0 * NS) == approx(1.0e-12)


def test_supplies_add_and_a_sinking_one_subtracts():
    vdd, vddq = (0.7, np.full(3, -1e-3)), (0.5, np.full(3, -2e-3))
    assert energy(T, [vdd, vddq], 0, 1 * NS) == approx(1.7e-12)
    assert energy(T, [vdd, (0.5, np.full(3, 0.5e-3))], 0, 1 * NS) == approx(0.45e-12)


def test_supply_voltage_as_a_waveform():
    volts = np.array([0.5, 0.4, 0.5])  # dips to 0.4 V at 1 ns; power 1.0, 0.8, 1.0 mW
    assert energy(T, [(volts, np.full(3, -2e-3))], 0, 2 * NS) == approx(1.8e-12)


def test_delivered_energy_must_be_positive():
    with pytest.raises(MeasureError):
        energy(T, [(0.5, np.full(3, 2e-3))], 0, 1 * NS)  # the sign of i(V) taken the wrong way
    with pytest.raises(MeasureError):
        energy(T, [(0.5, np.zeros(3))], 0, 1 * NS)


@pytest.mark.parametrize("time, supplies, t0, t1", [
    (T, [(0.5, np.full(3, -1e-3))], 1 * NS, 1 * NS),        # empty window
    (T, [(0.5, np.full(3, -1e-3))], 1.5 * NS, 0.5 * NS),    # ends swapped
    (T, [(0.5, np.full(3, -1e-3))], -0.1 * NS, 1 * NS),     # before the waveform
    (T, [(0.5, np.full(3, -1e-3))], 0, 2.1 * NS),           # after it
    (T, [], 0, 1 * NS),
    (T, [(0.5, np.full(2, -1e-3))], 0, 1 * NS),             # lengths differ
    (T, [(0.5, np.array([-1e-3, np.nan, -1e-3]))], 0, 1 * NS),
    (T, [(np.nan, np.full(3, -1e-3))], 0, 1 * NS),
    (T[::-1], [(0.5, np.full(3, -1e-3))], 0, 1 * NS),
    (T, [(0.5, np.full(3, -1e-3)), (0.7,)], 0, 1 * NS),     # not a pair
    (T, [(0.5, np.full(3, -1e-3))], np.nan, 1 * NS),
])
def test_garbled_input_raises(time, supplies, t0, t1):
    with pytest.raises(MeasureError):
        energy(time, supplies, t0, t1)


def test_per_bit():
    assert per_bit(127e-12, 127) == approx(1e-12)
    assert per_bit(127e-12, 254) == approx(0.5e-12)


@pytest.mark.parametrize("joules, bits", [
    (1e-12, 0), (1e-12, -1), (1e-12, np.nan), (0, 10), (-1e-12, 10), (np.nan, 10),
])
def test_per_bit_refuses(joules, bits):
    with pytest.raises(MeasureError):
        per_bit(joules, bits)
