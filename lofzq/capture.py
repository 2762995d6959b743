"""Setup and hold of a bus at a capturing flop, from the bus bits' crossings and the clock's rising edges.

Every crossing of a bit that falls between two rising clock edges is launched by the first of them and
captured by the second: its hold is its lag behind the first, its setup its lead on the second. The
worst of each over all bits and edges is returned. Crossings before the first edge or after the last
have no pair of edges and are left out.
"""

from collections import namedtuple

import numpy as np

from lofzq import edges

Timing = namedtuple("Timing", "setup_s hold_s crossings")


def setup_hold(time, clock, bits, level, start=None):
    """Worst setup and hold (s) of the waves in `bits` against the rising edges of `clock`, all at
    `level` (V), edges from `start` (s) on. MeasureError without at least two clock edges, without a bit,
    or without one crossing of a bit between two edges."""
    if len(bits) == 0:
        raise edges.MeasureError("no bit to time")
    time, clock, *bits = edges.checked(time, clock, *bits)
    rises = edges.crossings(time, clock, level, +1)
    if start is not None:
        rises = rises[rises >= edges.number(start, "start")]
    if rises.size < 2:
        raise edges.MeasureError(f"{rises.size} rising clock edges where two are needed")
    setup, hold, count = np.inf, np.inf, 0
    for wave in bits:
        at = edges.crossings(time, wave, level, 0, need=0)
        at = at[(at >= rises[0]) & (at < rises[-1])]
        if at.size == 0:
            continue
        k = np.searchsorted(rises, at, side="right")
        hold = min(hold, float(np.min(at - rises[k - 1])))
        setup = min(setup, float(np.min(rises[k] - at)))
        count += at.size
    if count == 0:
        raise edges.MeasureError("no bit crosses the level between two clock edges")
    return Timing(setup, hold, count)
