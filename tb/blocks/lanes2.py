"""Measure the lanes2 deck: two lanes woken in opposite divider states, after the reset, bit for bit.

Before it counts anything it checks the words: the 16-bit stream of words 0 and 1 (0xE8, 0x13, b0
first) must differ from itself moved by 1 to 8 UIs (lofzq.lanes.shift_distance), or a lane 4 UIs
(the divider's other state) or a word late could match; a stream that cannot show a shift fails.
The UIs: lane a's windows (ck_i rising to ck_(i+3) falling at its mux4to1 pins, lofzq.windows), moved
on by its mux's delay (the median from a window's opening to the output edge after it); the 16 from
the window that opens on the ck0 edge at which word 0 starts (2.1 ns at the source) are read on both
lanes' outputs at the same instants. Figures:
  lanes2_uis            UIs compared (16)
  lanes2_bits_same      of those, the UIs on which both lanes carry the same bit
  lanes2_bit_errors_a/b each lane's bits against the words sent, on the UIs the schedule gives them
  lanes2_shift_min_diff the fewest UIs at which the sent stream differs from itself moved 1 to 8 UIs
  lanes2_skew_ps        the worst distance between a crossing of one lane's output and the nearest
                        crossing of the other's in the same sense, from word 0's first window to the
                        centre of the last UI compared
  lanes2_mux_delay_ps   lane a's delay from a window's opening to its output edge
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from lofzq.bits import compare, sample  # noqa: E402
from lofzq.edges import MeasureError, crossings  # noqa: E402
from lofzq.lanes import edge_skew, same_bits, shift_distance  # noqa: E402
from lofzq.prbs import unpack  # noqa: E402
from lofzq.waves import read_wrdata  # noqa: E402
from lofzq.windows import output_delay, windows  # noqa: E402

WAVES = "lanes2.txt"
WORDS = (0xE8, 0x13)       # the deck's words 0 and 1, b0 on d0
FIRST_WINDOW = 2.1e-9      # the ck0 edge (at the source) at which word 0 starts at the mux
MAX_SHIFT = 8              # a whole word; the divider's other state is 4
UI = 125e-12


def measure(values, folder):
    if "lanes2_vdd_v" not in values:
        raise MeasureError("the deck printed no lanes2_vdd_v")
    vh = values["lanes2_vdd_v"] / 2
    sent = unpack(WORDS, 8)
    distance = shift_distance(sent, MAX_SHIFT)
    if distance.differ == 0:
        raise MeasureError(f"the words {[hex(w) for w in WORDS]} repeat at a shift of {distance.shift} UIs: "
                           "a lane that late would match")
    names = [f"v(cka{k})" for k in range(4)] + ["v(outa)", "v(outb)"]
    w = read_wrdata(Path(folder) / WAVES, names)
    t = w["time"]
    opens_all, closes_all = [], []
    for i in range(4):
        opens, closes = windows(t, w[f"v(cka{i})"], w[f"v(cka{(i + 3) % 4})"], vh)
        opens_all.append(opens)
        closes_all.append(closes)
    opens, closes = np.concatenate(opens_all), np.concatenate(closes_all)
    order = np.argsort(opens)
    opens, closes = opens[order], closes[order]
    mux_delay = output_delay(opens, crossings(t, w["v(outa)"], vh))
    centres = ((opens + closes) / 2 + mux_delay)[opens >= FIRST_WINDOW - UI / 2][:sent.size]
    if centres.size < sent.size or centres[-1] > t[-1]:
        raise MeasureError(f"{WAVES} ends at {t[-1] * 1e9:.3f} ns, before the centre of UI {sent.size}")
    bits_a = sample(t, w["v(outa)"], centres, vh)
    bits_b = sample(t, w["v(outb)"], centres, vh)
    same = same_bits(bits_a, bits_b)
    span = (t >= FIRST_WINDOW) & (t <= centres[-1])
    return {
        "lanes2_uis": same.compared,
        "lanes2_bits_same": same.same,
        "lanes2_bit_errors_a": compare(sent, bits_a, max_shift=0).errors,
        "lanes2_bit_errors_b": compare(sent, bits_b, max_shift=0).errors,
        "lanes2_shift_min_diff": distance.differ,
        "lanes2_skew_ps": edge_skew(t[span], w["v(outa)"][span], w["v(outb)"][span], vh) * 1e12,
        "lanes2_mux_delay_ps": mux_delay * 1e12,
    }
