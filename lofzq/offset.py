"""Input offset of a comparator: the input at which its decision flips, found to a given width.

probe(v) runs the comparator once at input v (mV, vinp - vinn) and returns (decision, lead):
decision is True when the comparator says vinp > vinn; lead (ps) is how far the winning ring's
edge came ahead of the other's, positive when decision is True, or None where the losing edge
never came (the rings stop once the decision is made). The threshold is the v at which the
decision flips; the search keeps the bracket lo < hi with decision(lo) False and decision(hi)
True and stops when hi - lo <= tol, returning the bracket's middle.

Steps: while there is no bracket, step toward the threshold (by -lead/slope when the lead is
known, else by a doubling step). Inside a bracket, the next input is the root of the straight
line through the lead at the two bracket ends (regula falsi) where both leads are known, else the
middle (bisection), and the middle too after a probe that took less than half off the bracket; an input that would land within tol/2 of an end is moved to tol * 0.95 from
that end, so that a good estimate closes the bracket at the next probe. A comparator that says
True below an input where it said False is not monotonic, and raises OffsetError, as does a probe
that returns something other than a bool and a finite lead or None, a threshold beyond +-span,
or more than max_probes probes.
"""

import math
from typing import NamedTuple

import numpy as np

from lofzq.edges import MeasureError, crossings, checked, number


class OffsetError(ValueError):
    """The threshold could not be found from what the comparator returned."""


class Threshold(NamedTuple):
    offset: float     # mV, middle of the final bracket
    lo: float         # mV, highest input decided False
    hi: float         # mV, lowest input decided True
    probes: list      # [(v, decision, lead)] in the order run


def _checked_probe(probe, v):
    result = probe(v)
    try:
        decision, lead = result
    except (TypeError, ValueError):
        raise OffsetError(f"probe({v}) returned {result!r}, not (decision, lead)") from None
    if not isinstance(decision, (bool, np.bool_)):
        raise OffsetError(f"probe({v}) decision {decision!r} is not a bool")
    if lead is not None:
        try:
            lead = float(lead)
        except (TypeError, ValueError):
            raise OffsetError(f"probe({v}) lead {lead!r} is not a number") from None
        if not math.isfinite(lead):
            raise OffsetError(f"probe({v}) lead is {lead}")
    return bool(decision), lead


def find_threshold(probe, tol=0.1, start=0.0, slope=5.0, step=1.0, span=25.0, max_probes=16):
    """Return Threshold for probe (see the module text). tol, start, step, span in mV; slope in
    ps/mV, the expected lead per mV (only steers the search; the answer comes from decisions)."""
    tol, start, slope, step, span = (number(x, n) for x, n in
                                     ((tol, "tol"), (start, "start"), (slope, "slope"), (step, "step"), (span, "span")))
    if not (tol > 0 and slope > 0 and step > 0 and span > abs(start)):
        raise OffsetError("need tol > 0, slope > 0, step > 0 and span > |start|")
    points = []

    def run(v):
        if len(points) >= max_probes:
            raise OffsetError(f"no bracket of {tol} mV after {max_probes} probes: {points}")
        if abs(v) > span:
            raise OffsetError(f"threshold beyond +-{span} mV (probes {points})")
        decision, lead = _checked_probe(probe, v)
        points.append((v, decision, lead))

    run(start)
    widths = []
    while True:
        falses = [p for p in points if not p[1]]
        trues = [p for p in points if p[1]]
        if falses and trues:
            lo_p = max(falses, key=lambda p: p[0])
            hi_p = min(trues, key=lambda p: p[0])
            if lo_p[0] >= hi_p[0]:
                raise OffsetError(f"decisions are not monotonic in the input: {sorted(points)}")
            lo, hi = lo_p[0], hi_p[0]
            if hi - lo <= tol * (1 + 1e-9):
                return Threshold((lo + hi) / 2, lo, hi, points)
            widths.append(hi - lo)
            slow = len(widths) >= 2 and widths[-1] > 0.5 * widths[-2]
            if not slow and lo_p[2] is not None and hi_p[2] is not None and hi_p[2] > lo_p[2]:
                est = lo - lo_p[2] * (hi - lo) / (hi_p[2] - lo_p[2])
            else:
                est = (lo + hi) / 2
            est = min(max(est, lo), hi)
            if slow:
                widths.clear()
            if est - lo < tol / 2:
                est = lo + 0.95 * tol
            elif hi - est < tol / 2:
                est = hi - 0.95 * tol
            run(est)
            continue
        # no bracket yet: every probe decided the same way; step past the last one toward the threshold,
        # by the lead where it is known, never less than tol, and at least doubling after the second probe
        v, decision, lead = points[-1]
        sense = -1.0 if decision else 1.0
        move = abs(lead) / slope + tol / 2 if lead is not None else step
        move = max(move, tol, step * 2 ** (len(points) - 2) if len(points) > 1 else 0.0)
        nxt = v + sense * move
        if abs(nxt) > span:
            if abs(v) >= span:
                raise OffsetError(f"threshold beyond +-{span} mV (probes {points})")
            nxt = sense * span
        run(nxt)


def worst(offsets):
    """Return the offset (signed, mV) of largest magnitude; an empty or non-finite input raises."""
    values = [number(x, "offset") for x in offsets]
    if not values:
        raise MeasureError("no offsets given")
    return max(values, key=abs)


def decision_and_lead(time, req_x, req_y, outp, done, vdd):
    """Read one comparison from its waveforms: (decision, lead_ps).

    req_x, req_y: the phase detector's two requests (rising when a ring reaches its count); outp
    the decision latch; done its completion. The decision is outp at the end, which must come after
    done has risen (else the comparison did not finish). lead = t(req_y) - t(req_x) in ps, positive
    when x came first (decision True), or None when one request never rose.
    """
    time, req_x, req_y, outp, done = checked(time, req_x, req_y, outp, done)
    half = number(vdd, "vdd") / 2
    if not half > 0:
        raise MeasureError(f"vdd = {vdd} is not positive")
    if crossings(time, done, half, +1, need=0).size == 0:
        raise MeasureError("done never rose: the comparison did not finish")
    end = outp[-1]
    if abs(end - half) < 0.3 * half:
        raise MeasureError(f"outp ends at {end} V, not at a logic level")
    tx = crossings(time, req_x, half, +1, need=0)
    ty = crossings(time, req_y, half, +1, need=0)
    if tx.size == 0 and ty.size == 0:
        raise MeasureError("neither request rose")
    lead = (ty[0] - tx[0]) * 1e12 if tx.size and ty.size else None
    return bool(end > half), lead
