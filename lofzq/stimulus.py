"""Bench stimulus: piecewise-linear waveforms with real edges, written as files for XSPICE filesource.

A waveform is a list of steps: it sits at `start` and moves to levels[k] at times[k] by a linear
ramp centred on times[k]. A linear ramp whose 20-80% time is t2080 takes t2080 / 0.6 from 0 to 100%,
so the edge of every bench source is stated as the 20-80% time that the specification gives.

Files have one row per time point: the time (s) then one value per output, the format of ngspice's
filesource code model, which outputs zero past its last row: every file therefore runs to t_end.
A deck reads a file with the lines that filesource() returns, the outputs behind a stated source
resistance (100 ohm for the bench's clocks, data and controls).
"""

from pathlib import Path

import numpy as np

from lofzq.edges import MeasureError, number, whole
from lofzq.prbs import as_bits

FULL_PER_2080 = 1 / 0.6  # full 0-100% time of a linear ramp over its 20-80% time


def steps(times, levels, start, t2080, t_end):
    """Return (t, v): from `start`, to levels[k] at times[k] (s) by linear ramps of 20-80% time t2080.

    Ramps must not overlap, the first must begin at or after 0 and the last end before t_end.
    A level equal to the one before it makes no ramp.
    """
    times, levels = np.atleast_1d(np.asarray(times, dtype=float)), np.atleast_1d(np.asarray(levels, dtype=float))
    if times.ndim != 1 or times.shape != levels.shape:
        raise MeasureError(f"times and levels must be 1-D and of one length ({times.shape}, {levels.shape})")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(levels))):
        raise MeasureError("times and levels must be finite")
    start, t2080, t_end = number(start, "start"), number(t2080, "t2080"), number(t_end, "t_end")
    if t2080 <= 0:
        raise MeasureError(f"t2080 = {t2080} s is not positive")
    ramp = t2080 * FULL_PER_2080
    t, v, level, free_from = [0.0], [start], start, 0.0
    for tc, new in zip(times, levels):
        if new == level:
            continue
        if tc - ramp / 2 < free_from:
            raise MeasureError(f"the ramp at {tc:.4g} s begins before 0 or overlaps the one before it")
        t += [tc - ramp / 2, tc + ramp / 2]
        v += [level, new]
        level, free_from = new, tc + ramp / 2
    if t_end <= free_from:
        raise MeasureError(f"t_end = {t_end} s does not lie after the last ramp ({free_from} s)")
    t.append(t_end)
    v.append(level)
    t, v = np.array(t), np.array(v)
    keep = np.concatenate(([True], np.diff(t) > 0))  # a ramp that starts at 0 or where one ended
    return t[keep], v[keep]


def bits_wave(bits, ui, t0, low, high, t2080, t_end, start=None):
    """Return (t, v) carrying bits[k] in the unit interval [t0 + k ui, t0 + (k + 1) ui).

    The level before t0 is `start` (low if not given); the last bit is held to t_end.
    """
    bits = as_bits(bits)
    ui, t0 = number(ui, "ui"), number(t0, "t0")
    low, high = number(low, "low"), number(high, "high")
    if ui <= t2080 * FULL_PER_2080:
        raise MeasureError(f"ui = {ui} s is not longer than an edge ({t2080 * FULL_PER_2080} s)")
    levels = np.where(bits == 1, high, low)
    return steps(t0 + ui * np.arange(bits.size), levels, low if start is None else start, t2080, t_end)


def clock_wave(period, delay, low, high, t2080, t_end):
    """Return (t, v): a 50% clock of `period` (s) whose first rising edge is at `delay`, up to t_end."""
    period, delay = number(period, "period"), number(delay, "delay")
    if period <= 0:
        raise MeasureError(f"period = {period} s is not positive")
    n = int(np.floor((number(t_end, "t_end") - delay - period) / (period / 2)))
    if n < 2:
        raise MeasureError("t_end leaves no whole clock period")
    edges = delay + period / 2 * np.arange(n)
    return steps(edges, np.where(np.arange(n) % 2 == 0, high, low), low, t2080, t_end)


def word_columns(bits, width=8):
    """Return an array (words, width): column i carries bits[w width + i] of word w (bit 0 first in time)."""
    bits, width = as_bits(bits), whole(width, "width", 1)
    if bits.size % width:
        raise MeasureError(f"{bits.size} bits are not a whole number of {width}-bit words")
    return bits.reshape(-1, width)


def merge(waves):
    """Return (t, [v...]): several (t, v) waveforms on the union of their time points (for one file)."""
    waves = list(waves)
    if not waves:
        raise MeasureError("no waveforms to merge")
    ends = {float(t[-1]) for t, _ in waves}
    if len(ends) != 1:
        raise MeasureError(f"waveforms end at different times {sorted(ends)}: give each the same t_end")
    grid = np.unique(np.concatenate([np.asarray(t, dtype=float) for t, _ in waves]))
    return grid, [np.interp(grid, t, v) for t, v in waves]


