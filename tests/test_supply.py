"""A path's delay against its supply: the sampling edges' delays, the fitted slope and the worst of
several, on known answers."""

import numpy as np
import pytest

from lofzq.edges import MeasureError
from lofzq.supply import sampling_delays, slope, worst

PS = 1e-12
T = np.arange(0, 2000.05, 0.5) * PS


def ramp_wave(edges, start):
    """A 0/1 V wave from level `start`, toggling at each of `edges` (s) with a 2 ps ramp."""
    wave, level = np.full(T.size, float(start)), float(start)
    for e in edges:
        new = 1.0 - level
        wave += (new - level) * np.clip((T - e) / (2 * PS) + 0.5, 0, 1)
        level = new
    return wave


IN_EDGES = [200 * PS, 325 * PS, 450 * PS, 575 * PS, 700 * PS, 825 * PS]   # rise, fall, rise, ...
VIN = ramp_wave(IN_EDGES, 0)


def path_out(rise_delay, fall_delay, invert=False):
    """The output of a path that delays rising input edges by rise_delay and falling ones by fall_delay
    (longer than the edges' spacing, so several edges are in the path at once)."""
    out = [e + (rise_delay if k % 2 == 0 else fall_delay) for k, e in enumerate(IN_EDGES)]
    return ramp_wave(out, 1 if invert else 0)


def test_sampling_delays_rising_and_falling_apart():
    out = path_out(400 * PS, 430 * PS)
    assert sampling_delays(T, VIN, out, 0.5, +1) == pytest.approx([400 * PS] * 2, abs=0.01 * PS)
    assert sampling_delays(T, VIN, out, 0.5, -1) == pytest.approx([430 * PS] * 2, abs=0.01 * PS)
    assert sampling_delays(T, VIN, out, 0.5, +1, skip=0) == pytest.approx([400 * PS] * 3, abs=0.01 * PS)


def test_sampling_delays_through_an_inverting_path():
    out = path_out(400 * PS, 430 * PS, invert=True)
    # the output falls on rising input edges and rises on falling ones
    assert sampling_delays(T, VIN, out, 0.5, -1, invert=True) == pytest.approx([430 * PS] * 2, abs=0.01 * PS)
    with pytest.raises(MeasureError):
        sampling_delays(T, VIN, out, 0.5, -1)                 # called non-inverting: the first edge is wrong


def test_sampling_delays_garbled_input_raises():
    out = path_out(400 * PS, 430 * PS)
    with pytest.raises(MeasureError):
        sampling_delays(T, VIN, np.zeros_like(T), 0.5, +1)   # the output never moves
    with pytest.raises(MeasureError):
        sampling_delays(T, VIN, out, 0.5, +1, skip=3)         # nothing left
    with pytest.raises(MeasureError):
        sampling_delays(T, VIN, out, 0.5, 0)                  # no sense
    with pytest.raises(MeasureError):
        sampling_delays(T, VIN, np.where(T > 1 * PS * 900, np.nan, out), 0.5, +1)
    lost = ramp_wave([e + 400 * PS for e in IN_EDGES[:4]], 0)  # the last pulse lost on the way
    with pytest.raises(MeasureError):
        sampling_delays(T, VIN, lost, 0.5, +1)


def test_slope_known_answer_and_sign():
    supplies = [0.69, 0.70, 0.71]
    # 0.2 ps/mV faster at a higher supply: -0.2e-9 s/V
    delays = [172 * PS, 170 * PS, 168 * PS]
    assert slope(supplies, delays) == pytest.approx(-0.2e-9, rel=1e-9)
    assert slope(supplies[::-1], delays[::-1]) == pytest.approx(-0.2e-9, rel=1e-9)   # order does not matter
    assert slope([0.69, 0.71], [168 * PS, 172 * PS]) == pytest.approx(0.2e-9, rel=1e-9)
    # least squares through a bent set: (d(+) - d(-)) / (2 step) for three evenly spaced supplies
    assert slope(supplies, [172 * PS, 171 * PS, 168 * PS]) == pytest.approx(-0.2e-9, rel=1e-9)


@pytest.mark.parametrize("supplies, delays", [([0.7], [1 * PS]), ([0.7, 0.7], [1 * PS, 2 * PS]),
                                              ([0.69, 0.71], [1 * PS]), ([0.69, np.nan], [1 * PS, 2 * PS]),
                                              ([0.69, 0.71], [1 * PS, np.inf]), ([], [])])
def test_slope_garbled_input_raises(supplies, delays):
    with pytest.raises(MeasureError):
        slope(supplies, delays)


@pytest.mark.parametrize("slopes", [{"c0": -0.2, "c63": -0.64}, {"c63": -0.64, "c0": -0.2}])
def test_worst_takes_the_largest_magnitude_in_both_orders(slopes):
    assert worst(slopes) == ("c63", -0.64)


def test_worst_by_magnitude_not_by_value():
    assert worst({"a": 0.3, "b": -0.5}) == ("b", -0.5)
    assert worst({"a": -0.3, "b": 0.5}) == ("b", 0.5)


@pytest.mark.parametrize("slopes", [{}, {"a": np.nan}, {"a": 0.1, "b": "x"}])
def test_worst_garbled_input_raises(slopes):
    with pytest.raises(MeasureError):
        worst(slopes)
