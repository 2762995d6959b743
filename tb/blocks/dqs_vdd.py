"""Measure the dqs_vdd deck: the read-DQS path's delay against VDD (R3-5), codes 0 and 63.

For each of the deck's six copies (code 0 and 63, each at VDD - step, VDD, VDD + step): the delay from
the DQS pads' differential crossing (v(rt) - v(rc) = 0) to the crossing of a slicer clock at the copy's
own VDD/2, on the edges on which that slicer samples (lofzq.supply.sampling_delays): DQS rising to the
even clock (re) rising, DQS falling to the odd clock (rd, through the lane's inverter) rising; the first
rising and the first falling edge (out of the static preamble) left out, which leaves the deck's second
rising and second falling edge (the mean, were there more). Then,
per code and clock, the least-squares slope of that delay against VDD (lofzq.supply.slope). Figures:
  dqs_vdd_ps_per_mv              the largest magnitude of the four slopes (ps/mV)
  dqs_vdd_cC_even_ps_per_mv      each slope with its sign (negative: the path is faster at a higher VDD)
  dqs_vdd_cC_odd_ps_per_mv
  dqs_vdd_delay_cC_ps            the path's delay at VDD, mean of the even and odd clocks (ps)
  dqs_vdd_delay_cC_lo_ps, _hi_ps the same at VDD - step and VDD + step
  dqs_vdd_step_mv                the step
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from lofzq.edges import MeasureError  # noqa: E402
from lofzq.supply import sampling_delays, slope, worst  # noqa: E402
from lofzq.waves import read_wrdata  # noqa: E402

WAVES = "dqs_vdd.txt"
CODES = (0, 63)
SUPPLIES = (("lo", "m", -1), ("nom", "0", 0), ("hi", "p", +1))   # name, the copy's suffix, steps from VDD
EDGES = 2                  # the deck's rising (and falling) DQS edges; the first of each is left out
POWERED = 0.15e-9          # the run starts from a power-up (uic); the first DQS edge crosses at 0.25 ns


def measure(values, folder):
    for key in ("dqs_vdd_vdd_v", "dqs_vdd_step_v"):
        if key not in values:
            raise MeasureError(f"the deck printed no {key}")
    vdd, step = values["dqs_vdd_vdd_v"], values["dqs_vdd_step_v"]
    if not step > 0:
        raise MeasureError(f"dqs_vdd_step_v = {step}: the supplies do not differ")
    copies = [f"{code}{suffix}" for code in CODES for _, suffix, _ in SUPPLIES]
    w = read_wrdata(Path(folder) / WAVES, [f"v({node}{c})" for c in copies for node in ("rt", "rc", "re", "rd")])
    after = w["time"] > POWERED
    t = w["time"][after]
    figures, slopes = {}, {}
    for code in CODES:
        supplies, even, odd = [], [], []
        for name, suffix, steps in SUPPLIES:
            c = f"{code}{suffix}"
            supply = vdd + steps * step
            level = supply / 2
            vin = (w[f"v(rt{c})"] - w[f"v(rc{c})"])[after] + level
            d_even = sampling_delays(t, vin, w[f"v(re{c})"][after], level, +1)
            d_odd = sampling_delays(t, vin, w[f"v(rd{c})"][after], level, -1, invert=True)
            if d_even.size != EDGES - 1 or d_odd.size != EDGES - 1:
                raise MeasureError(f"copy {c}: {d_even.size} and {d_odd.size} sampling edges where the deck "
                                   f"sends {EDGES - 1} of each after the first")
            supplies.append(supply)
            even.append(float(np.mean(d_even)))
            odd.append(float(np.mean(d_odd)))
            key = f"dqs_vdd_delay_c{code}_ps" if name == "nom" else f"dqs_vdd_delay_c{code}_{name}_ps"
            figures[key] = (even[-1] + odd[-1]) / 2 * 1e12
        slopes[f"c{code}_even"] = slope(supplies, even) * 1e9     # s/V -> ps/mV
        slopes[f"c{code}_odd"] = slope(supplies, odd) * 1e9
    for name, value in slopes.items():
        figures[f"dqs_vdd_{name}_ps_per_mv"] = value
    figures["dqs_vdd_ps_per_mv"] = abs(worst(slopes)[1])
    figures["dqs_vdd_step_mv"] = step * 1e3
    return figures
