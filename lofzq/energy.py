"""Energy drawn from supplies over a time window.

Each supply is (volts, current), current being ngspice's i(Vsource): the current into the source's
+ terminal, so a source that delivers power carries a negative current. The energy delivered is

    E = sum over supplies of  integral from t0 to t1 of  -volts(t) * current(t) dt

by the trapezoid rule on the waveform's own time points, with the power at t0 and t1 interpolated.
"""

import numpy as np

from lofzq.edges import MeasureError, checked, number


def energy(time, supplies, t0, t1):
    """Return the energy (J) that `supplies` deliver from t0 to t1 (s).

    volts is a number or a waveform on `time`. A total that is not positive raises MeasureError:
    supplies feeding a circuit deliver energy, so it means a current of the wrong sign.
    """
    t0, t1 = number(t0, "t0"), number(t1, "t1")
    supplies = list(supplies)
    if not supplies:
        raise MeasureError("no supplies given")
    power = 0.0
    for supply in supplies:
        try:
            volts, current = supply
        except (TypeError, ValueError):
            raise MeasureError(f"a supply is not a pair (volts, current): {supply!r}") from None
        if np.ndim(volts) == 0:
            volts = np.full(np.shape(current), number(volts, "supply volts"))
        time, volts, current = checked(time, volts, current)
        power = power - volts * current
    if not time[0] <= t0 < t1 <= time[-1]:
        raise MeasureError(f"window {t0}..{t1} s is empty or outside the waveform's {time[0]}..{time[-1]} s")
    inside = (time > t0) & (time < t1)
    t = np.concatenate(([t0], time[inside], [t1]))
    p = np.concatenate(([np.interp(t0, time, power)], power[inside], [np.interp(t1, time, power)]))
    joules = float(np.sum((p[1:] + p[:-1]) * np.diff(t)) / 2)
    if not joules > 0:
        raise MeasureError(f"the supplies deliver {joules} J: check the sign of the currents (i(V) is into +)")
    return joules


def per_bit(joules, bits):
    """Return the energy per bit (J/bit) of `joules` (J, positive) spent on `bits` bits."""
    joules, bits = number(joules, "joules"), number(bits, "bits")
    if not bits > 0:
        raise MeasureError(f"bits = {bits}: need at least one bit")
    if not joules > 0:
        raise MeasureError(f"joules = {joules}: a write path spends energy")
    return joules / bits
