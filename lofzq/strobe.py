"""A differential strobe through its receiver: edges sent and passed, delay and duty-cycle distortion.

An input edge is a crossing of zero by the differential strobe that goes all the way from below -band
to above +band (or back), so ringing inside the band makes no edge; its time is the last zero crossing
before the wave leaves the band. An output edge is any crossing of the receiver's output at `level`,
glitches included. An input edge is passed when an output edge of its sense (the opposite one for an
inverting output) that no earlier input edge took comes within max_delay after it; the first such edge
answers it.
"""

from typing import NamedTuple

import numpy as np

from lofzq.edges import MeasureError, checked, crossings, number


class StrobeEdges(NamedTuple):
    edges_in: int           # input edges in the window
    edges_out: int          # output crossings from the window's start to the end of the wave
    passed: int             # input edges answered in sense and within max_delay
    rise_delays: np.ndarray  # s, for each passed rising input edge, in order
    fall_delays: np.ndarray  # s, for each passed falling input edge, in order


def input_edges(time, vdiff, band):
    """Return (times, senses) of the differential strobe's edges (senses +1 rising, -1 falling)."""
    time, vdiff = checked(time, vdiff)
    band = number(band, "band")
    if band <= 0:
        raise MeasureError(f"band = {band} V is not positive")
    region = np.where(vdiff >= band, 1, np.where(vdiff <= -band, -1, 0))
    outside = np.flatnonzero(region)
    times, senses = [], []
    for before, after in zip(outside[:-1], outside[1:]):
        if region[after] == region[before]:
            continue
        t = crossings(time[before:after + 1], vdiff[before:after + 1], 0.0, 0, need=1)
        times.append(t[-1])
        senses.append(int(region[after]))
    return np.array(times), np.array(senses, dtype=int)


def strobe_edges(time, vdiff, vout, level, start, stop, band, max_delay, invert=False):
    """Return StrobeEdges for the input edges between start and stop (s) and the output's crossings of
    `level` (V) from start to the end of the wave."""
    time, vdiff, vout = checked(time, vdiff, vout)
    start, stop, level = number(start, "start"), number(stop, "stop"), number(level, "level")
    max_delay = number(max_delay, "max_delay")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s does not lie inside the wave "
                           f"({time[0]:.4g} to {time[-1]:.4g} s)")
    if max_delay <= 0:
        raise MeasureError(f"max_delay = {max_delay} s is not positive")
    t_in, s_in = input_edges(time, vdiff, band)
    keep = (t_in >= start) & (t_in <= stop)
    t_in, s_in = t_in[keep], s_in[keep]
    if t_in.size == 0:
        raise MeasureError("the strobe has no edge in the window")
    t_out = crossings(time, vout, level, 0, need=0)
    t_out = t_out[t_out >= start]
    s_out = np.where(np.interp(t_out + 1e-15, time, vout) > level, 1, -1)
    if invert:
        s_out = -s_out
    rise, fall, used = [], [], 0
    for t, sense in zip(t_in, s_in):
        k = max(used, int(np.searchsorted(t_out, t, side="right")))
        while k < t_out.size and t_out[k] - t <= max_delay and s_out[k] != sense:
            k += 1
        if k < t_out.size and t_out[k] - t <= max_delay:
            (rise if sense > 0 else fall).append(t_out[k] - t)
            used = k + 1
    return StrobeEdges(int(t_in.size), int(t_out.size), len(rise) + len(fall), np.array(rise), np.array(fall))


def delay_and_dcd(edges, skip=0):
    """Return (delay, dcd) in s: the mean of the mean rising and mean falling delay, and |mean falling -
    mean rising delay|, over the passed edges after the first `skip` of each sense. Every input edge
    must have been passed."""
    if edges.passed != edges.edges_in or edges.edges_out != edges.edges_in:
        raise MeasureError(f"{edges.passed} of {edges.edges_in} strobe edges passed and {edges.edges_out} "
                           "output edges: no delay of a receiver that loses or adds edges")
    rise, fall = edges.rise_delays[skip:], edges.fall_delays[skip:]
    if rise.size == 0 or fall.size == 0:
        raise MeasureError(f"no rising or no falling edge left after skipping {skip} of each")
    return float((rise.mean() + fall.mean()) / 2), float(abs(fall.mean() - rise.mean()))


def worst_dcd(edge_sets, skip=0):
    """Return the largest duty-cycle distortion (s) of several outputs' StrobeEdges."""
    if not edge_sets:
        raise MeasureError("no output to take the worst duty-cycle distortion of")
    return max(delay_and_dcd(edges, skip)[1] for edges in edge_sets)
