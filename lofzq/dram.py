"""The bench DRAM's capture of write data on its received DQS.

The DRAM samples DQ at each crossing of its received strobe DQS_t - DQS_c through zero and decides
the bit against its reference (VDDQ/4 for this low-swing, VSSQ-terminated interface):

    bit_k = 1 if dq(t_k) > vref else 0,   t_k the k-th crossing of dqs_t - dqs_c.

A crossing counts only where the difference swings from below -min_swing to above +min_swing (or
back): a strobe that idles with both lines at VSSQ sits at zero and strobes nothing, and a preamble
that moves from idle to a static level is no edge. The crossing time is the first zero crossing
after the difference leaves one band, found by linear interpolation; dq is interpolated there.
So the captured bits depend on where DQS lands in the DQ eye at the DRAM's pads.
"""

import numpy as np

from lofzq.edges import MeasureError, checked, number


def strobes(time, dqs_t, dqs_c, min_swing=0.05):
    """Return the times (s) at which dqs_t - dqs_c crosses zero between -min_swing and +min_swing (V)."""
    time, dqs_t, dqs_c = checked(time, dqs_t, dqs_c)
    min_swing = number(min_swing, "min_swing")
    if min_swing <= 0:
        raise MeasureError(f"min_swing = {min_swing} V is not positive")
    diff = dqs_t - dqs_c
    side = np.where(diff > min_swing, 1, np.where(diff < -min_swing, -1, 0))
    marked = np.flatnonzero(side)
    if marked.size < 2:
        raise MeasureError("the strobe never swings beyond the band: no DQS edge at the DRAM")
    turns = np.flatnonzero(side[marked[1:]] != side[marked[:-1]])
    times = []
    for j in turns:
        a, b = marked[j], marked[j + 1]  # the last sample on one side, the first on the other
        seg = diff[a:b + 1]
        k = np.flatnonzero(np.sign(seg[1:]) != np.sign(seg[:-1]))
        k = a + k[0]  # the first zero crossing in between
        times.append(time[k] + (0 - diff[k]) * (time[k + 1] - time[k]) / (diff[k + 1] - diff[k]))
    return np.array(times)


def capture(time, dq, dqs_t, dqs_c, vref, min_swing=0.05):
    """Return the bits (numpy int array of 0/1) captured from dq (V) at each DQS crossing, against vref (V).

    All waveforms are on `time` (s); no DQS edge at all raises MeasureError.
    """
    time, dq, dqs_t, dqs_c = checked(time, dq, dqs_t, dqs_c)
    vref = number(vref, "vref")
    t = strobes(time, dqs_t, dqs_c, min_swing)
    if t.size == 0:
        raise MeasureError("the strobe has no edge at the DRAM: nothing captured")
    return (np.interp(t, time, dq) > vref).astype(int)
