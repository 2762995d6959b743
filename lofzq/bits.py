"""Bits from a waveform, and bits received against bits sent.

sample() reads the bits that a slicer at `threshold` would decide at given times: 1 where the wave,
linearly interpolated, is above the threshold, 0 where it is at or below it.

compare() aligns what was received with what was sent by a whole-bit shift s, comparing received[k]
with sent[k + s] for every k at which both exist, and counts the mismatches at the best shift.
compare_at() compares at one given offset, with no search: a read at its trained offset.
"""

from typing import NamedTuple

import numpy as np

from lofzq.edges import MeasureError, checked, number, whole
from lofzq.prbs import as_bits

MIN_OVERLAP = 8  # bits: fewer compared bits prove nothing about the alignment


def sample(time, wave, times, threshold):
    """Return the bits (numpy int array of 0/1) of `wave` at each of `times` (s) against `threshold` (V).

    A time outside the waveform raises MeasureError.
    """
    time, wave = checked(time, wave)
    threshold = number(threshold, "threshold")
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)):
        raise MeasureError("sample times must be a non-empty 1-D array of finite numbers")
    if times.min() < time[0] or times.max() > time[-1]:
        raise MeasureError(f"sample times {times.min():.4g}..{times.max():.4g} s fall outside the "
                           f"waveform's {time[0]:.4g}..{time[-1]:.4g} s")
    return (np.interp(times, time, wave) > threshold).astype(int)


class BitCompare(NamedTuple):
    bits: int    # bits compared at the chosen shift
    errors: int  # of those, the ones received wrong
    shift: int   # s: received[k] was compared with sent[k + s]


def compare(sent, received, max_shift=16):
    """Return BitCompare(bits, errors, shift) at the shift s in [-max_shift, max_shift] with the fewest
    errors between received[k] and sent[k + s] over every k at which both exist.

    Only shifts with at least 8 overlapping bits take part; none raises MeasureError. Ties go to the
    smallest |s|, and between s and -s to the positive one (received later in the sent pattern).
    """
    sent, received, max_shift = as_bits(sent), as_bits(received), whole(max_shift, "max_shift")
    best = None
    for s in sorted(range(-max_shift, max_shift + 1), key=lambda s: (abs(s), -s)):
        first, last = max(0, -s), min(len(received), len(sent) - s)  # k in [first, last)
        if last - first < MIN_OVERLAP:
            continue
        errors = int(np.count_nonzero(received[first:last] != sent[first + s:last + s]))
        if best is None or errors < best.errors:
            best = BitCompare(last - first, errors, s)
    if best is None:
        raise MeasureError(f"fewer than {MIN_OVERLAP} bits overlap at every shift up to {max_shift} "
                           f"({len(sent)} sent, {len(received)} received)")
    return best


def compare_at(sent, received, offset):
    """Return BitCompare(bits, errors, shift=offset): sent[k] against received[k + offset] for every k of
    sent whose place lies inside received. bits counts those compared; a sent bit with no place in
    received is not compared (len(sent) - bits of them)."""
    sent, received = as_bits(sent), as_bits(received)
    try:
        ok = int(offset) == offset
    except (TypeError, ValueError, OverflowError):
        ok = False
    if not ok:
        raise MeasureError(f"offset = {offset!r} is not a whole number")
    offset = int(offset)
    first, last = max(0, -offset), min(len(sent), len(received) - offset)   # k in [first, last)
    if last <= first:
        return BitCompare(0, 0, offset)
    errors = int(np.count_nonzero(sent[first:last] != received[first + offset:last + offset]))
    return BitCompare(last - first, errors, offset)
