"""The clock tree's figures on known answers: insertion delay past a period, signed duty error, phase
spacing and rstb's margin; and the bench's companion on a wave file."""

import numpy as np
import pytest

from lofzq.clock_tree import duty_error, insertion, reset_margin, spacing_error
from lofzq.edges import MeasureError

from block_decks import companion, write_waves

PS = 1e-12
PERIOD = 500 * PS
TIME = np.arange(0, 3.2e-9, 0.5 * PS)


def wave(rises, falls, start_high=False, edge=20 * PS):
    """A 0 to 1 V wave on TIME with linear edges of `edge` centred on the given crossings."""
    points, levels, level = [0.0], [float(start_high)], float(start_high)
    for at, high in sorted([(t, 1.0) for t in rises] + [(t, 0.0) for t in falls]):
        points += [at - edge / 2, at + edge / 2]
        levels += [level, high]
        level = high
    return np.interp(TIME, points, levels)


def clock(first_rise, high=250 * PS, period=PERIOD):
    rises = np.arange(first_rise, TIME[-1] - period / 2, period)
    return wave(rises, rises + high)


@pytest.mark.parametrize("rise, fall", [(600 * PS, 640 * PS), (640 * PS, 600 * PS)])
def test_insertion_past_a_period_is_counted_whole(rise, fall):
    entry = clock(125 * PS)
    out = clock(125 * PS + rise, high=250 * PS + fall - rise)
    assert insertion(TIME, entry, out, 0.5, 1e-9) == pytest.approx(620 * PS, abs=0.05 * PS)


def test_insertion_of_a_single_edge_each_way():
    entry = wave([2.375e-9], [1.375e-9], start_high=True)
    out = wave([2.375e-9 + 110 * PS], [1.375e-9 + 130 * PS], start_high=True)
    assert insertion(TIME, entry, out, 0.5, 0.0, least=1) == pytest.approx(120 * PS, abs=0.05 * PS)
    with pytest.raises(MeasureError):
        insertion(TIME, entry, out, 0.5, 0.0)


def test_insertion_with_an_extra_edge_or_an_output_ahead_fails():
    entry = clock(125 * PS)
    glitch = clock(325 * PS) + wave([1.2e-9], [1.22e-9])
    with pytest.raises(MeasureError):
        insertion(TIME, entry, np.clip(glitch, 0, 1), 0.5, 0.5e-9)
    with pytest.raises(MeasureError):
        insertion(TIME, clock(325 * PS), clock(125 * PS), 0.5, 0.5e-9)
    with pytest.raises(MeasureError):
        insertion(TIME, entry, np.zeros_like(TIME), 0.5, 0.5e-9)


@pytest.mark.parametrize("high, expected", [(255 * PS, 5 * PS), (245 * PS, -5 * PS)])
def test_duty_error_is_half_the_difference_of_high_and_low_signed(high, expected):
    assert duty_error(TIME, clock(125 * PS, high=high), 0.5, 0.6e-9) == pytest.approx(expected, abs=0.05 * PS)


def test_duty_error_needs_two_whole_periods():
    with pytest.raises(MeasureError):
        duty_error(TIME, clock(125 * PS), 0.5, 2.3e-9)
    with pytest.raises(MeasureError):
        duty_error(TIME, np.full_like(TIME, np.nan), 0.5, 0.6e-9)


def phases(lags):
    return [clock(125 * PS + k * 125 * PS + lag) for k, lag in enumerate(lags)]


@pytest.mark.parametrize("lags, expected", [
    ((0, 0, 4 * PS, -3 * PS), -7 * PS),    # ck2 to ck3 short by 7, ck1 to ck2 long by 4
    ((0, 0, -4 * PS, 3 * PS), 7 * PS),     # the same reversed
    ((0, 2 * PS, 0, 0), 2 * PS),
])
def test_spacing_takes_the_largest_error_in_either_sign(lags, expected):
    got = spacing_error(TIME, phases(lags), 0.5, 0.6e-9, 125 * PS)
    assert got == pytest.approx(expected, abs=0.05 * PS)


