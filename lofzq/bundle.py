"""A forwarded-clock bundle: each net's flight, and the data's setup and hold at the far end.

Edges are crossings of `level` (VDD/2). A flight is the mean of a net's rising and falling delays from
its near end to its far end (lofzq.delay.delays). The capturing edges are the far clock's crossings in
one sense. Between two capturing edges every data net must change exactly as the launch gives it: at
least once, since the bench toggles every bit at every load. The setup at a capturing edge is the time
from a net's last crossing since the capturing edge before it; the hold is the time to its first
crossing before the capturing edge after it.
"""

from typing import NamedTuple

import numpy as np

from lofzq.delay import delays
from lofzq.edges import MeasureError, checked, crossings, number


def flight(time, near, far, level, start):
    """Mean delay (s) of `far` behind `near` over near's edges from `start` on, rising and falling edges
    weighted alike; each sense needs at least one edge."""
    time, near, far = checked(time, near, far)
    keep = time >= number(start, "start")
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"the waves end before {start * 1e9:.3f} ns")
    means = [float(np.mean(delays(time[keep], near[keep], far[keep], level, sense))) for sense in (+1, -1)]
    return (means[0] + means[1]) / 2


class Window(NamedTuple):
    setup_s: float    # the least setup over every capturing edge and net
    hold_s: float     # the least hold
    setup_net: int    # the index of the net that sets each
    hold_net: int
    captures: int     # capturing edges that had one before and one after them


def window(time, clock, data, level, sense):
    """Setup and hold (module note) of every wave in `data` at the capturing edges of `clock`, the
    crossings in `sense` (+1 rising, -1 falling). Only the capturing edges with another before and after
    them count; at least one is needed."""
    time, clock = checked(time, clock)
    if sense not in (-1, +1):
        raise MeasureError(f"sense {sense!r} is not +1 or -1")
    if len(data) == 0:
        raise MeasureError("no data net")
    waves = [checked(time, wave)[1] for wave in data]
    level = number(level, "level")
    edges = crossings(time, clock, level, sense, need=0)
    if edges.size < 3:
        raise MeasureError(f"{edges.size} capturing edges: three are needed (one before and one after)")
    setup, hold = np.full(len(waves), np.inf), np.full(len(waves), np.inf)
    for k, wave in enumerate(waves):
        t = crossings(time, wave, level, 0, need=0)
        for before, at, after in zip(edges[:-2], edges[1:-1], edges[2:]):
            into = t[(t > before) & (t <= at)]
            out = t[(t > at) & (t <= after)]
            if into.size == 0 or out.size == 0:
                raise MeasureError(f"net {k} does not change between the capturing edges at "
                                   f"{(before if into.size == 0 else at) * 1e9:.4f} and "
                                   f"{(at if into.size == 0 else after) * 1e9:.4f} ns")
            setup[k] = min(setup[k], at - into[-1])
            hold[k] = min(hold[k], out[0] - at)
    return Window(float(setup.min()), float(hold.min()), int(setup.argmin()), int(hold.argmin()),
                  edges.size - 2)
