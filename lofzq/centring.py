"""Strobe centring: the delay code that puts a strobe mid-bit, and the path delays it is chosen from."""

from typing import NamedTuple

import numpy as np

from lofzq.delay import sorted_table
from lofzq.edges import MeasureError, checked, crossings, number


class Centre(NamedTuple):
    code: int        # the whole code chosen
    bits_late: int   # k: the strobe lands k bits after the one it is sent with
    delay_s: float   # the table's delay at that code (interpolated), s


def table(codes, delays_s):
    """Return (codes, delays) as float arrays sorted by code, checked: at least two codes, whole,
    none repeated, finite delays that rise with the code."""
    codes, delays_s = sorted_table(codes, delays_s)
    if np.any(codes != np.round(codes)) or np.any(np.diff(codes) <= 0):
        raise MeasureError(f"codes must be whole and not repeated: {codes}")
    if np.any(np.diff(delays_s) <= 0):
        raise MeasureError("the delay does not rise with the code: the table is not monotonic")
    return codes, delays_s


def choose_code(codes, delays_s, phase_s, period_s, max_late=4):
    """Return Centre(code, bits_late, delay_s) for a strobe to land `phase_s` into a bit of `period_s`.

    codes, delays_s: the measured table (s), taken as linear between measured codes, as a thermometer
    line is. The smallest k <= max_late with phase + k * period inside [d(lowest code), d(highest code)]
    is taken, the shortest path and so the least jitter; none raises MeasureError. The code where d meets
    that target is rounded to the nearest whole code.
    """
    codes, delays_s = table(codes, delays_s)
    phase, period = number(phase_s, "phase_s"), number(period_s, "period_s")
    if period <= 0 or not 0 <= phase < period:
        raise MeasureError(f"phase {phase} s must lie in [0, period) and period {period} s be positive")
    for k in range(int(max_late) + 1):
        target = phase + k * period
        if delays_s[0] <= target <= delays_s[-1]:
            exact = float(np.interp(target, delays_s, codes))
            code = int(np.floor(exact + 0.5))
            return Centre(code, k, float(np.interp(code, codes, delays_s)))
    raise MeasureError(f"no code gives {phase * 1e12:.1f} ps + k x {period * 1e12:.1f} ps (k <= {max_late}): "
                       f"the table runs {delays_s[0] * 1e12:.1f} to {delays_s[-1] * 1e12:.1f} ps")


def ordered_delays(time, vin, vout, level, invert=False):
    """Return the delays (s, numpy array) from the k-th crossing of vin at `level` (V) to the k-th
    crossing of vout, for a path that starts idle and passes every edge in order.

    invert: the path inverts (vout idles high where vin idles low). The output's first crossing must
    follow the input's first in the sense that the path gives it, and the counts must agree: a lost,
    an extra or a wrong-sense edge raises MeasureError.
    """
    time, vin, vout = checked(time, vin, vout)
    level = number(level, "level")
    t_in = crossings(time, vin, level, 0, need=1)
    t_out = crossings(time, vout, level, 0, need=1)
    if t_in.size != t_out.size:
        raise MeasureError(f"{t_in.size} input crossings but {t_out.size} output crossings: an edge was "
                           "lost or added on the way")
    rising_in = np.interp(t_in[0] + 1e-15, time, vin) > level
    rising_out = np.interp(t_out[0] + 1e-15, time, vout) > level
    if rising_in == rising_out and invert or rising_in != rising_out and not invert:
        raise MeasureError("the output's first edge is not in the sense the path gives it")
    d = t_out - t_in
    if np.any(d < 0):
        raise MeasureError("an output edge comes before its input edge")
    return d



class DataClock(NamedTuple):
    delays_s: np.ndarray   # each data crossing to the output crossing answering its strobe edge, s; NaN if unused
    lost: int              # preamble edges of the strobe that the path did not pass on


