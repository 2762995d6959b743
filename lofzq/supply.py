"""A path's delay against its supply, from runs of the path at a few static supply voltages.

sampling_delays() takes the delays of the edges that a clock uses from a path that passes every edge
in order (lofzq.centring.ordered_delays: the k-th input crossing to the k-th output crossing): those
of the input's edges in one sense, the first few left out (an edge out of a long idle is not a
burst's). slope() fits delay = a + b * supply by least squares and returns b (s/V; times 1e9 it is
ps/mV). worst() picks, of several named slopes, the one of largest magnitude.
"""

import numpy as np

from lofzq.centring import ordered_delays
from lofzq.edges import MeasureError, checked, crossings, number, whole


def sampling_delays(time, vin, vout, level, sense, invert=False, skip=1):
    """Return the delays (s, numpy array) of the input's edges in `sense` (+1 rising, -1 falling) at
    `level` (V) to the output edges that answer them, leaving out the first `skip` of those input
    edges. The path must pass every edge in order (see ordered_delays); none left raises."""
    time, vin, vout = checked(time, vin, vout)
    if sense not in (+1, -1):
        raise MeasureError(f"sense {sense!r} is not +1 or -1")
    skip = whole(skip, "skip")
    d = ordered_delays(time, vin, vout, level, invert=invert)
    level = number(level, "level")
    in_sense = np.isin(crossings(time, vin, level, 0), crossings(time, vin, level, sense, need=0))
    d = d[in_sense][skip:]
    if d.size == 0:
        raise MeasureError(f"no {'rising' if sense > 0 else 'falling'} input edge left after leaving out {skip}")
    return d


def slope(supplies_v, delays_s):
    """Return the least-squares slope (s/V) of delay against supply over at least two distinct supplies."""
    v, d = np.asarray(supplies_v, dtype=float), np.asarray(delays_s, dtype=float)
    if v.ndim != 1 or v.shape != d.shape or v.size < 2:
        raise MeasureError(f"need two or more supplies with one delay each (supplies {v.shape}, delays {d.shape})")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(d))):
        raise MeasureError("supplies or delays hold NaN or infinite values")
    spread = v - v.mean()
    if not np.any(spread):
        raise MeasureError("every run is at the same supply: no slope")
    return float(np.sum(spread * (d - d.mean())) / np.sum(spread * spread))


def worst(slopes):
    """Return (name, slope) of the entry of largest magnitude in {name: slope}; a tie goes to the first."""
    if not slopes:
        raise MeasureError("no slopes to choose from")
    best = None
    for name, value in slopes.items():
        value = number(value, f"slope {name}")
        if best is None or abs(value) > abs(best[1]):
            best = (name, value)
    return best
