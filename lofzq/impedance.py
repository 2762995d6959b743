"""A driver's large-signal impedance at one pad voltage, and pull-up to pull-down mismatch.

The caller gives the pad voltages v (V) of a sweep and the current i (A) flowing out of the driver
into the pad: positive where a pull-up sources current, negative where a pull-down sinks it. The
current at v_at is interpolated linearly in v, and

    pull-up:    r = (vddq - v_at) / i(v_at)       with i(v_at) > 0
    pull-down:  r = v_at / (-i(v_at))             with i(v_at) < 0

A current of the wrong sign, or a v_at outside the sweep, raises MeasureError.
"""

import numpy as np

from lofzq.edges import MeasureError, checked, number


def r_pull_up(v, i, vddq, v_at):
    """Return the pull-up's impedance (ohm) at pad voltage v_at (V) below the supply vddq (V)."""
    vddq, v_at = number(vddq, "vddq"), number(v_at, "v_at")
    if not v_at < vddq:
        raise MeasureError(f"v_at = {v_at} V is not below vddq = {vddq} V")
    current = _current_at(v, i, v_at)
    if not current > 0:
        raise MeasureError(f"the pull-up sources no current at {v_at} V (i = {current} A out of the driver)")
    return (vddq - v_at) / current


def r_pull_down(v, i, v_at):
    """Return the pull-down's impedance (ohm) at pad voltage v_at (V) above ground."""
    v_at = number(v_at, "v_at")
    if not v_at > 0:
        raise MeasureError(f"v_at = {v_at} V is not above ground")
    current = _current_at(v, i, v_at)
    if not current < 0:
        raise MeasureError(f"the pull-down sinks no current at {v_at} V (i = {current} A out of the driver)")
    return v_at / -current


def mismatch_pct(r_pu, r_pd):
    """Return the pull-up to pull-down mismatch (%): 100 * |r_pu - r_pd| / r_pd."""
    r_pu, r_pd = number(r_pu, "r_pu"), number(r_pd, "r_pd")
    if not (r_pu > 0 and r_pd > 0):
        raise MeasureError(f"impedances must be positive (r_pu = {r_pu}, r_pd = {r_pd} ohm)")
    return 100 * abs(r_pu - r_pd) / r_pd


def _current_at(v, i, v_at):
    """i interpolated at v_at on a sweep v that runs strictly one way (up or down)."""
    if np.ndim(v) == 1 and np.ndim(i) == 1 and len(v) > 1 and len(v) == len(i) and v[0] > v[-1]:
        v, i = v[::-1], i[::-1]  # a downward sweep, read upward
    v, i = checked(v, i)  # a sweep that changes direction raises here
    if np.any(np.diff(v) == 0):
        raise MeasureError("the pad voltage sweep repeats a voltage")
    if not v[0] <= v_at <= v[-1]:
        raise MeasureError(f"v_at = {v_at} V lies outside the sweep {v[0]}..{v[-1]} V")
    return float(np.interp(v_at, v, i))