def data_to_clock_delays(time, vdata, data_level, vstrobe, vout, level, lead, invert=False, use=None):
    """Return DataClock(delays_s, lost): the delays (s) from each crossing of the data to the crossing
    of the strobe path's output that answers the strobe edge sent with it, and how many of the
    strobe's first edges the path swallowed.

    The sender launches a toggling strobe (vstrobe, crossing `level`) and a toggling data line (vdata,
    crossing `data_level`) edge-aligned: the strobe toggles `lead` times first (its preamble), then once
    with each data crossing. vout is the strobe path's output (crossing `level`; invert: it crosses in
    the sense opposite to the strobe's). Both input waves are taken where they arrive (the receivers'
    inputs), so the delay holds the path's own delay and the skew between the two lines. A receiver that
    wakes from a static preamble may swallow some of the preamble's edges but no later one: the output's
    crossings answer the strobe's last ones, each in its sense.

    use: the data crossings (0 = the first after the preamble) whose delays the caller takes, all of
    them if None. Each of these must lie within a quarter of the strobe's least edge spacing of the
    strobe crossing sent with it, or it cannot be paired with that crossing. The others are counted but
    not paired, and their delays are NaN, because a channel's first data edge out of idle can lie late
    by more than that while the delay is read from the edges after it.

    Raises MeasureError if the counts do not fit (strobe crossings = lead + data crossings; output
    crossings from data crossings to strobe crossings), if an output crossing is in the wrong sense or
    ahead of its strobe edge, if `use` names no crossing or one that does not exist, or if a used data
    crossing cannot be paired, naming the first such crossing, its time and the strobe crossing.
    """
    time, vdata, vstrobe, vout = checked(time, vdata, vstrobe, vout)
    lead, level = int(number(lead, "lead")), number(level, "level")
    data_level = number(data_level, "data_level")
    if lead < 0:
        raise MeasureError(f"lead = {lead} is negative")
    t_s = crossings(time, vstrobe, level, 0, need=1)
    t_o = crossings(time, vout, level, 0, need=1)
    t_d = crossings(time, vdata, data_level, 0, need=1)
    if t_d.size != t_s.size - lead:
        raise MeasureError(f"{t_d.size} data crossings against {t_s.size} strobe crossings with {lead} of "
                           "preamble: an edge was lost or added")
    if not t_d.size <= t_o.size <= t_s.size:
        raise MeasureError(f"{t_o.size} output crossings for {t_s.size} strobe crossings ({lead} of preamble): "
                           "the path lost a data edge or added one")
    used = used_edges(use, t_d.size)
    lost = t_s.size - t_o.size
    paired = t_s[lost:]
    up_in = np.interp(paired + 1e-15, time, vstrobe) > level
    up_out = np.interp(t_o + 1e-15, time, vout) > level
    if np.any(up_in == up_out) if invert else np.any(up_in != up_out):
        raise MeasureError("an output crossing is not in the sense that the path gives its strobe edge")
    if np.any(t_o < paired):
        raise MeasureError("an output edge comes before its strobe edge")

    # pairing guard, used edges only
    guard = (np.min(np.diff(t_s)) if t_s.size > 1 else np.inf) / 4
    skew = t_d - t_s[lead:]
    far = [k for k in used if abs(skew[k]) > guard]
    if far:
        k = far[0]
        sense = "rising" if np.interp(t_d[k] + 1e-15, time, vdata) > data_level else "falling"
        more = f" ({len(far) - 1} more used edges as well)" if len(far) > 1 else ""
        side = "after" if skew[k] > 0 else "before"
        raise MeasureError(f"data edge {k} after the preamble ({sense}, at {t_d[k] * 1e9:.4f} ns) lies "
                           f"{abs(skew[k]) * 1e12:.1f} ps {side} strobe crossing {lead + k} (at "
                           f"{t_s[lead + k] * 1e9:.4f} ns), more than the {guard * 1e12:.2f} ps pairing guard "
                           f"(a quarter of the least strobe spacing): it cannot be paired with it{more}")

    delays = np.full(t_d.size, np.nan)
    delays[used] = t_o[t_o.size - t_d.size:][used] - t_d[used]
    return DataClock(delays, lost)


def used_edges(use, count):
    """Return the data crossings named by `use` (None: all `count`) as a sorted int array, checked."""
    if use is None:
        return np.arange(count)
    try:
        k = np.asarray(use, dtype=float).ravel()
    except (TypeError, ValueError):
        raise MeasureError(f"use = {use!r} is not a list of edge numbers") from None
    if k.size == 0:
        raise MeasureError("use names no data edge")
    if np.any(k != np.round(k)) or np.any(k < 0) or np.any(k >= count):
        raise MeasureError(f"use = {use!r} names an edge outside 0 .. {count - 1} (the run has {count} data edges)")
    k = np.sort(k.astype(int))
    if np.any(np.diff(k) == 0):
        raise MeasureError(f"use = {use!r} names an edge twice")
    return k
