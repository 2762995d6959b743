"""The codes of the ZQ loops step by step, read from the logic's outputs in a transient.

Each ZQ step begins on a rising edge of the comparator's clock (the step clock). The code that the
comparator judges in a step is the one on the replicas' code lines when that edge comes, so the
trace samples the six pull-down and six pull-up bits a little before each rising edge (they change
on CLK_CN, some 10 ns before it) and weighs them bit 0 first:

    code = sum_k  b_k 2^k,   b_k = 1 where the line is above vdd/2

A line between 20 % and 80 % of vdd at a sampling time is neither bit: that is an error, as is a
missing line or a trace without a step.
"""

import numpy as np

from lofzq.edges import MeasureError, checked, crossings, number


def code_at(time, bits, when, vdd):
    """The code (int) that the lines `bits` (bit 0 first, volts) hold at time `when` (s)."""
    vdd = number(vdd, "vdd")
    if vdd <= 0:
        raise MeasureError(f"code_at: vdd {vdd} V is not positive")
    if not bits:
        raise MeasureError("code_at: no bit lines")
    time, *bits = checked(time, *bits)
    when = number(when, "when")
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"code_at: {when:.4g} s lies outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    code = 0
    for weight, line in enumerate(bits):
        level = float(np.interp(when, time, line))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasureError(f"code_at: bit {weight} is at {level:.3f} V at {when:.4g} s, neither 0 nor 1")
        code += (level > vdd / 2) << weight
    return code


def step_trace(time, clock, pd_bits, pu_bits, vdd, before=1e-9):
    """[(step, pd, pu), ...]: the codes judged in each step, step 1 on the first rising clock edge.

    clock: the step clock (V); pd_bits, pu_bits: six lines each, bit 0 first; the codes are read
    `before` seconds ahead of each rising edge (at the first sample when an edge comes sooner).
    """
    if len(pd_bits) != 6 or len(pu_bits) != 6:
        raise MeasureError(f"step_trace: needs six bit lines a side, got {len(pd_bits)} and {len(pu_bits)}")
    time, clock = checked(time, clock)
    before = number(before, "before")
    if before < 0:
        raise MeasureError("step_trace: 'before' is negative")
    edges = crossings(time, clock, number(vdd, "vdd") / 2, +1, need=1)
    trace = []
    for step, edge in enumerate(edges, start=1):
        when = max(time[0], edge - before)
        trace.append((step, code_at(time, pd_bits, when, vdd), code_at(time, pu_bits, when, vdd)))
    return trace

