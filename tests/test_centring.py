"""choose_code against tables worked out by hand."""

import numpy as np
import pytest

from lofzq.centring import choose_code, data_to_clock_delays, ordered_delays, table
from lofzq.edges import MeasureError

PS = 1e-12
UI = 125 * PS


def line(codes, insertion_ps, step_ps):
    codes = np.asarray(codes)
    return codes, (insertion_ps + step_ps * codes) * PS


@pytest.mark.parametrize("codes, insertion_ps, step_ps, code, late, delay_ps", [
    # 25 ps + 3 ps/code: 62.5 ps at code 12.5 -> 13 (rounded half up), 64 ps there
    (range(64), 25, 3, 13, 0, 64),
    # measured every 9 codes of a 40 ps + 2 ps/code line: 62.5 ps at code 11.25 -> 11
    ([0, 9, 18, 27, 36, 45, 54, 63], 40, 2, 11, 0, 62),
    # 80 ps at code 0: 62.5 ps is out of reach, 187.5 ps is at code 35.83 -> 36, one bit late
    (range(64), 80, 3, 36, 1, 188),
], ids=["full table, half a UI", "coarse table interpolated", "insertion past half a UI, one bit late"])
def test_known_tables(codes, insertion_ps, step_ps, code, late, delay_ps):
    table_codes, d = line(codes, insertion_ps, step_ps)
    got = choose_code(table_codes, d, UI / 2, UI)
    assert (got.code, got.bits_late) == (code, late)
    assert got.delay_s == pytest.approx(delay_ps * PS, rel=1e-9)


def test_order_of_the_rows_does_not_matter():
    codes, d = line([0, 16, 32, 48, 63], 30, 3)
    forward = choose_code(codes, d, UI / 2, UI)
    backward = choose_code(codes[::-1], d[::-1], UI / 2, UI)
    assert forward == backward
    assert forward.code == 11  # 62.5 = 30 + 3 c -> c = 10.83


def test_out_of_reach_fails():
    codes, d = line(range(64), 70, 0.5)   # 70 to 101.5 ps: neither 62.5 nor 187.5 ps
    with pytest.raises(MeasureError):
        choose_code(codes, d, UI / 2, UI)


def test_a_line_that_falls_or_repeats_or_is_garbled_fails():
    codes, d = line(range(8), 25, 3)
    with pytest.raises(MeasureError):
        choose_code(codes, d[::-1], UI / 2, UI)          # delay falls as the code rises
    with pytest.raises(MeasureError):
        choose_code([0, 1, 1, 2], [1e-11, 2e-11, 3e-11, 4e-11], UI / 2, UI)
    with pytest.raises(MeasureError):
        choose_code(codes, np.r_[d[:-1], np.nan], UI / 2, UI)
    with pytest.raises(MeasureError):
        choose_code(codes, d[:-1], UI / 2, UI)           # lengths differ
    with pytest.raises(MeasureError):
        choose_code([3], [5e-11], UI / 2, UI)            # one row is no table
    with pytest.raises(MeasureError):
        choose_code(codes, d, UI, UI)                    # phase outside [0, period)
    with pytest.raises(MeasureError):
        table([0.5, 1.5], [1e-11, 2e-11])                # codes not whole


T = np.arange(0, 2001) * PS   # 0..2 ns on a 1 ps grid


def pulses(rises, falls, edge=10 * PS):
    wave = np.zeros_like(T)
    for rise, fall in zip(rises, falls):
        wave += np.clip((T - rise) / edge + 0.5, 0, 1) - np.clip((T - fall) / edge + 0.5, 0, 1)
    return wave


IN_RISES, IN_FALLS = np.array([200, 450]) * PS, np.array([325, 575]) * PS   # 4 GHz pulses


def test_delays_longer_than_the_pulse_spacing():
    # 350 ps on rising edges, 340 ps on falling ones: longer than the 125 ps between edges
    vout = pulses(IN_RISES + 350 * PS, IN_FALLS + 340 * PS)
    d = ordered_delays(T, pulses(IN_RISES, IN_FALLS), vout, 0.5)
    assert d == pytest.approx(np.array([350, 340, 350, 340]) * PS, abs=1e-15)


