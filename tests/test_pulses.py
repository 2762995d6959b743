"""Delays paired by count, pulse swings and a delay line's figures against answers worked out by hand."""

import numpy as np
import pytest

from lofzq.edges import MeasureError
from lofzq.pulses import delay_line, paired_delays, pulse_swings

PS = 1e-12
T = np.arange(0, 3001) * 1 * PS  # 0..3 ns on a 1 ps grid


def approx(expected, abs=1e-15):
    return pytest.approx(expected, rel=1e-9, abs=abs)


def pulses(rises, falls, high=1.0, edge=10 * PS):
    """0 V to `high` pulses with straight edges of `edge` (s) centred on the given rise and fall times."""
    wave = np.zeros_like(T)
    for rise, fall in zip(rises, falls):
        wave += high * (np.clip((T - rise) / edge + 0.5, 0, 1) - np.clip((T - fall) / edge + 0.5, 0, 1))
    return wave


# Three 125 ps pulses 250 ps apart, through a line of 400 ps (more than the spacing): the next
# output edge after an input edge is an earlier pulse's, so only pairing by count gives 400 ps.
RISES = np.array([100, 350, 600]) * PS
VIN = pulses(RISES, RISES + 125 * PS)
# rises 400, 410, 420 ps late; falls 403, 411, 425 ps late
VOUT = pulses(RISES + np.array([400, 410, 420]) * PS, RISES + 125 * PS + np.array([403, 411, 425]) * PS)


def test_pairs_by_count_not_by_next_edge():
    assert paired_delays(T, VIN, VOUT, 0.5, +1) == approx(np.array([400, 410, 420]) * PS)
    assert paired_delays(T, VIN, VOUT, 0.5, -1) == approx(np.array([403, 411, 425]) * PS)


def test_lost_or_added_edge_raises():
    lost = pulses(RISES[:2] + 400 * PS, RISES[:2] + 528 * PS)
    with pytest.raises(MeasureError, match="lost or added"):
        paired_delays(T, VIN, lost, 0.5, +1)
    extra = VOUT + pulses([2800 * PS], [2900 * PS])
    with pytest.raises(MeasureError, match="lost or added"):
        paired_delays(T, VIN, extra, 0.5, -1)


def test_output_before_input_raises():
    early = pulses(RISES - 20 * PS, RISES + 105 * PS)  # a swapped in/out would look like this
    with pytest.raises(MeasureError, match="before"):
        paired_delays(T, VIN, early, 0.5, +1)


def test_bad_sense_and_garbled_input_raise():
    with pytest.raises(MeasureError):
        paired_delays(T, VIN, VOUT, 0.5, 0)
    with pytest.raises(MeasureError):
        paired_delays(T, VIN, VOUT[:-1], 0.5, +1)
    garbled = VOUT.copy()
    garbled[1000] = np.nan
    with pytest.raises(MeasureError):
        paired_delays(T, VIN, garbled, 0.5, +1)
    with pytest.raises(MeasureError):
        paired_delays(T, np.zeros_like(T), VOUT, 0.5, +1)  # no input edge at all


def test_swings_known_answer_and_worst_in_both_orders():
    # pulse 1 reaches 1.0 V from 0 V; pulse 2 reaches 0.6 V from a low that only falls to 0.1 V
    points = np.array([0, 95, 105, 295, 305, 495, 505, 695, 705, 3000]) * PS
    wave = np.interp(T, points, [0, 0, 1.0, 1.0, 0.1, 0.1, 0.6, 0.6, 0, 0])
    assert pulse_swings(T, wave, 0.3) == approx([1.0, 0.5], abs=1e-12)
    # the weak pulse first: 0.6 from 0 V, then 1.0 from 0.1 V
    wave = np.interp(T, points, [0, 0, 0.6, 0.6, 0.1, 0.1, 1.0, 1.0, 0, 0])
    assert pulse_swings(T, wave, 0.3) == approx([0.6, 0.9], abs=1e-12)


def test_swings_need_a_wave_that_starts_low():
    with pytest.raises(MeasureError):
        pulse_swings(T, 1 - VIN, 0.5)


def test_delay_line_figures():
    # four codes, one pulse each: rise delays 100, 103, 108, 110 ps; falls 101, 104, 106, 109 ps
    rises = np.array([100, 600, 1100, 1600]) * PS
    d_rise = np.array([100, 103, 108, 110]) * PS
    d_fall = np.array([101, 104, 106, 109]) * PS
    vin = pulses(rises, rises + 125 * PS, high=0.7)
    # the output swings 0.035 to 0.665 V: centred on 0.35 V, so its crossings sit on the edges' centres
    vout = 0.035 + pulses(rises + d_rise, rises + 125 * PS + d_fall, high=0.63)
    line = delay_line(T, vin, vout, 0.7, [0, 1, 2, 3])
    assert line["rise_s"] == approx(d_rise)
    assert line["fall_s"] == approx(d_fall)
    assert line["step_s"] == pytest.approx(5 * PS, abs=1e-15)   # rising 103 -> 108
    assert line["range_s"] == pytest.approx(8 * PS, abs=1e-15)   # rising 10, falling 8: the smaller
    assert line["dcd_s"] == pytest.approx(2 * PS, abs=1e-15)    # code 2: 106 - 108
    assert line["code0_s"] == pytest.approx(100.5 * PS, abs=1e-15)
    assert line["min_swing"] == pytest.approx(0.9, abs=1e-9)
    # rise and fall swapped: the worst step and the smaller range now on the other edge
    line = delay_line(T, vin, 0.035 + pulses(rises + d_fall, rises + 125 * PS + d_rise, high=0.63), 0.7, [0, 1, 2, 3])
    assert line["step_s"] == pytest.approx(5 * PS, abs=1e-15)
    assert line["range_s"] == pytest.approx(8 * PS, abs=1e-15)
    assert line["dcd_s"] == pytest.approx(2 * PS, abs=1e-15)


def test_delay_line_needs_a_pulse_for_each_code():
    with pytest.raises(MeasureError):
        delay_line(T, VIN, VOUT, 1.0, [0, 1])
    with pytest.raises(MeasureError):
        delay_line(T, VIN, VOUT, 1.0, [0, 1, 3])  # a gap in the codes
    with pytest.raises(MeasureError):
        delay_line(T, VIN, VOUT, float("nan"), [0, 1, 2])


def test_delay_line_skips_warm_up_pulses():
    # pulse 0 is a warm-up (its 150 ps delay would be a 50 ps step), pulses 1..3 are codes 0..2
    rises = np.array([100, 600, 1100, 1600]) * PS
    d = np.array([150, 100, 103, 105]) * PS
    vin = pulses(rises, rises + 125 * PS)
    vout = pulses(rises + d, rises + 125 * PS + d)
    line = delay_line(T, vin, vout, 1.0, [-1, 0, 1, 2])
    assert line["rise_s"] == approx(d[1:])
    assert line["step_s"] == pytest.approx(3 * PS, abs=1e-15)
    assert line["range_s"] == pytest.approx(5 * PS, abs=1e-15)
    with pytest.raises(MeasureError):
        delay_line(T, vin, vout, 1.0, [-1, 0, 1])  # four pulses, three listed