def test_spacing_of_swapped_phases_is_a_whole_spacing_off():
    ck = phases((0, 0, 0, 0))
    got = spacing_error(TIME, [ck[0], ck[3], ck[2], ck[1]], 0.5, 0.6e-9, 125 * PS)
    assert abs(got) == pytest.approx(250 * PS, abs=0.05 * PS)


def test_spacing_with_one_phase_or_no_edges_fails():
    with pytest.raises(MeasureError):
        spacing_error(TIME, phases((0,))[:1], 0.5, 0.6e-9, 125 * PS)
    with pytest.raises(MeasureError):
        spacing_error(TIME, [np.zeros_like(TIME)] * 4, 0.5, 0.6e-9, 125 * PS)


@pytest.mark.parametrize("edges, after, before", [
    ((1.3e-9, 2.15e-9), 150 * PS, 200 * PS),    # the fall 300 after and 200 before, the rise 150 after
    ((1.45e-9, 2.2e-9), 200 * PS, 50 * PS),     # the fall 50 before a clock edge
])
def test_reset_margin_is_the_least_distance_on_either_side(edges, after, before):
    reset = wave([edges[1]], [edges[0]], start_high=True)
    got = reset_margin(TIME, reset, clock(0.0), 0.5, 2)
    assert got.after_s == pytest.approx(after, abs=0.05 * PS)
    assert got.before_s == pytest.approx(before, abs=0.05 * PS)
    assert got.margin_s == pytest.approx(min(after, before), abs=0.05 * PS)


def test_reset_margin_with_the_wrong_edge_count_or_no_clock_edge_around_fails():
    reset = wave([2.15e-9], [1.3e-9], start_high=True)
    with pytest.raises(MeasureError):
        reset_margin(TIME, reset, clock(0.0), 0.5, 1)
    with pytest.raises(MeasureError):
        reset_margin(TIME, reset, wave([1.6e-9], [1.8e-9]), 0.5, 2)


def deck_waves(delay=300 * PS):
    columns = {"v(e0)": clock(125 * PS), "v(er)": wave([2.375e-9], [1.375e-9], start_high=True)}
    columns |= {f"v(co{k})": clock(125 * PS + k * 125 * PS + delay) for k in range(4)}
    columns["v(rstb)"] = wave([2.375e-9 + 200 * PS], [1.375e-9 + 200 * PS], start_high=True)
    return columns


def test_companion_on_known_waves(tmp_path):
    write_waves(tmp_path, "clock_tree", TIME, deck_waves())
    got = companion("clock_tree").measure({"clock_tree_vdd_v": 1.0}, tmp_path)
    assert got["clock_tree_insertion_ps"] == pytest.approx(300, abs=0.05)
    assert got["clock_tree_rstb_delay_ps"] == pytest.approx(200, abs=0.05)
    # rstb at 1575 and 2575 ps, co0 rising at 425 + 500k ps: 150 after one, 350 before the next
    assert got["clock_tree_rstb_margin_ps"] == pytest.approx(150, abs=0.05)
    assert got["clock_tree_spacing_ps"] == pytest.approx(0, abs=0.05)
    for k in range(4):
        assert got[f"clock_tree_duty_ck{k}_ps"] == pytest.approx(0, abs=0.05)


def test_companion_without_a_wave_or_its_vdd_fails(tmp_path):
    columns = deck_waves()
    del columns["v(rstb)"]
    write_waves(tmp_path, "clock_tree", TIME, columns)
    with pytest.raises(ValueError):
        companion("clock_tree").measure({"clock_tree_vdd_v": 1.0}, tmp_path)
    with pytest.raises(MeasureError):
        companion("clock_tree").measure({}, tmp_path)
