"""Measure the dqs_rx deck's strobes (lofzq.strobe): edges passed, delay and duty-cycle distortion.

Figures, each from the pads' differential crossing to out or outb at VDD/2:
  dqs_rx_edges_in       the channel's strobe edges at the pads while the gate is open (28 sent)
  dqs_rx_edges_out      crossings of out from the gate's opening to the end of the run
  dqs_rx_edges_passed   strobe edges answered by out in their sense within one UI; _b by outb
  dqs_rx_first_delay_ps the channel strobe's first edge (out of the static preamble) to out
  dqs_rx_chan_delay_ps  the channel strobe's running delay (mean of rising and falling)
  dqs_rx_delay_150_ps   the ideal 150 mV strobe's running delay; dqs_rx_delay_300_ps the 300 mV one's
  dqs_rx_delay_change_ps  dqs_rx_delay_150_ps less dqs_rx_delay_300_ps
  dqs_rx_dcd_ps         |falling - rising delay|, the worst of out and outb over the three strobes
Running delays leave out the first two edges of each sense. The channel strobe's delays are printed, and
its DCD counted, only where out and outb passed every edge and added none.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from lofzq.edges import MeasureError  # noqa: E402
from lofzq.strobe import delay_and_dcd, strobe_edges, worst_dcd  # noqa: E402
from lofzq.waves import read_wrdata  # noqa: E402

WAVES = "dqs_rx.txt"
UI = 125e-12
BAND = 0.03                      # V, an input edge must cross from -30 mV to +30 mV or back
SKIP = 2                         # edges of each sense left out of a running delay
IDEAL = (0.5e-9, 6.5e-9, 32)     # window (s) and edges sent: gate open at 0.3 ns, first toggle at 0.6 ns
CHANNEL = (0.807e-9, 4.807e-9, 28)   # from the gate's opening to its closing, edges sent


def measure(values, folder):
    if "dqs_rx_vdd_v" not in values:
        raise MeasureError("the deck printed no dqs_rx_vdd_v")
    level = values["dqs_rx_vdd_v"] / 2
    w = read_wrdata(Path(folder) / WAVES, ["d150", "v(o150)", "v(ob150)", "d300", "v(o300)", "v(ob300)",
                                           "dch", "v(och)", "v(obch)"])
    t = w["time"]

    def edges(diff, out, window, invert=False):
        start, stop, sent = window
        got = strobe_edges(t, w[diff], w[out], level, start, stop, BAND, UI, invert=invert)
        if got.edges_in != sent:
            raise MeasureError(f"{diff}: {got.edges_in} strobe edges at the pads where {sent} were sent")
        return got

    chan, chan_b = edges("dch", "v(och)", CHANNEL), edges("dch", "v(obch)", CHANNEL, invert=True)
    ideal = {a: (edges(f"d{a}", f"v(o{a})", IDEAL), edges(f"d{a}", f"v(ob{a})", IDEAL, invert=True))
             for a in (150, 300)}
    figures = {"dqs_rx_edges_in": chan.edges_in, "dqs_rx_edges_out": chan.edges_out,
               "dqs_rx_edges_passed": chan.passed, "dqs_rx_edges_passed_b": chan_b.passed}
    every = [got for pair in ideal.values() for got in pair]
    if all(got.passed == got.edges_in == got.edges_out for got in (chan, chan_b)):
        figures["dqs_rx_first_delay_ps"] = float(chan.rise_delays[0]) * 1e12
        figures["dqs_rx_chan_delay_ps"] = delay_and_dcd(chan, SKIP)[0] * 1e12
        every += [chan, chan_b]
    for a, (out, _) in ideal.items():
        figures[f"dqs_rx_delay_{a}_ps"] = delay_and_dcd(out, SKIP)[0] * 1e12
    figures["dqs_rx_delay_change_ps"] = figures["dqs_rx_delay_150_ps"] - figures["dqs_rx_delay_300_ps"]
    figures["dqs_rx_dcd_ps"] = worst_dcd(every, SKIP) * 1e12
    return figures
