"""Delays and swings of a pulse train through a path that holds several pulses at once.

When a line's delay is longer than the spacing of its pulses, the next output edge after an input
edge belongs to an earlier pulse, so edges are paired by count instead: the k-th input crossing in
one sense with the k-th output crossing in the same sense. That needs the path to lose and add no
edge: the counts must be equal and every output edge must come after its own input edge, or the
measurement raises.
"""

import numpy as np

from lofzq.delay import step_and_range
from lofzq.edges import MeasureError, checked, crossings, number


def paired_delays(time, vin, vout, level, sense):
    """Return the delay (s, numpy array) from the k-th crossing of vin at `level` (V) in `sense`
    (+1 rising, -1 falling) to the k-th crossing of vout in the same sense, for every k."""
    time, vin, vout = checked(time, vin, vout)
    if sense not in (-1, 1):
        raise MeasureError(f"sense {sense!r} is not +1 or -1")
    t_in = crossings(time, vin, level, sense, need=1)
    t_out = crossings(time, vout, level, sense, need=0)
    if t_out.size != t_in.size:
        raise MeasureError(f"{t_in.size} input edges but {t_out.size} output edges: an edge was lost or added")
    delay = t_out - t_in
    if np.any(delay <= 0):
        raise MeasureError(f"{np.count_nonzero(delay <= 0)} output edges come before their input edges")
    return delay


def pulse_swings(time, wave, level):
    """Return the swing (V, numpy array) of each high pulse of `wave`: its highest value between its
    rising and falling crossings of `level`, less the lowest value between the falling crossing
    before it (or the start) and its rising crossing. The wave must start and end low."""
    time, wave = checked(time, wave)
    level = number(level, "level")
    rise = crossings(time, wave, level, +1, need=1)
    fall = crossings(time, wave, level, -1, need=1)
    if fall.size != rise.size or np.any(fall <= rise) or np.any(rise[1:] <= fall[:-1]):
        raise MeasureError("the wave does not start and end low with rising and falling crossings in turn")
    low_from = np.concatenate(([time[0]], fall[:-1]))
    swings = []
    for start, up, down in zip(low_from, rise, fall):
        high = wave[(time >= up) & (time <= down)]
        low = wave[(time >= start) & (time <= up)]
        if high.size == 0 or low.size == 0:
            raise MeasureError(f"no sample inside the pulse at {up:.4g} s: the waveform is too coarse")
        swings.append(high.max() - low.min())
    return np.array(swings)


def delay_line(time, vin, vout, vdd, codes):
    """Figures of a delay line stepped through `codes`: one entry for each input pulse, in order,
    giving the code that the pulse measures, or -1 for a warm-up pulse (paired, not measured).

    Returns a dict: codes, rise_s and fall_s (delays at 50% of vdd, numpy arrays by measured pulse),
    step_s (the largest change between adjacent codes, either edge), range_s (highest code less
    lowest code, the smaller of the two edges), dcd_s (largest |fall - rise| delay at one code: the
    duty-cycle distortion that the line adds to a 50% clock), code0_s (mean of rise and fall at the
    lowest code) and min_swing (smallest output pulse swing, warm-up pulses too, as a fraction of vdd).
    """
    vdd = number(vdd, "vdd")
    if vdd <= 0:
        raise MeasureError(f"vdd = {vdd} is not positive")
    try:
        codes = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("codes are not numbers") from None
    if codes.ndim != 1 or not np.all(np.isfinite(codes)):
        raise MeasureError("codes must be a list of finite numbers")
    rise = paired_delays(time, vin, vout, vdd / 2, +1)
    fall = paired_delays(time, vin, vout, vdd / 2, -1)
    if rise.size != codes.size or fall.size != codes.size:
        raise MeasureError(f"{rise.size} rising and {fall.size} falling pulses for {codes.size} pulses listed")
    measured = codes != -1
    codes, rise, fall = codes[measured], rise[measured], fall[measured]
    step_r, range_r = step_and_range(codes, rise)
    step_f, range_f = step_and_range(codes, fall)
    low = int(np.argmin(codes))
    return {
        "codes": codes,
        "rise_s": rise,
        "fall_s": fall,
        "step_s": max(step_r, step_f),
        "range_s": min(range_r, range_f),
        "dcd_s": float(np.max(np.abs(fall - rise))),
        "code0_s": float((rise[low] + fall[low]) / 2),
        "min_swing": float(pulse_swings(time, vout, vdd / 2).min() / vdd),
    }
