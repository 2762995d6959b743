"""The inner eye of a waveform carrying known bits.

The wave is folded on the UI grid that starts at t0, the start of bits[0] at the probe: at phase p
(0 <= p < 1, in UI) the bit k is read at t0 + (k + p) * ui. At each phase the inner height is

    h(p) = min(wave at the ones) - max(wave at the zeros)

over every UI whose read time lies on the waveform (the others are skipped). The eye's height is
the largest h(p), negative if the eye is shut; its width is the longest run of phases, wrapping
from the end of the UI to its start, at which every one reads above the threshold and every zero
below it, as a fraction of a UI.
"""

from typing import NamedTuple

import numpy as np

from lofzq.edges import MeasureError, checked, number, whole
from lofzq.prbs import as_bits

MIN_EACH = 16  # ones and zeros read at every phase: fewer make no eye


class Eye(NamedTuple):
    height_v: float       # largest inner height over the phases (V); negative if shut
    width_ui: float       # longest open run of phases (UI)
    best_phase_ui: float  # the phase of the largest height (UI from the start of a bit; the first if tied)


def eye(time, wave, ui, t0, bits, threshold, phases=100):
    """Return Eye(height_v, width_ui, best_phase_ui) of `wave` (V) carrying `bits` from t0 (s) at `ui` (s).

    Fewer than 16 ones or 16 zeros read at any phase raises MeasureError.
    """
    time, wave = checked(time, wave)
    ui, t0, threshold = number(ui, "ui"), number(t0, "t0"), number(threshold, "threshold")
    bits, phases = as_bits(bits), whole(phases, "phases", 2)
    if ui <= 0:
        raise MeasureError(f"ui = {ui} s is not positive")
    k = np.arange(len(bits))
    heights, open_ = np.empty(phases), np.empty(phases, dtype=bool)
    for j in range(phases):
        t = t0 + (k + j / phases) * ui
        on = (t >= time[0]) & (t <= time[-1])
        v = np.interp(t[on], time, wave)
        ones, zeros = v[bits[on] == 1], v[bits[on] == 0]
        if ones.size < MIN_EACH or zeros.size < MIN_EACH:
            raise MeasureError(f"at phase {j / phases:.2f} UI the waveform holds {ones.size} ones and "
                               f"{zeros.size} zeros; {MIN_EACH} of each are needed")
        heights[j] = ones.min() - zeros.max()
        open_[j] = ones.min() > threshold and zeros.max() < threshold
    best = int(np.argmax(heights))
    return Eye(float(heights[best]), longest_run(open_) / phases, best / phases)


def longest_run(flags):
    """Return the length of the longest run of True in `flags`, read as a ring."""
    flags = np.asarray(flags, dtype=bool)
    if flags.all():
        return flags.size
    start = int(np.argmin(flags))  # a False: unroll the ring from there, so no run is cut
    longest = run = 0
    for flag in np.roll(flags, -start):
        run = run + 1 if flag else 0
        longest = max(longest, run)
    return longest
