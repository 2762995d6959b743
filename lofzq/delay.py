"""Delays between edges, a delay line's step and range, and duty-cycle distortion.

A delay runs from a crossing of the input to the next crossing of the output in the same sense
(the opposite sense for an inverting path), both at `level`; an output crossing at the same instant
counts, as a delay of zero. Each input edge must find its output edge before the waveform ends: a
missing one raises, so no answer is built from part of the edges.
"""

import numpy as np

from lofzq.edges import MeasureError, checked, crossings, number


def delays(time, vin, vout, level, edge=+1, invert=False):
    """Return the delay (s, numpy array) from each crossing of vin at `level` (V) to the next crossing
    of vout in the same sense (opposite if invert).

    edge: +1 rising input edges, -1 falling, 0 both.
    """
    time, vin, vout = checked(time, vin, vout)
    level = number(level, "level")
    if edge not in (-1, 0, 1):
        raise MeasureError(f"edge {edge!r} is not +1, -1 or 0")
    result = []
    for sense in ((+1, -1) if edge == 0 else (edge,)):
        t_in = crossings(time, vin, level, sense, need=0)
        t_out = crossings(time, vout, level, -sense if invert else sense, need=0)
        k = np.searchsorted(t_out, t_in, side="left")  # the first output crossing at or after each input one
        if np.any(k >= t_out.size):
            raise MeasureError(f"{np.count_nonzero(k >= t_out.size)} of {t_in.size} input edges have no "
                               "output edge after them")
        result.append(np.column_stack((t_in, t_out[k] - t_in)))
    result = np.concatenate(result)
    if result.size == 0:
        raise MeasureError(f"the input does not cross {level} V in the sense asked")
    return result[np.argsort(result[:, 0], kind="stable"), 1]


def sorted_table(codes, delays_s):
    """Return (codes, delays) of a delay line's table as float arrays sorted by code, checked: 1-D, of
    one length, at least two rows, all finite."""
    codes, delays_s = np.asarray(codes, dtype=float), np.asarray(delays_s, dtype=float)
    if codes.ndim != 1 or codes.shape != delays_s.shape or codes.size < 2:
        raise MeasureError(f"need at least two codes with one delay each "
                           f"(codes {codes.shape}, delays {delays_s.shape})")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(delays_s))):
        raise MeasureError("codes or delays hold NaN or infinite values")
    order = np.argsort(codes)
    return codes[order], delays_s[order]


def step_and_range(codes, delays_s):
    """Return (max_step_s, range_s) of a delay line: with the delays sorted by code,
    max |d(k+1) - d(k)| over the codes and d(highest code) - d(lowest code), both in seconds.

    The codes must be whole and run without a gap or a repeat; at least two.
    """
    codes, delays_s = sorted_table(codes, delays_s)
    if np.any(codes != np.round(codes)) or np.any(np.diff(codes) != 1):
        raise MeasureError(f"the codes are not a run of whole numbers without gaps or repeats: {codes}")
    return float(np.max(np.abs(np.diff(delays_s)))), float(delays_s[-1] - delays_s[0])


def dcd(time, wave, level):
    """Return the duty-cycle distortion (s): |mean high time - mean low time| / 2 at `level` (V),
    over the whole periods from the first rising crossing to the last one (at least two)."""
    t = crossings(time, wave, level, 0, need=0)
    rising = crossings(time, wave, level, +1, need=0)
    if rising.size < 3:
        raise MeasureError(f"{max(rising.size - 1, 0)} whole periods at {level} V; two are needed")
    t = t[(t >= rising[0]) & (t <= rising[-1])]  # rise, fall, rise, ..., rise: crossings alternate
    high, low = t[1::2] - t[0:-1:2], t[2::2] - t[1::2]
    return float(abs(high.mean() - low.mean()) / 2)
