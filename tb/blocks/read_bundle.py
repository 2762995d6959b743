"""Measure the read_bundle deck: flights of the nine nets, and setup and hold at deser's write edge.

At VDD/2 (lofzq.bundle), near end = the demux outputs, far end = 400 um on:
  read_bundle_flight_ps          b_ckd's flight, mean of its rising and falling edges
  read_bundle_skew_a0_ps .. b3   each bit's flight less b_ckd's (positive: the bit arrives later)
  read_bundle_skew_ps            the largest of those in size, signed
  read_bundle_setup_ps           the least time from a bit's last change to b_ckd's fall at the far end
  read_bundle_hold_ps            the least time from that fall to a bit's next change
deser writes on wclk's rise, wclk being b_ckd inverted, so the capturing edge is b_ckd's fall; the
first and the last fall in the run only bound the windows of the others.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from lofzq.bundle import flight, window  # noqa: E402
from lofzq.edges import MeasureError  # noqa: E402
from lofzq.waves import read_wrdata  # noqa: E402

WAVES = "read_bundle.txt"
BITS = ("a0", "a1", "a2", "a3", "b0", "b1", "b2", "b3")
CLOCK = ("b_ckd", "fck")   # near and far names of the forwarded clock
CAPTURE = -1               # b_ckd falling: wclk rising
LOADED = 1.2e-9            # the demuxes' first loads are at 1.3 ns (a) and 1.425 ns (b)


def measure(values, folder):
    if "read_bundle_vdd_v" not in values:
        raise MeasureError("the deck printed no read_bundle_vdd_v")
    vh = values["read_bundle_vdd_v"] / 2
    names = [f"v({bit})" for bit in BITS] + [f"v(f{bit})" for bit in BITS] + [f"v({name})" for name in CLOCK]
    w = read_wrdata(Path(folder) / WAVES, names)
    t = w["time"]
    clock = flight(t, w[f"v({CLOCK[0]})"], w[f"v({CLOCK[1]})"], vh, LOADED)
    figures = {"read_bundle_flight_ps": clock * 1e12}
    skews = {bit: flight(t, w[f"v({bit})"], w[f"v(f{bit})"], vh, LOADED) - clock for bit in BITS}
    figures |= {f"read_bundle_skew_{bit}_ps": skew * 1e12 for bit, skew in skews.items()}
    figures["read_bundle_skew_ps"] = max(skews.values(), key=abs) * 1e12
    capture = window(t, w[f"v({CLOCK[1]})"], [w[f"v(f{bit})"] for bit in BITS], vh, CAPTURE)
    figures["read_bundle_setup_ps"] = capture.setup_s * 1e12
    figures["read_bundle_hold_ps"] = capture.hold_s * 1e12
    return figures
