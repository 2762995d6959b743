"""Known answers for lofzq.windows: set-up and hold against sampling windows."""

import numpy as np
import pytest

from lofzq.edges import MeasureError
from lofzq.windows import clock_to_q, margins, output_delay, windows

PS = 1e-12


def square(time, first_rise, period, high):
    """0/1 square wave: high for `high` s from first_rise + k*period."""
    phase = np.mod(time - first_rise, period)
    return np.where((time >= first_rise) & (phase < high), 1.0, 0.0)


def test_windows_of_quadrature_clocks():
    # ck0 high 0..250 ps, ck3 high 375..625 ps (= -125..125): window 0 is 0..125 ps each 500 ps
    time = np.arange(0, 2000, 0.5) * PS
    ck0 = square(time, 100 * PS, 500 * PS, 250 * PS)
    ck3 = square(time, (100 - 125) * PS, 500 * PS, 250 * PS)
    opens, closes = windows(time, ck0, ck3, 0.5)
    assert opens == pytest.approx([100 * PS, 600 * PS, 1100 * PS, 1600 * PS], abs=0.6 * PS)
    assert closes - opens == pytest.approx(np.full(4, 125 * PS), abs=0.6 * PS)


def test_windows_swapped_clocks_are_not_the_same_window():
    # swapping the opening and closing clocks gives windows of 375 ps, not 125 ps
    time = np.arange(0, 2000, 0.5) * PS
    ck0 = square(time, 100 * PS, 500 * PS, 250 * PS)
    ck3 = square(time, 475 * PS, 500 * PS, 250 * PS)
    opens, closes = windows(time, ck3, ck0, 0.5)
    assert closes - opens == pytest.approx(np.full(opens.size, 375 * PS), abs=0.6 * PS)


def test_margins_known_answer():
    # windows 100..225 and 600..725 ps; a change at 350 ps: hold 125, set-up 250
    opens, closes = np.array([100, 600]) * PS, np.array([225, 725]) * PS
    got = margins([350 * PS], opens, closes)
    assert got.setup_s == pytest.approx(250 * PS)
    assert got.hold_s == pytest.approx(125 * PS)


def test_margins_take_the_least_in_either_order():
    opens, closes = np.array([100, 600, 1100]) * PS, np.array([225, 725, 1225]) * PS
    early, late = 300 * PS, 1000 * PS   # hold 75 / set-up 300, then hold 275 / set-up 100
    for order in ([early, late], [late, early]):
        got = margins(order, opens, closes)
        assert got.hold_s == pytest.approx(75 * PS)
        assert got.setup_s == pytest.approx(100 * PS)


def test_margins_sign_of_a_transition_inside_a_window():
    opens, closes = np.array([100, 600]) * PS, np.array([225, 725]) * PS
    got = margins([150 * PS, 400 * PS], opens, closes)
    assert got.setup_s == pytest.approx(-50 * PS)
    assert got.hold_s == pytest.approx(-75 * PS)


def test_margins_without_a_window_on_one_side_fail():
    opens, closes = np.array([100]) * PS, np.array([225]) * PS
    with pytest.raises(MeasureError):
        margins([50 * PS], opens, closes)        # no hold to measure
    with pytest.raises(MeasureError):
        margins([300 * PS], opens, closes)       # no set-up to measure


@pytest.mark.parametrize("transitions, opens, closes", [
    ([], [1.0], [2.0]),
    ([np.nan], [1.0], [2.0]),
    ([1.5], [1.0, 3.0], [2.0]),
    ([2.5], [1.0], [0.5]),
    ([2.5], [1.0, 1.5], [2.0, 3.0]),
])
def test_margins_garbled_input_fails(transitions, opens, closes):
    with pytest.raises(MeasureError):
        margins(transitions, opens, closes)


def test_windows_with_no_close_fails():
    time = np.arange(0, 1000, 1.0) * PS
    ck = square(time, 100 * PS, 500 * PS, 250 * PS)
    with pytest.raises(MeasureError):
        windows(time, ck, np.zeros_like(time), 0.5)
    with pytest.raises(MeasureError):
        windows(time[:5], ck, ck[:5], 0.5)


def test_output_delay_known_answer_and_factor_two():
    opens = np.array([0, 125, 250, 375, 500]) * PS
    edges = opens[[0, 2, 3]] + 18 * PS
    assert output_delay(opens, edges) == pytest.approx(18 * PS)
    assert output_delay(opens, opens[[0, 2, 3]] + 36 * PS) == pytest.approx(36 * PS)


def test_output_delay_ignores_edges_before_the_first_window():
    opens = np.array([100, 225, 350]) * PS
    assert output_delay(opens, np.array([50, 120, 245, 370]) * PS) == pytest.approx(20 * PS)


@pytest.mark.parametrize("opens, edges", [
    ([0.0], [1.0]),
    ([0.0, 1.0], []),
    ([0.0, 1.0], [np.nan]),
    ([1.0, 2.0], [0.5]),
    ([0.0, 1.0], [1.5, 2.5]),   # a whole window late: no stage is that slow
])
def test_output_delay_garbled_input_fails(opens, edges):
    with pytest.raises(MeasureError):
        output_delay(opens, edges)


def test_clock_to_q_takes_the_longest_in_either_order():
    edges = np.array([100, 1100]) * PS
    for changes in ([121, 1130], [1130, 121]):
        assert clock_to_q(edges, np.array(changes) * PS, 100 * PS) == pytest.approx(30 * PS)


def test_clock_to_q_leaves_out_changes_far_from_an_edge():
    edges = np.array([100, 1100]) * PS
    assert clock_to_q(edges, np.array([50, 125, 700]) * PS, 100 * PS) == pytest.approx(25 * PS)


@pytest.mark.parametrize("edges, changes, window", [
    ([], [1.0], 1.0),
    ([0.0], [5.0], 1.0),
    ([0.0], [np.nan], 1.0),
    ([0.0], [0.5], 0.0),
])
def test_clock_to_q_garbled_input_fails(edges, changes, window):
    with pytest.raises(MeasureError):
        clock_to_q(edges, changes, window)