def write_pwl(path, t, columns):
    """Write a filesource file: one row per time of t, the time then each column's value there."""
    t = np.asarray(t, dtype=float)
    columns = [np.asarray(c, dtype=float) for c in columns]
    if t.ndim != 1 or t.size < 2 or not columns or any(c.shape != t.shape for c in columns):
        raise MeasureError("write_pwl needs a time vector of two or more points and columns of its length")
    if t[0] != 0 or np.any(np.diff(t) <= 0):
        raise MeasureError("the time of a PWL file must start at 0 and rise at every row")
    if not all(np.all(np.isfinite(c)) for c in columns):
        raise MeasureError("a PWL column holds NaN or infinite values")
    rows = np.column_stack([t, *columns])
    Path(path).write_text("".join(" ".join(f"{x:.9e}" for x in row) + "\n" for row in rows))
    return Path(path)


def filesource(name, nodes, path, scale=1.0, r_source=None, ref="0"):
    """Return the netlist lines that play the file `path` onto `nodes` (one per column after the time).

    scale: a number, or a deck expression such as '{vdd}', multiplying every column. r_source: the
    source resistance between each output and its node (ohm), or None for none.
    """
    nodes = list(nodes)
    if not nodes:
        raise MeasureError("filesource needs at least one node")
    inner = [f"{node}_src" if r_source else node for node in nodes]
    ports = " ".join(f"{node} {ref}" for node in inner)
    n = len(nodes)
    lines = [f"a_{name} %vd [{ports}] fs_{name}",
             f".model fs_{name} filesource (file=\"{Path(path).name}\" amploffset=[{' '.join(['0'] * n)}] "
             f"amplscale=[{' '.join([str(scale)] * n)}] timeoffset=0 timescale=1 timerelative=false amplstep=false)"]
    if r_source:
        lines += [f"R_{name}_{k} {src} {node} {r_source}" for k, (src, node) in enumerate(zip(inner, nodes))]
    return "\n".join(lines) + "\n"


def dram_read(reads, ui, t2080, t_end, pre_static=4, pre_toggle=4, post_toggle=8, post_static=4):
    """Return the bench DRAM's five read sources [dq1, dq2, dq3, dqs_t, dqs_c] as (t, v), v in units of VDDQ.

    reads: list of (t_d0, rows): t_d0 (s) the start of bit 0 at the DRAM's pads, rows three bit arrays
    of one length (dq1, dq2, dq3). For each read, in unit intervals: DQS_t low and DQS_c high for
    pre_static UI (the static preamble), pre_toggle UI of toggling (even, so that DQS_t rises at the
    start of bit 0), DQS toggling at the start of every bit (edge-aligned with DQ), post_toggle UI of
    toggling postamble, post_static UI static (DQS_t low), after which every source returns to 0 (the
    DRAM's ODT to VSSQ). Outside reads every source is 0.
    """
    pre_static, pre_toggle = whole(pre_static, "pre_static", 1), whole(pre_toggle, "pre_toggle")
    post_toggle, post_static = whole(post_toggle, "post_toggle"), whole(post_static, "post_static", 1)
    if pre_toggle % 2:
        raise MeasureError(f"pre_toggle = {pre_toggle} UI is odd: DQS_t would fall at the start of bit 0")
    ui = number(ui, "ui")
    times, levels = [[] for _ in range(5)], [[] for _ in range(5)]
    last_end = 0.0
    for t_d0, rows in sorted(reads, key=lambda read: read[0]):
        rows = [as_bits(row) for row in rows]
        if len(rows) != 3 or len({row.size for row in rows}) != 1:
            raise MeasureError("each read needs three bit rows (dq1, dq2, dq3) of one length")
        n = rows[0].size
        first = -(pre_static + pre_toggle)
        slots = np.arange(first, n + post_toggle + post_static)
        toggling = (slots >= -pre_toggle) & (slots < n + post_toggle)
        dqs_t = np.where(toggling, (slots + pre_toggle + 1) % 2, 0)
        start = number(t_d0, "t_d0") + first * ui
        if start - ui < last_end:
            raise MeasureError("reads overlap or begin before the DRAM has returned to its ODT")
        slot_t = t_d0 + slots * ui
        after = t_d0 + (slots[-1] + 1) * ui  # every source back to 0 (ODT)
        for k in range(3):
            data = np.zeros(slots.size)
            data[(slots >= 0) & (slots < n)] = rows[k]
            times[k] += [*slot_t, after]
            levels[k] += [*data, 0.0]
        times[3] += [*slot_t, after]
        levels[3] += [*dqs_t, 0.0]
        times[4] += [*slot_t, after]
        levels[4] += [*(1 - dqs_t), 0.0]
        last_end = after
    if not reads:
        raise MeasureError("no read to play")
    return [steps(t, v, 0.0, t2080, t_end) for t, v in zip(times, levels)]