def test_inverting_path_and_its_sense():
    vin = pulses(IN_RISES, IN_FALLS)
    vout = 1 - pulses(IN_RISES + 20 * PS, IN_FALLS + 30 * PS)   # idles high, falls 20 ps after a rise
    d = ordered_delays(T, vin, vout, 0.5, invert=True)
    assert d == pytest.approx(np.array([20, 30, 20, 30]) * PS, abs=1e-15)
    with pytest.raises(MeasureError):
        ordered_delays(T, vin, vout, 0.5)                          # not inverting: wrong sense
    with pytest.raises(MeasureError):
        ordered_delays(T, vin, pulses(IN_RISES + 20 * PS, IN_FALLS + 30 * PS), 0.5, invert=True)


def test_lost_edge_and_garbled_input_fail():
    vin = pulses(IN_RISES, IN_FALLS)
    with pytest.raises(MeasureError):
        ordered_delays(T, vin, pulses(IN_RISES[:1] + 50 * PS, IN_FALLS[:1] + 50 * PS), 0.5)   # a pulse lost
    with pytest.raises(MeasureError):
        ordered_delays(T, vin, np.zeros_like(T), 0.5)              # no output edge at all
    with pytest.raises(MeasureError):
        ordered_delays(T, vin, vin[:-1], 0.5)                      # lengths differ
    with pytest.raises(MeasureError):
        ordered_delays(T, pulses(IN_RISES + 50 * PS, IN_FALLS + 50 * PS), vin, 0.5)   # output leads


# data_to_clock_delays: the strobe toggles twice (preamble), then with each of four data edges
S_RISES, S_FALLS = np.array([200, 450, 700]) * PS, np.array([325, 575, 825]) * PS
D_RISES, D_FALLS = np.array([450, 700]) * PS, np.array([575, 825]) * PS


def test_data_to_clock_known_answer():
    # the data arrive 6 ps after the strobe; the path: 300 ps on rising edges, 310 on falling ones
    vs, vd = pulses(S_RISES, S_FALLS), pulses(D_RISES + 6 * PS, D_FALLS + 6 * PS)
    vout = pulses(S_RISES + 300 * PS, S_FALLS + 310 * PS)
    got = data_to_clock_delays(T, vd, 0.5, vs, vout, 0.5, lead=2)
    assert got.delays_s == pytest.approx(np.array([294, 304, 294, 304]) * PS, abs=1e-15)
    assert got.lost == 0
    # the data ahead of the strobe instead: the delay is longer by the skew
    got = data_to_clock_delays(T, pulses(D_RISES - 9 * PS, D_FALLS - 9 * PS), 0.5, vs, vout, 0.5, lead=2)
    assert got.delays_s == pytest.approx(np.array([309, 319, 309, 319]) * PS, abs=1e-15)


def test_data_to_clock_inverting_and_levels():
    vs, vd = pulses(S_RISES, S_FALLS), 0.25 * pulses(D_RISES, D_FALLS)   # data crossing a quarter-swing level
    vout = 1 - pulses(S_RISES + 40 * PS, S_FALLS + 20 * PS)
    got = data_to_clock_delays(T, vd, 0.125, vs, vout, 0.5, lead=2, invert=True)
    assert got.delays_s == pytest.approx(np.array([40, 20, 40, 20]) * PS, abs=1e-15)
    with pytest.raises(MeasureError):
        data_to_clock_delays(T, vd, 0.125, vs, vout, 0.5, lead=2)          # wrong sense


