"""The byte's clock tree at a slice's clkbuf: insertion delay, duty, phase spacing and rstb's margin.

Edges are crossings of `level` (VDD/2). A tree's delay can exceed a clock period, so the insertion delay
pairs edges by count from the start of the run: the n-th rising (falling) crossing at the output belongs
to the n-th at the entry, which holds when the run starts from the operating point with the clock low.
"""

from typing import NamedTuple

import numpy as np

from lofzq.edges import MeasureError, checked, crossings, number

SENSES = ((+1, "rising"), (-1, "falling"))


def insertion(time, entry, out, level, start, least=2, spread=20e-12):
    """Mean delay (s) of `out` behind `entry`, rising and falling edges weighted alike, over the output's
    edges from `start` on.

    Edges are paired by count (module note). MeasureError when the output crosses before the entry,
    crosses more often than the entry, has fewer than `least` edges of a sense from `start`, or when the paired
    delays of a sense spread by more than `spread` (an extra or a missing edge shifts every pair after it).
    """
    time, entry, out = checked(time, entry, out)
    level, start = number(level, "level"), number(start, "start")
    means = []
    for sense, name in SENSES:
        t_in = crossings(time, entry, level, sense, need=0)
        t_out = crossings(time, out, level, sense, need=0)
        if t_out.size > t_in.size:
            raise MeasureError(f"the output has {t_out.size} {name} edges and the entry {t_in.size}")
        if t_out.size and t_out[0] < t_in[0]:
            raise MeasureError(f"the output's first {name} edge comes before the entry's")
        lag = (t_out - t_in[:t_out.size])[t_out >= start]
        if lag.size < max(least, 1):
            raise MeasureError(f"{lag.size} {name} output edges from {start * 1e9:.3f} ns where {least} are needed")
        if lag.max() - lag.min() > spread:
            raise MeasureError(f"the {name} delays spread by {(lag.max() - lag.min()) * 1e12:.1f} ps: an edge "
                               "is missing or extra")
        means.append(float(lag.mean()))
    return (means[0] + means[1]) / 2


def clock_lag(time, wave, reference, level, start, period):
    """Mean lag (s) of a clock's crossings of `level` behind a reference clock's, each edge against the
    reference's last edge of the same sense, from `start` on (the supplies settled); the mean of the
    rising and the falling lags, so that a duty error moves neither. MeasureError unless the clock has at
    least two rises and two falls from `start`, each lagging one of the reference's by under a quarter
    period."""
    time, wave, reference = checked(time, wave, reference)
    got = []
    for direction in (+1, -1):
        sense = "rising" if direction > 0 else "falling"
        at, ref = (crossings(time, w, level, direction) for w in (wave, reference))
        at, ref = at[at >= start], ref[ref >= start - period / 4]
        if at.size < 2 or ref.size < 2:
            raise MeasureError(f"under two {sense} edges of a clock from {start * 1e9:.3f} ns")
        k = np.searchsorted(ref, at, side="right") - 1
        if np.any(k < 0):
            raise MeasureError(f"a {sense} edge of the clock comes before any of the reference's")
        lag = at - ref[k]
        if np.any(lag >= period / 4):
            raise MeasureError(f"a {sense} edge lags the reference's by {lag.max() * 1e12:.1f} ps, a "
                                     f"quarter period or more")
        got.append(float(np.mean(lag)))
    return (got[0] + got[1]) / 2

def duty_error(time, wave, level, start):
    """Signed duty error (s): (mean high time - mean low time) / 2, over the whole periods from the first
    rising crossing at or after `start` to the last rising crossing (at least two periods). Positive when
    the clock is high for longer than half its period."""
    time, wave = checked(time, wave)
    keep = time >= number(start, "start")
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"the wave ends before {start * 1e9:.3f} ns")
    time, wave = time[keep], wave[keep]
    rising = crossings(time, wave, level, +1, need=0)
    if rising.size < 3:
        raise MeasureError(f"{max(rising.size - 1, 0)} whole periods from {start * 1e9:.3f} ns; two are needed")
    t = crossings(time, wave, level, 0)
    t = t[(t >= rising[0]) & (t <= rising[-1])]
    high, low = t[1::2] - t[0:-1:2], t[2::2] - t[1::2]
    return float((high.mean() - low.mean()) / 2)


def spacing_error(time, phases, level, start, spacing):
    """Worst spacing error (s, signed, the largest in size) between adjacent phases.

    phases: the waves in order (ck0, ck1, ...); the last one's neighbour is the first one. For every
    edge of phase k from `start` on, the edge of the same sense of phase k+1 nearest to it plus `spacing`
    is taken, and the error is their distance less `spacing`. Edges of phase k more than half a spacing
    outside the span of phase k+1's edges are left out; each pair and sense needs at least one.
    """
    time = checked(time)
    if len(phases) < 2:
        raise MeasureError(f"{len(phases)} phases: two or more are needed")
    waves = [checked(time, wave)[1] for wave in phases]
    start, spacing = number(start, "start"), number(spacing, "spacing")
    if spacing <= 0:
        raise MeasureError(f"spacing {spacing} is not positive")
    worst = 0.0
    for k, wave in enumerate(waves):
        after = waves[(k + 1) % len(waves)]
        for sense, name in SENSES:
            t = crossings(time, wave, level, sense, need=0)
            t = t[t >= start]
            t_next = crossings(time, after, level, sense, need=0)
            if t_next.size:
                t = t[(t + spacing >= t_next[0] - spacing / 2) & (t + spacing <= t_next[-1] + spacing / 2)]
            if t.size == 0 or t_next.size == 0:
                raise MeasureError(f"no {name} edge of phase {k} from {start * 1e9:.3f} ns with one of phase "
                                   f"{(k + 1) % len(waves)} near it")
            target = t + spacing
            j = np.searchsorted(t_next, target)
            lower = t_next[np.clip(j - 1, 0, t_next.size - 1)]
            upper = t_next[np.clip(j, 0, t_next.size - 1)]
            nearest = np.where(np.abs(lower - target) <= np.abs(upper - target), lower, upper)
            error = nearest - target
            k_worst = int(np.argmax(np.abs(error)))
            if abs(error[k_worst]) > abs(worst):
                worst = float(error[k_worst])
    return worst


class Margin(NamedTuple):
    margin_s: float   # the smaller of the two below
    after_s: float    # the least time from a rising clock edge to the next rstb edge
    before_s: float   # the least time from an rstb edge to the next rising clock edge


def reset_margin(time, reset, clock, level, edges):
    """rstb's distance to the retiming edges (rising crossings of `clock`) on both sides of each of its
    crossings. `edges` is how many crossings rstb must have (a reset that falls and rises: 2); each needs
    a rising clock edge before and after it."""
    time, reset, clock = checked(time, reset, clock)
    level = number(level, "level")
    t = crossings(time, reset, level, 0, need=0)
    if t.size != edges:
        raise MeasureError(f"rstb crosses {t.size} times where {edges} are expected")
    rises = crossings(time, clock, level, +1, need=0)
    k = np.searchsorted(rises, t, side="right")
    if np.any(k == 0) or np.any(k >= rises.size):
        raise MeasureError("an rstb edge has no rising clock edge before or after it")
    after, before = float(np.min(t - rises[k - 1])), float(np.min(rises[k] - t))
    return Margin(min(after, before), after, before)
