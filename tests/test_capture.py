"""lofzq/capture.py: setup and hold at a capturing flop, on waves worked out by hand."""

import numpy as np
import pytest

from lofzq.capture import setup_hold
from lofzq.edges import MeasureError

PS = 1e-12
NS = 1e-9
VDD = 0.7
T = np.arange(0, 4001) * PS                      # 0..4 ns on a 1 ps grid


def wave(times, start=0):
    """0/VDD levels from `start`, a 20 ps straight ramp centred on each time."""
    v = np.full_like(T, start * VDD)
    level = start
    for t in times:
        v += np.clip((T - t) / (20 * PS) + 0.5, 0, 1) * VDD * (1 - 2 * level)
        level = 1 - level
    return v


CLOCK = wave([0.5 * NS, 1.0 * NS, 1.5 * NS, 2.0 * NS, 2.5 * NS, 3.0 * NS, 3.5 * NS])   # rises at 0.5, 1.5, 2.5, 3.5 ns


def test_known_answer():
    bit = wave([1.8 * NS, 2.9 * NS])             # 300 ps after 1.5 ns, 700 before 2.5; 400 after 2.5, 600 before 3.5
    got = setup_hold(T, CLOCK, [bit], VDD / 2)
    assert got.setup_s == pytest.approx(600 * PS, abs=0.01 * PS)
    assert got.hold_s == pytest.approx(300 * PS, abs=0.01 * PS)
    assert got.crossings == 2


def test_the_worst_over_bits_in_both_orders():
    early = wave([1.6 * NS])                     # hold 100 ps, setup 900 ps
    late = wave([2.3 * NS])                      # hold 800 ps, setup 200 ps
    for bits in ([early, late], [late, early]):
        got = setup_hold(T, CLOCK, bits, VDD / 2)
        assert got.setup_s == pytest.approx(200 * PS, abs=0.01 * PS)
        assert got.hold_s == pytest.approx(100 * PS, abs=0.01 * PS)


def test_crossings_outside_the_edges_and_before_start_are_left_out():
    bit = wave([0.2 * NS, 1.7 * NS, 3.8 * NS])
    got = setup_hold(T, CLOCK, [bit], VDD / 2)
    assert (got.setup_s, got.crossings) == (pytest.approx(800 * PS, abs=0.01 * PS), 1)
    got = setup_hold(T, CLOCK, [wave([1.2 * NS, 2.2 * NS])], VDD / 2, start=1.0 * NS)
    assert got.hold_s == pytest.approx(700 * PS, abs=0.01 * PS)
    assert got.crossings == 1


@pytest.mark.parametrize("clock, bits", [
    (CLOCK, []),                                  # no bit
    (CLOCK, [np.zeros_like(T)]),                  # a bit that never moves
    (wave([0.5 * NS]), [wave([1.8 * NS])]),       # one clock edge
    (CLOCK, [wave([1.8 * NS])[:-1]]),             # a short wave
    (CLOCK, [np.full_like(T, np.nan)]),           # garbled
])
def test_missing_input_fails(clock, bits):
    with pytest.raises(MeasureError):
        setup_hold(T, clock, bits, VDD / 2)