def test_data_to_clock_swallowed_preamble():
    vs, vd = pulses(S_RISES, S_FALLS), pulses(D_RISES, D_FALLS)
    # the whole preamble pulse lost: the output's first rise answers the strobe's second rise
    vout = pulses(S_RISES[1:] + 100 * PS, S_FALLS[1:] + 110 * PS)
    got = data_to_clock_delays(T, vd, 0.5, vs, vout, 0.5, lead=2)
    assert got.delays_s == pytest.approx(np.array([100, 110, 100, 110]) * PS, abs=1e-15)
    assert got.lost == 2
    # only the preamble's rise lost: an output that idles high and first falls, on the preamble's fall
    vout1 = 1 - pulses(S_FALLS + 130 * PS, np.r_[S_RISES[1:] + 120 * PS, 5000 * PS])
    got = data_to_clock_delays(T, vd, 0.5, vs, vout1, 0.5, lead=2)
    assert got.lost == 1
    assert got.delays_s == pytest.approx(np.array([120, 130, 120, 130]) * PS, abs=1e-15)
    # a path that swallows a data edge (three lost) fails
    vout3 = 1 - pulses(S_FALLS[1:] + 110 * PS, [800 * PS, 5000 * PS])   # first answers the 575 ps fall
    with pytest.raises(MeasureError):
        data_to_clock_delays(T, vd, 0.5, vs, vout3, 0.5, lead=2)


def test_data_to_clock_miscounted_or_misaligned_fails():
    vs, vd = pulses(S_RISES, S_FALLS), pulses(D_RISES, D_FALLS)
    vout = pulses(S_RISES + 300 * PS, S_FALLS + 300 * PS)
    with pytest.raises(MeasureError):
        data_to_clock_delays(T, vd, 0.5, vs, vout, 0.5, lead=0)            # preamble not counted
    with pytest.raises(MeasureError):
        data_to_clock_delays(T, pulses(D_RISES[:1], D_FALLS[:1]), 0.5, vs, vout, 0.5, lead=2)   # data edges lost
    with pytest.raises(MeasureError):                                       # data a whole edge late
        data_to_clock_delays(T, pulses(D_RISES + 125 * PS, D_FALLS + 125 * PS), 0.5, vs, vout, 0.5, lead=2)
    with pytest.raises(MeasureError):                                       # an extra output pulse
        data_to_clock_delays(T, vd, 0.5, vs, vout + pulses([1500 * PS], [1600 * PS]), 0.5, lead=2)
    with pytest.raises(MeasureError):
        data_to_clock_delays(T, np.zeros_like(T), 0.5, vs, vout, 0.5, lead=2)   # no data at all
    with pytest.raises(MeasureError):
        data_to_clock_delays(T, vd, 0.5, vs, vout[:-1], 0.5, lead=2)        # garbled output
    with pytest.raises(MeasureError):
        data_to_clock_delays(T, vd, 0.5, vs, vout, 0.5, lead=-1)


# the pairing guard: a quarter of the strobe's 125 ps edge spacing, 31.25 ps
def shifted_data(shifts_ps):
    """The data of the tests above, 6 ps after the strobe, each of its four edges moved by its shift."""
    edges_ps = np.array([450, 575, 700, 825]) + 6 + np.asarray(shifts_ps)
    return pulses(edges_ps[0::2] * PS, edges_ps[1::2] * PS)


VOUT = pulses(S_RISES + 300 * PS, S_FALLS + 310 * PS)


@pytest.mark.parametrize("shift_ps", [27, -39])
def test_first_edge_after_the_preamble_inside_the_guard_and_unused(shift_ps):
    # 6 + 27 = 33 ps after its strobe crossing (or 33 ps before it), the edges after it 6 ps after theirs
    vd = shifted_data([shift_ps, 0, 0, 0])
    got = data_to_clock_delays(T, vd, 0.5, pulses(S_RISES, S_FALLS), VOUT, 0.5, lead=2, use=[1, 2, 3])
    assert np.isnan(got.delays_s[0])
    assert got.delays_s[1:] == pytest.approx(np.array([304, 294, 304]) * PS, abs=1e-15)
    assert got.lost == 0


def test_first_edge_inside_the_guard_fails_once_used():
    vs = pulses(S_RISES, S_FALLS)
    message = (r"data edge 0 after the preamble \(rising, at 0\.4830 ns\) lies 33\.0 ps after strobe crossing 2 "
               r"\(at 0\.4500 ns\), more than the 31\.25 ps pairing guard")
    with pytest.raises(MeasureError, match=message):
        data_to_clock_delays(T, shifted_data([27, 0, 0, 0]), 0.5, vs, VOUT, 0.5, lead=2)
    with pytest.raises(MeasureError, match=message):
        data_to_clock_delays(T, shifted_data([27, 0, 0, 0]), 0.5, vs, VOUT, 0.5, lead=2, use=[0, 3])


