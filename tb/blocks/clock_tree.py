"""Measure the clock_tree deck: the four phases at the victim clkbuf's outputs and rstb at its div2.

From 1 ns on (every phase has passed the tree), at VDD/2 (lofzq.clock_tree):
  clock_tree_duty_ck0_ps .. ck3   (mean high - mean low) / 2 of each phase at co0..co3, signed
  clock_tree_spacing_ps           the worst distance between adjacent phases' edges less 125 ps, signed
  clock_tree_insertion_ps         ck0 from the clock entry to co0, mean of rising and falling edges
rstb over the whole run:
  clock_tree_rstb_delay_ps        rstb from the clock entry to div2's pin, mean of its fall and its rise
  clock_tree_rstb_margin_ps       the least distance of rstb's two edges at div2 from a rising co0 edge
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from lofzq.clock_tree import duty_error, insertion, reset_margin, spacing_error  # noqa: E402
from lofzq.edges import MeasureError  # noqa: E402
from lofzq.waves import read_wrdata  # noqa: E402

WAVES = "clock_tree.txt"
SETTLED = 1e-9
SPACING = 125e-12    # 2 GHz, four phases
RSTB_EDGES = 2       # the deck's rstb falls once and rises once


def measure(values, folder):
    if "clock_tree_vdd_v" not in values:
        raise MeasureError("the deck printed no clock_tree_vdd_v")
    vh = values["clock_tree_vdd_v"] / 2
    phases = [f"v(co{k})" for k in range(4)]
    w = read_wrdata(Path(folder) / WAVES, ["v(e0)", "v(er)", "v(rstb)", *phases])
    t = w["time"]
    figures = {f"clock_tree_duty_ck{k}_ps": duty_error(t, w[name], vh, SETTLED) * 1e12
               for k, name in enumerate(phases)}
    figures["clock_tree_spacing_ps"] = spacing_error(t, [w[name] for name in phases], vh, SETTLED, SPACING) * 1e12
    figures["clock_tree_insertion_ps"] = insertion(t, w["v(e0)"], w["v(co0)"], vh, SETTLED) * 1e12
    figures["clock_tree_rstb_delay_ps"] = insertion(t, w["v(er)"], w["v(rstb)"], vh, 0.0, least=1) * 1e12
    figures["clock_tree_rstb_margin_ps"] = reset_margin(t, w["v(rstb)"], w["v(co0)"], vh, RSTB_EDGES).margin_s * 1e12
    return figures
