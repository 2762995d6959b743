"""Level crossings against a triangle wave whose crossing times are worked out by hand."""

import numpy as np
import pytest

from lofzq.edges import MeasureError, crossings


def approx(expected, abs=0.0):
    """pytest.approx without its default absolute slack of 1e-12, which would pass any pJ or ps."""
    return pytest.approx(expected, rel=1e-9, abs=abs)


NS = 1e-9
T = np.array([0, 1, 2, 3, 4]) * NS
TRIANGLE = np.array([0.0, 1.0, 0.0, 1.0, 0.0])  # up 1 V/ns, down 1 V/ns


def test_rising_and_falling_times():
    assert crossings(T, TRIANGLE, 0.25, +1) == approx([0.25 * NS, 2.25 * NS], abs=1e-15)
    assert crossings(T, TRIANGLE, 0.25, -1) == approx([1.75 * NS, 3.75 * NS], abs=1e-15)
    assert crossings(T, TRIANGLE, 0.25) == approx([0.25 * NS, 1.75 * NS, 2.25 * NS, 3.75 * NS], abs=1e-15)
    assert crossings(T, TRIANGLE, 0.75, +1) == approx([0.75 * NS, 2.75 * NS], abs=1e-15)


def test_uneven_grid_and_slope():
    t = np.array([0.0, 0.1, 0.4, 1.0]) * NS
    wave = np.array([0.5, 0.4, -0.2, -0.5])  # falls through 0 between 0.1 ns and 0.4 ns, 0.6 V in 0.3 ns
    assert crossings(t, wave, 0.0, -1) == approx([0.3 * NS], abs=1e-15)
    assert crossings(t, wave, 0.0, +1, need=0).size == 0


def test_sample_on_the_level_counts_as_above():
    t = np.array([0.0, 1.0, 2.0]) * NS
    assert crossings(t, [0.0, 0.5, 1.0], 0.5) == approx([1.0 * NS])
    assert crossings(t, [1.0, 0.5, 0.0], 0.5, -1) == approx([1.0 * NS])
    plateau = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    assert crossings(plateau, [0.0, 0.5, 0.5, 1.0], 0.5) == approx([1.0 * NS])  # at the first sample on it
    assert crossings(t, [0.0, 0.5, 0.0], 0.5) == approx([1.0 * NS, 1.0 * NS])  # a touch rises and falls


def test_vertical_step_on_a_repeated_time():
    t = np.array([0.0, 1.0, 1.0, 2.0]) * NS
    assert crossings(t, [0.0, 0.0, 1.0, 1.0], 0.5, +1) == approx([1.0 * NS])


@pytest.mark.parametrize("time, wave", [
    ([], []),
    ([0.0], [0.0]),
    (T, TRIANGLE[:-1]),                                   # lengths differ
    (T[::-1], TRIANGLE),                                  # time runs backwards
    (np.array([0, 2, 1, 3, 4]) * NS, TRIANGLE),           # unsorted time
    (T, [0.0, np.nan, 0.0, 1.0, 0.0]),
    (T, [0.0, np.inf, 0.0, 1.0, 0.0]),
    (np.zeros(5), TRIANGLE),                              # time spans nothing
    ([T], [TRIANGLE]),                                    # not 1-D
    (T, ["a", "b", "c", "d", "e"]),
])
def test_garbled_input_raises(time, wave):
    with pytest.raises(MeasureError):
        crossings(time, wave, 0.5)


def test_missing_crossing_raises():
    with pytest.raises(MeasureError):
        crossings(T, TRIANGLE, 1.5)
    with pytest.raises(MeasureError):
        crossings(T, TRIANGLE, 0.5, +1, need=3)
    assert crossings(T, TRIANGLE, 1.5, need=0).size == 0


@pytest.mark.parametrize("level, direction", [(np.nan, 0), (None, 0), (0.5, 2), (0.5, "up")])
def test_bad_level_or_direction_raises(level, direction):
    with pytest.raises(MeasureError):
        crossings(T, TRIANGLE, level, direction)