@pytest.mark.parametrize("edge, shift_ps, sense, at_ns, side, skew_ps, strobe, strobe_ns", [
    (2, 34, "rising", "0.7400", "after", "40.0", 4, "0.7000"),
    (3, -41, "falling", "0.7900", "before", "35.0", 5, "0.8250"),
], ids=["late rise", "early fall"])
def test_used_edge_inside_the_guard_fails_naming_it(edge, shift_ps, sense, at_ns, side, skew_ps, strobe, strobe_ns):
    shifts = [0, 0, 0, 0]
    shifts[edge] = shift_ps
    vs, vd = pulses(S_RISES, S_FALLS), shifted_data(shifts)
    message = (rf"data edge {edge} after the preamble \({sense}, at {at_ns} ns\) lies {skew_ps} ps {side} "
               rf"strobe crossing {strobe} \(at {strobe_ns} ns\)")
    with pytest.raises(MeasureError, match=message):
        data_to_clock_delays(T, vd, 0.5, vs, VOUT, 0.5, lead=2, use=[1, 2, 3])
    # left out of the edges used, it leaves the others' delays as they were
    others = [k for k in (1, 2, 3) if k != edge]
    got = data_to_clock_delays(T, vd, 0.5, vs, VOUT, 0.5, lead=2, use=others)
    assert got.delays_s[others] == pytest.approx(np.array([304, 294, 304])[np.array(others) - 1] * PS, abs=1e-15)


def test_guard_is_a_quarter_of_the_spacing():
    # 30 ps off its crossing pairs and 33 ps does not: a guard half or twice as wide fails one of them
    vs = pulses(S_RISES, S_FALLS)
    got = data_to_clock_delays(T, shifted_data([0, 24, 0, 0]), 0.5, vs, VOUT, 0.5, lead=2)
    assert got.delays_s == pytest.approx(np.array([294, 280, 294, 304]) * PS, abs=1e-15)
    with pytest.raises(MeasureError, match=r"data edge 1 .* \(1 more used edges as well\)"):
        data_to_clock_delays(T, shifted_data([0, 27, 0, -39]), 0.5, vs, VOUT, 0.5, lead=2)


@pytest.mark.parametrize("vd, vout, level, lead, invert", [
    (pulses(D_RISES + 6 * PS, D_FALLS + 6 * PS), VOUT, 0.5, 2, False),
    (pulses(D_RISES - 9 * PS, D_FALLS - 9 * PS), VOUT, 0.5, 2, False),
    (0.25 * pulses(D_RISES, D_FALLS), 1 - pulses(S_RISES + 40 * PS, S_FALLS + 20 * PS), 0.125, 2, True),
    (pulses(D_RISES, D_FALLS), pulses(S_RISES[1:] + 100 * PS, S_FALLS[1:] + 110 * PS), 0.5, 2, False),
], ids=["data late", "data early", "inverting", "preamble swallowed"])
def test_edges_used_keep_their_delays(vd, vout, level, lead, invert):
    vs = pulses(S_RISES, S_FALLS)
    every = data_to_clock_delays(T, vd, level, vs, vout, 0.5, lead, invert=invert)
    listed = data_to_clock_delays(T, vd, level, vs, vout, 0.5, lead, invert=invert, use=range(4))
    some = data_to_clock_delays(T, vd, level, vs, vout, 0.5, lead, invert=invert, use=[3, 1])
    assert np.array_equal(listed.delays_s, every.delays_s) and listed.lost == every.lost
    assert np.array_equal(some.delays_s[[1, 3]], every.delays_s[[1, 3]])
    assert np.all(np.isnan(some.delays_s[[0, 2]]))


@pytest.mark.parametrize("use", [[], [4], [-1], [1.5], [1, 1], [np.nan], "edges", [[0, 1], [2, 3, 4]]])
def test_garbled_edges_used_fail(use):
    with pytest.raises(MeasureError):
        data_to_clock_delays(T, shifted_data([0, 0, 0, 0]), 0.5, pulses(S_RISES, S_FALLS), VOUT, 0.5, lead=2,
                             use=use)
