"""Tests of lofzq.offset: the threshold search, the worst of a set, and reading one comparison."""

import numpy as np
import pytest

from lofzq.edges import MeasureError
from lofzq.offset import OffsetError, decision_and_lead, find_threshold, worst


def comparator(threshold, ps_per_mv=5.0, reach_ps=None, curve=0.0):
    """A comparator with a known threshold (mV): decision True above it; the lead grows with the
    distance (and a cubic term); beyond reach_ps the losing edge never comes (lead None)."""
    calls = []

    def probe(v):
        calls.append(v)
        d = v - threshold
        lead = ps_per_mv * d + curve * d ** 3
        if reach_ps is not None and abs(lead) > reach_ps:
            lead = None
        return d > 0, lead
    return probe, calls


@pytest.mark.parametrize("threshold", [1.234, -3.21, 0.0137, 4.9, -0.06])
def test_known_threshold_found_within_half_the_width(threshold):
    probe, calls = comparator(threshold)
    found = find_threshold(probe, tol=0.1, slope=5.0)
    assert found.hi - found.lo <= 0.1 + 1e-12
    assert found.lo <= threshold <= found.hi
    assert abs(found.offset - threshold) <= 0.05 + 1e-12
    assert len(calls) <= 6


def test_answer_does_not_scale_with_a_wrong_slope_guess():
    # the slope only steers: guessing it 2x or 0.5x off moves no answer
    for guess in (2.5, 10.0, 20.0):
        probe, _ = comparator(2.37, ps_per_mv=5.0)
        assert abs(find_threshold(probe, slope=guess).offset - 2.37) <= 0.05


def test_nonlinear_lead_and_missing_leads_still_close():
    probe, _ = comparator(-1.87, ps_per_mv=3.0, curve=2.0, reach_ps=20.0)
    found = find_threshold(probe, slope=3.0)
    assert abs(found.offset + 1.87) <= 0.05
    probe, calls = comparator(7.3, reach_ps=1.0)   # leads almost never known: bisection
    found = find_threshold(probe, slope=5.0)
    assert abs(found.offset - 7.3) <= 0.05
    assert len(calls) <= 16


def test_inverted_comparator_is_not_monotonic():
    # a swapped output (True below the threshold) can never make a bracket lo < hi
    def probe(v):
        return v < 0.5, -5.0 * (v - 0.5)
    with pytest.raises(OffsetError):
        find_threshold(probe)


def test_threshold_beyond_span_and_garbled_probe_fail():
    probe, _ = comparator(40.0)
    with pytest.raises(OffsetError):
        find_threshold(probe, span=25.0)
    with pytest.raises(OffsetError):
        find_threshold(lambda v: (1, 2.0))            # decision not a bool
    with pytest.raises(OffsetError):
        find_threshold(lambda v: (v > 0, float("nan")))
    with pytest.raises(OffsetError):
        find_threshold(lambda v: v > 0)              # not a pair
    with pytest.raises(OffsetError):
        find_threshold(lambda v: (v > 0.3, "x"))


def test_worst_picks_largest_magnitude_in_either_order():
    assert worst([1.0, -2.5, 2.0]) == -2.5
    assert worst([-2.5, 2.0, 1.0]) == -2.5
    assert worst([0.3, 3.1, -0.2]) == 3.1
    assert worst([3.1, -0.2, 0.3]) == 3.1
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, float("nan")])


def _comparison(tx, ty, outp_end, vdd=0.7, done=True):
    t = np.linspace(0, 2e-9, 2001)
    ramp = lambda t0: vdd * np.clip((t - t0) / 20e-12, 0, 1)
    rx = ramp(tx) if tx is not None else np.zeros_like(t)
    ry = ramp(ty) if ty is not None else np.zeros_like(t)
    first = min(x for x in (tx, ty) if x is not None)
    d = ramp(first + 50e-12) if done else np.zeros_like(t)
    out = np.where(t > first + 30e-12, outp_end, vdd - outp_end)
    return t, rx, ry, out, d


def test_decision_and_lead_known_answer_and_sign():
    t, rx, ry, out, d = _comparison(0.50e-9, 0.5064e-9, 0.7)
    decision, lead = decision_and_lead(t, rx, ry, out, d, 0.7)
    assert decision is True
    assert lead == pytest.approx(6.4, abs=0.01)
    t, rx, ry, out, d = _comparison(0.5064e-9, 0.50e-9, 0.0)
    decision, lead = decision_and_lead(t, rx, ry, out, d, 0.7)
    assert decision is False
    assert lead == pytest.approx(-6.4, abs=0.01)
    t, rx, ry, out, d = _comparison(0.5e-9, None, 0.7)
    assert decision_and_lead(t, rx, ry, out, d, 0.7) == (True, None)


def test_decision_and_lead_rejects_unfinished_or_garbled():
    t, rx, ry, out, d = _comparison(0.5e-9, 0.51e-9, 0.7, done=False)
    with pytest.raises(MeasureError):
        decision_and_lead(t, rx, ry, out, d, 0.7)
    t, rx, ry, out, d = _comparison(0.5e-9, 0.51e-9, 0.7)
    with pytest.raises(MeasureError):
        decision_and_lead(t, rx, ry, np.full_like(t, 0.35), d, 0.7)   # outp mid-rail
    with pytest.raises(MeasureError):
        decision_and_lead(t, rx, ry[:-5], out, d, 0.7)               # lengths differ
    bad = rx.copy()
    bad[7] = np.nan
    with pytest.raises(MeasureError):
        decision_and_lead(t, bad, ry, out, d, 0.7)
    with pytest.raises(MeasureError):
        decision_and_lead(t, np.zeros_like(t), np.zeros_like(t), out, d, 0.7)
