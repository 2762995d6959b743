"""Two lanes' output streams against each other: bit for bit on the same UIs, edge for edge in time,
and whether the pattern they carry could show a lane that runs whole UIs late.

same_bits(a, b) counts the UIs at which two lanes' bits agree. shift_distance(bits, max_shift) gives
the fewest UIs at which a stream differs from itself moved by 1 to max_shift UIs: if it is zero for
some shift s, a lane s UIs late would carry the same bits on the compared UIs, and a match would prove
nothing. edge_skew() pairs every crossing of one wave with the nearest crossing of the other in the
same sense and gives the largest distance.
"""

from typing import NamedTuple

import numpy as np

from lofzq.edges import MeasureError, checked, crossings, number, whole
from lofzq.prbs import as_bits


class SameBits(NamedTuple):
    compared: int  # UIs compared
    same: int      # of those, the UIs at which both lanes carry the same bit


class ShiftDistance(NamedTuple):
    differ: int    # fewest UIs at which bits[k] != bits[k + shift], over the UIs where both exist
    shift: int     # the shift (UIs, 1..max_shift) that gives it; the smallest such shift


def same_bits(bits_a, bits_b):
    """Return SameBits(compared, same) of two lanes' bits sampled on the same UIs (equal lengths)."""
    bits_a, bits_b = as_bits(bits_a), as_bits(bits_b)
    if bits_a.size != bits_b.size:
        raise MeasureError(f"the two lanes hold {bits_a.size} and {bits_b.size} bits: not the same UIs")
    return SameBits(int(bits_a.size), int(np.count_nonzero(bits_a == bits_b)))


def shift_distance(bits, max_shift):
    """Return ShiftDistance(differ, shift): the fewest UIs at which bits[k] differs from bits[k + s],
    k over the UIs where both exist, for s = 1..max_shift. max_shift must leave at least one UI of
    overlap (max_shift < len(bits))."""
    bits, max_shift = as_bits(bits), whole(max_shift, "max_shift", 1)
    if max_shift >= bits.size:
        raise MeasureError(f"a shift of {max_shift} UIs leaves no overlap in {bits.size} bits")
    best = None
    for s in range(1, max_shift + 1):
        differ = int(np.count_nonzero(bits[:-s] != bits[s:]))
        if best is None or differ < best.differ:
            best = ShiftDistance(differ, s)
    return best


def edge_skew(time, wave_a, wave_b, level):
    """Return the largest distance (s) from a crossing of either wave at `level` (V) to the nearest
    crossing of the other in the same sense. Each wave must cross in each sense in which the other
    does; a wave that does not cross at all raises MeasureError."""
    time, wave_a, wave_b = checked(time, wave_a, wave_b)
    level = number(level, "level")
    worst = None
    for sense in (+1, -1):
        ta = crossings(time, wave_a, level, sense, need=0)
        tb = crossings(time, wave_b, level, sense, need=0)
        if ta.size == 0 and tb.size == 0:
            continue
        if ta.size == 0 or tb.size == 0:
            name = "rising" if sense > 0 else "falling"
            raise MeasureError(f"{ta.size} and {tb.size} {name} crossings: one wave has none to pair with")
        for one, other in ((ta, tb), (tb, ta)):
            far = float(_nearest(one, other).max())
            worst = far if worst is None else max(worst, far)
    if worst is None:
        raise MeasureError(f"neither wave crosses {level} V")
    return float(worst)


def _nearest(times, others):
    """The distance from each of `times` to the nearest of `others` (sorted, not empty)."""
    k = np.searchsorted(others, times)
    after = others[np.minimum(k, others.size - 1)]
    before = others[np.maximum(k - 1, 0)]
    return np.minimum(np.abs(after - times), np.abs(times - before))
