"""Set-up and hold of a signal against a train of sampling windows.

A window is the interval [open, close] during which a stage passes its input (mux4to1 passes q_i
while ck_i and ck_(i+3) are both high). A transition of the signal at time t is timed against the
last window that closed at or before t and the first window that opens after it:

    hold  = t - close   (how long the signal stayed after the window shut)
    setup = open - t    (how long it has settled before the next window opens)

A transition inside a window is a failure on both sides: its hold is t - close and its set-up
open - t of that same window, both negative. A transition before the first window has no hold,
one after the last window no set-up; margins() gives the least of each over all transitions.
"""

from typing import NamedTuple

import numpy as np

from lofzq.edges import MeasureError, checked, crossings, number


class Margins(NamedTuple):
    setup_s: float  # least set-up over the transitions that have a window after them (s)
    hold_s: float   # least hold over the transitions that have a window before them (s)


def windows(time, ck_open, ck_close, level):
    """Return (opens, closes) in s: each rising crossing of `ck_open` at `level` (V), and the first
    falling crossing of `ck_close` after it. An open with no close after it is dropped; no complete
    window raises MeasureError."""
    time, ck_open, ck_close = checked(time, ck_open, ck_close)
    opens = crossings(time, ck_open, level, +1)
    falls = crossings(time, ck_close, level, -1)
    index = np.searchsorted(falls, opens, side="right")
    keep = index < falls.size
    if not np.any(keep):
        raise MeasureError("no window closes after it opens")
    return opens[keep], falls[index[keep]]


def margins(transitions, opens, closes):
    """Return Margins(setup_s, hold_s): the least set-up and hold (s) of `transitions` (s) against
    the windows [opens[k], closes[k]]. Windows must be in order, each opening before it closes and
    none overlapping the next; a set-up or a hold with nothing to measure raises MeasureError."""
    t = np.atleast_1d(np.asarray(transitions, dtype=float))
    opens = np.atleast_1d(np.asarray(opens, dtype=float))
    closes = np.atleast_1d(np.asarray(closes, dtype=float))
    for name, array in (("transitions", t), ("opens", opens), ("closes", closes)):
        if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
            raise MeasureError(f"{name} must be a non-empty 1-D array of finite numbers")
    if opens.size != closes.size:
        raise MeasureError(f"{opens.size} opens and {closes.size} closes")
    if np.any(closes <= opens):
        raise MeasureError("a window closes before it opens")
    if np.any(opens[1:] < closes[:-1]):
        raise MeasureError("windows overlap or are out of order")
    setups, holds = [], []
    for when in t:
        k = np.searchsorted(opens, when, side="right") - 1  # last window opened at or before t
        if k >= 0 and when <= closes[k]:                    # inside window k: fails both ways
            setups.append(opens[k] - when)
            holds.append(when - closes[k])
            continue
        if k >= 0:
            holds.append(when - closes[k])
        if k + 1 < opens.size:
            setups.append(opens[k + 1] - when)
    if not setups or not holds:
        raise MeasureError(f"{len(setups)} set-up and {len(holds)} hold values: the transitions do "
                           f"not fall between windows")
    return Margins(number(min(setups), "setup"), number(min(holds), "hold"))


def output_delay(opens, edges):
    """Return the median delay (s) from the last window opening at or before each output edge to
    that edge: the delay of the stage that passes its inputs in those windows. Edges before the
    first opening are left out; none left, or a delay as long as the spacing of the openings,
    raises MeasureError."""
    opens = np.sort(np.atleast_1d(np.asarray(opens, dtype=float)))
    edges = np.atleast_1d(np.asarray(edges, dtype=float))
    if opens.size < 2 or edges.size == 0 or not (np.all(np.isfinite(opens)) and np.all(np.isfinite(edges))):
        raise MeasureError("output_delay needs two or more openings and one or more edges, all finite")
    edges = edges[edges >= opens[0]]
    if edges.size == 0:
        raise MeasureError("no output edge follows a window opening")
    delay = float(np.median(edges - opens[np.searchsorted(opens, edges, side="right") - 1]))
    if delay >= float(np.min(np.diff(opens))):
        raise MeasureError(f"output edges follow the openings by {delay:.3g} s, a whole window or more")
    return delay


def clock_to_q(clock_edges, changes, window):
    """Return the longest delay (s) from a clock edge to a change of q (times in s) that follows it
    within `window` s; changes with no edge that close before them are not timed. None timed
    raises MeasureError."""
    edges = np.sort(np.atleast_1d(np.asarray(clock_edges, dtype=float)))
    changes = np.atleast_1d(np.asarray(changes, dtype=float))
    window = number(window, "window")
    if edges.size == 0 or not (np.all(np.isfinite(edges)) and np.all(np.isfinite(changes))) or window <= 0:
        raise MeasureError("clock_to_q needs clock edges, finite times and a positive window")
    index = np.searchsorted(edges, changes, side="right") - 1
    timed = index >= 0
    delay = changes[timed] - edges[index[timed]]
    delay = delay[delay <= window]
    if delay.size == 0:
        raise MeasureError(f"no change of q within {window:.3g} s of a clock edge")
    return float(delay.max())
