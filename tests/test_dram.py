"""The bench DRAM's capture of DQ at the crossings of its received DQS, on known waveforms."""

import numpy as np
import pytest

from lofzq import stimulus
from lofzq.dram import capture, strobes
from lofzq.edges import MeasureError
from lofzq.prbs import prbs7

PS, NS = 1e-12, 1e-9
UI, T0, HIGH = 125 * PS, 2 * NS, 0.25


def write(bits, dqs_offset, end=8 * NS):
    """DQ (0 / 0.25 V) from T0 and a DQS pair toggling once a bit from T0 + dqs_offset, static around."""
    t_dq, dq = stimulus.bits_wave(bits, UI, T0, 0, HIGH, 20 * PS, end)
    n = bits.size
    edge = T0 + dqs_offset + UI * np.arange(n)
    toggle = (np.arange(n) + 1) % 2
    t_t, dqs_t = stimulus.steps(edge, HIGH * toggle, 0, 20 * PS, end)
    t_c, dqs_c = stimulus.steps([edge[0] - 2 * UI, *edge, edge[-1] + 3 * UI], [HIGH, *(HIGH * (1 - toggle)), 0],
                                0, 20 * PS, end)
    t, (dq, dqs_t, dqs_c) = stimulus.merge([(t_dq, dq), (t_t, dqs_t), (t_c, dqs_c)])
    return t, dq, dqs_t, dqs_c


def test_dqs_centred_in_the_bits_captures_every_bit():
    bits = prbs7(40)
    t, dq, dqs_t, dqs_c = write(bits, UI / 2)
    got = capture(t, dq, dqs_t, dqs_c, HIGH / 2)
    assert np.array_equal(got, bits)


def test_dqs_late_by_a_bit_captures_the_next_bits():
    bits = prbs7(40)
    t, dq, dqs_t, dqs_c = write(bits, UI / 2 + UI)
    got = capture(t, dq, dqs_t, dqs_c, HIGH / 2)
    assert np.array_equal(got[:-1], bits[1:]) and got[-1] == 0      # the last strobe finds the idle line


def test_dqs_edge_aligned_with_dq_reads_the_transitions():
    bits = np.tile([1, 0], 20)                       # every strobe lands on a DQ edge, at the threshold
    t, dq, dqs_t, dqs_c = write(bits, 0.3 * UI)
    assert np.array_equal(capture(t, dq, dqs_t, dqs_c, HIGH / 2), bits)
    t, dq, dqs_t, dqs_c = write(bits, 0.0)
    # at the crossing DQ sits at mid swing, not at the bit: a vref just below or above decides it
    assert np.all(capture(t, dq, dqs_t, dqs_c, HIGH / 2 - 0.01) == 1)
    assert np.all(capture(t, dq, dqs_t, dqs_c, HIGH / 2 + 0.01) == 0)


def test_vref_decides_the_level():
    bits = prbs7(20)
    t, dq, dqs_t, dqs_c = write(bits, UI / 2)
    assert np.all(capture(t, dq, dqs_t, dqs_c, -0.01) == 1)
    assert np.all(capture(t, dq, dqs_t, dqs_c, HIGH + 0.01) == 0)


def test_idle_and_static_strobes_make_no_edge():
    bits = prbs7(16)
    t, dq, dqs_t, dqs_c = write(bits, UI / 2)
    edges = strobes(t, dqs_t, dqs_c)
    assert edges.size == 16                          # the preamble (0 -> -0.25 V) and the end (-> 0) are not edges
    assert np.allclose(edges, T0 + UI / 2 + UI * np.arange(16), atol=0.5 * PS)
    # noise of 40 mV around zero on idle lines strobes nothing
    noise = 0.04 * np.sin(2 * np.pi * t / (50 * PS))
    with pytest.raises(MeasureError):
        strobes(t, noise, np.zeros_like(t))
    # an inverted strobe (DQS_t and DQS_c swapped) has the same crossings
    assert np.allclose(strobes(t, dqs_c, dqs_t), edges)


@pytest.mark.parametrize("case", ["nan", "length", "short", "swing"])
def test_garbled_input_raises(case):
    t, dq, dqs_t, dqs_c = write(prbs7(16), UI / 2)
    swing = 0.05
    if case == "nan":
        dq = dq.copy()
        dq[5] = np.nan
    elif case == "length":
        dqs_c = dqs_c[:-1]
    elif case == "short":
        t, dq, dqs_t, dqs_c = t[:1], dq[:1], dqs_t[:1], dqs_c[:1]
    elif case == "swing":
        swing = 0.0
    with pytest.raises(MeasureError):
        capture(t, dq, dqs_t, dqs_c, HIGH / 2, swing)
