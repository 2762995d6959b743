"""Measure the mux4to1 deck: duty-cycle distortion of its 1010 output and its delay from ck0.

The deck holds d0..d3 at 1, 0, 1, 0, so out is a 4 GHz clock. From 0.5 ns on (the clocks and the
pre-driver settled): mux_dcd_ps = |mean high time - mean low time| / 2 at VDD/2 over whole periods
(lofzq.delay.dcd); mux_delay_ps = the mean delay from each rising ck0 at the mux pin to the next
rising out (window 0 carries a one).
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from lofzq.delay import dcd, delays  # noqa: E402
from lofzq.edges import MeasureError  # noqa: E402
from lofzq.waves import read_wrdata  # noqa: E402

WAVES = "mux4to1.txt"
SETTLED = 0.5e-9


def measure(values, folder):
    if "mux_vdd_v" not in values:
        raise MeasureError("the deck printed no mux_vdd_v")
    vh = values["mux_vdd_v"] / 2
    w = read_wrdata(Path(folder) / WAVES, ["v(ck0)", "v(out)"])
    keep = w["time"] >= SETTLED
    t, ck0, out = w["time"][keep], w["v(ck0)"][keep], w["v(out)"][keep]
    return {
        "mux_dcd_ps": dcd(t, out, vh) * 1e12,
        "mux_delay_ps": float(np.mean(delays(t, ck0, out, vh, +1))) * 1e12,
    }
