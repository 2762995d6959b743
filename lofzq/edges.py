"""Level crossings of a sampled waveform, and the error that every measurement raises.

A crossing of `level` lies between two samples on either side of it; its time is found by linear
interpolation between them. A sample exactly at the level counts as above it, so a wave that rises
onto the level and stays there crosses once, at that sample.
"""

import numpy as np


class MeasureError(ValueError):
    """A measurement's input is missing, garbled or lacks what the measurement needs."""


def checked(time, *waves):
    """Return time and waves as float arrays after checking them: 1-D, equal length, at least two
    samples, finite, and time never going backwards. Anything else raises MeasureError."""
    arrays = []
    for name, array in zip(("time", *(f"wave {k + 1}" for k in range(len(waves)))), (time, *waves)):
        try:
            array = np.asarray(array, dtype=float)
        except (TypeError, ValueError):
            raise MeasureError(f"{name} is not an array of numbers") from None
        if array.ndim != 1 or array.size < 2:
            raise MeasureError(f"{name} must be a 1-D array of at least two samples (has shape {array.shape})")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name} holds NaN or infinite values")
        arrays.append(array)
    if any(array.size != arrays[0].size for array in arrays):
        raise MeasureError(f"time and waves differ in length: {[array.size for array in arrays]}")
    if np.any(np.diff(arrays[0]) < 0):
        raise MeasureError("time goes backwards")
    if arrays[0][-1] <= arrays[0][0]:
        raise MeasureError("time spans nothing")
    return arrays if waves else arrays[0]


def number(value, name):
    """Return value as a finite float, or raise MeasureError naming it."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} = {value!r} is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


def whole(value, name, least=0):
    """Return value as an int, or raise MeasureError if it is not a whole number >= least."""
    try:
        ok = int(value) == value and value >= least
    except (TypeError, ValueError, OverflowError):
        ok = False
    if not ok:
        raise MeasureError(f"{name} = {value!r} is not a whole number >= {least}")
    return int(value)


def crossings(time, wave, level, direction=0, need=1):
    """Return the times (s, numpy array, in order) at which `wave` crosses `level` (V).

    direction: +1 rising only, -1 falling only, 0 both. Fewer than `need` crossings raises
    MeasureError (need=0 lets a count of none be an answer).
    """
    time, wave = checked(time, wave)
    level = number(level, "level")
    if direction not in (-1, 0, 1):
        raise MeasureError(f"direction {direction!r} is not +1, -1 or 0")
    above = wave >= level
    k = np.flatnonzero(above[1:] != above[:-1])
    if direction:
        k = k[above[k + 1] == (direction > 0)]
    t = time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])
    if t.size < need:
        sense = {1: "rising ", -1: "falling ", 0: ""}[direction]
        raise MeasureError(f"{t.size} {sense}crossings of {level} V where {need} are needed")
    return t
