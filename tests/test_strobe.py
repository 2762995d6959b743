"""Strobe edges through a receiver, its delay and DCD, against answers worked out by hand."""

import numpy as np
import pytest

from lofzq.edges import MeasureError
from lofzq.strobe import StrobeEdges, delay_and_dcd, input_edges, strobe_edges, worst_dcd

PS = 1e-12
UI = 125 * PS
T = np.arange(0, 4001) * 0.5 * PS          # 0..2 ns on a 0.5 ps grid
FIRST = 400 * PS                            # first toggle (rising) of the strobe
EDGES = 10


def ramp(times, senses, low, high, start, edge=20 * PS):
    """From `start`, straight edges of `edge` (s) centred on times, each to high (+1) or low (-1)."""
    wave = np.full_like(T, start)
    for t, sense in zip(times, senses):
        step = np.clip((T - t) / edge + 0.5, 0, 1)
        wave += step * ((high if sense > 0 else low) - (low if sense > 0 else high))
    return wave


SENT = FIRST + UI * np.arange(EDGES)
SENSES = np.array([1, -1] * (EDGES // 2))
VDIFF = ramp(SENT, SENSES, -0.15, 0.15, -0.15)          # static preamble at -150 mV, then 10 toggles


def output(rise, fall, skip=0, senses=SENSES, start=0.0):
    """A 0 / 0.7 V output answering the strobe's edges after the first `skip`, rising `rise` and falling
    `fall` (s) after its input edges."""
    times = [t + (rise if s > 0 else fall) for t, s in zip(SENT[skip:], senses[skip:])]
    return ramp(times, senses[skip:], 0.0, 0.7, start, edge=10 * PS)


def measure(vout, invert=False, start=300 * PS, stop=1800 * PS):
    return strobe_edges(T, VDIFF, vout, 0.35, start, stop, 0.03, UI, invert=invert)


def test_input_edges_known_answer():
    times, senses = input_edges(T, VDIFF, 0.03)
    assert times == pytest.approx(SENT, abs=0.01 * PS)
    assert list(senses) == list(SENSES)


def test_ringing_inside_the_band_makes_no_edge():
    ringing = VDIFF + 0.02 * np.sin(2 * np.pi * T / (30 * PS)) * (T < FIRST - 40 * PS)
    quiet = np.where(T < FIRST - 40 * PS, 0.0, VDIFF)          # idle at 0 V with 20 mV of ringing
    assert input_edges(T, quiet + (ringing - VDIFF), 0.03)[0].size == EDGES


def test_every_edge_passed_with_its_delays():
    got = measure(output(40 * PS, 44 * PS))
    assert (got.edges_in, got.edges_out, got.passed) == (EDGES, EDGES, EDGES)
    assert got.rise_delays == pytest.approx([40 * PS] * 5, abs=0.01 * PS)
    assert got.fall_delays == pytest.approx([44 * PS] * 5, abs=0.01 * PS)
    delay, dcd = delay_and_dcd(got)
    assert delay == pytest.approx(42 * PS, abs=0.01 * PS)
    assert dcd == pytest.approx(4 * PS, abs=0.01 * PS)


def test_a_doubled_delay_reads_double():
    assert delay_and_dcd(measure(output(80 * PS, 88 * PS)))[0] == pytest.approx(84 * PS, abs=0.01 * PS)


def test_swallowed_preamble_edges_are_counted():
    got = measure(output(40 * PS, 40 * PS, skip=2))
    assert (got.edges_in, got.edges_out, got.passed) == (EDGES, EDGES - 2, EDGES - 2)
    with pytest.raises(MeasureError):
        delay_and_dcd(got)


def test_an_inverted_output_passes_nothing():
    got = measure(0.7 - output(40 * PS, 40 * PS, start=0.0))
    assert got.passed == 0
    assert measure(0.7 - output(40 * PS, 40 * PS), invert=True).passed == EDGES


def test_an_edge_later_than_max_delay_is_not_passed():
    assert measure(output(40 * PS, 130 * PS)).passed == EDGES // 2


def test_an_edge_at_the_gate_opening_is_an_extra_edge():
    glitch = output(40 * PS, 40 * PS) + 0.7 * ((T > 320 * PS) & (T < 340 * PS))
    got = measure(glitch)
    assert (got.edges_out, got.passed) == (EDGES + 2, EDGES)
    with pytest.raises(MeasureError):
        delay_and_dcd(got)


def test_skip_leaves_out_the_first_edges():
    times = [t + (40 * PS if k < 2 else 30 * PS) for k, t in enumerate(SENT)]
    got = measure(ramp(times, SENSES, 0.0, 0.7, 0.0, edge=10 * PS))
    assert delay_and_dcd(got)[0] == pytest.approx((2 * 40 + 8 * 30) / 10 * PS, abs=0.01 * PS)
    assert delay_and_dcd(got, skip=1)[0] == pytest.approx(30 * PS, abs=0.01 * PS)


def test_worst_dcd_in_both_orders():
    small, large = measure(output(40 * PS, 41 * PS)), measure(output(40 * PS, 37 * PS))
    assert worst_dcd([small, large]) == pytest.approx(3 * PS, abs=0.01 * PS)
    assert worst_dcd([large, small]) == pytest.approx(3 * PS, abs=0.01 * PS)
    with pytest.raises(MeasureError):
        worst_dcd([])


@pytest.mark.parametrize("change", [
    lambda t, d, o: (t, d, o[:-1]),                         # lengths differ
    lambda t, d, o: (t, np.where(t > 1e-9, np.nan, d), o),  # NaN in the strobe
    lambda t, d, o: (t[::-1], d, o),                        # time backwards
    lambda t, d, o: (t, d, "garbled"),
])
def test_garbled_input_fails(change):
    t, d, o = change(T, VDIFF, output(40 * PS, 40 * PS))
    with pytest.raises(MeasureError):
        strobe_edges(t, d, o, 0.35, 300 * PS, 1800 * PS, 0.03, UI)


def test_no_strobe_edge_or_a_bad_window_fails():
    flat = np.full_like(T, -0.15)
    with pytest.raises(MeasureError):
        strobe_edges(T, flat, output(40 * PS, 40 * PS), 0.35, 300 * PS, 1800 * PS, 0.03, UI)
    with pytest.raises(MeasureError):
        strobe_edges(T, VDIFF, output(40 * PS, 40 * PS), 0.35, 1800 * PS, 300 * PS, 0.03, UI)
    with pytest.raises(MeasureError):
        input_edges(T, VDIFF, 0.0)


def test_delay_needs_both_senses():
    got = StrobeEdges(2, 2, 2, np.array([40 * PS, 40 * PS]), np.array([]))
    with pytest.raises(MeasureError):
        delay_and_dcd(got)
