"""Measure the ser8to4 deck: DR-5 set-up and hold of q0..q3 against the mux4to1 windows, the bits
at the mux4to1 output against the PRBS7 that the deck sends, and div2's delay from ck0 to ck1g.

Window i is ck_i rising to ck_(i+3) falling at the mux4to1 pins (lofzq.windows). Each change of q_i
from 1 ns on (div2 has left reset; ck1g first rises at 1.1 ns) is timed against the window of lane i
that closed before it (hold) and the one that opens after it (set-up). The bits are read at the
centre of each window moved on by the mux's delay (the median from a window's opening to the output
edge after it), from the window that opens on the ck0 edge at which word 0 starts (1.6 ns at the
source, the deck's schedule) to the end of the run. ser_ck1g_delay_ps is the longest delay from a
rising ck0 to a rising ck1g after reset.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from lofzq.bits import compare, sample  # noqa: E402
from lofzq.edges import MeasureError, crossings  # noqa: E402
from lofzq.prbs import prbs7  # noqa: E402
from lofzq.waves import read_wrdata  # noqa: E402
from lofzq.windows import clock_to_q, margins, output_delay, windows  # noqa: E402

WAVES = "ser8to4.txt"
BITS, STATE = 24, 0x27     # the deck's words: 24 bits of PRBS7 from state 0x27, b0 on d0
FIRST_WINDOW = 1.6e-9      # the ck0 edge (at the source) at which word 0 starts at the mux
STEADY = 1.0e-9            # div2 has left reset: margins are timed from here on
UI = 125e-12


def measure(values, folder):
    if "ser_vdd_v" not in values:
        raise MeasureError("the deck printed no ser_vdd_v")
    vh = values["ser_vdd_v"] / 2
    names = [f"v(ck{k})" for k in range(4)] + [f"v(q{k})" for k in range(4)] + ["v(out)", "v(ck1g)"]
    w = read_wrdata(Path(folder) / WAVES, names)
    t = w["time"]
    if t[-1] < FIRST_WINDOW + BITS * UI:
        raise MeasureError(f"{WAVES} ends at {t[-1] * 1e9:.2f} ns, before the last bit")
    setup, hold, opens_all, closes_all = [], [], [], []
    for i in range(4):
        opens, closes = windows(t, w[f"v(ck{i})"], w[f"v(ck{(i + 3) % 4})"], vh)
        keep = opens > STEADY
        changes = crossings(t, w[f"v(q{i})"], vh)
        got = margins(changes[changes > STEADY], opens[keep], closes[keep])
        setup.append(got.setup_s)
        hold.append(got.hold_s)
        opens_all.append(opens[keep])
        closes_all.append(closes[keep])
    opens, closes = np.concatenate(opens_all), np.concatenate(closes_all)
    order = np.argsort(opens)
    opens, closes = opens[order], closes[order]
    mux_delay = output_delay(opens, crossings(t, w["v(out)"], vh))
    centres = (opens + closes) / 2 + mux_delay
    keep = (opens >= FIRST_WINDOW - UI / 2) & (centres < t[-1])
    result = compare(prbs7(BITS, STATE), sample(t, w["v(out)"], centres[keep], vh), max_shift=8)
    ck1g_up = crossings(t, w["v(ck1g)"], vh, +1)
    ck1g_delay = clock_to_q(crossings(t, w["v(ck0)"], vh, +1), ck1g_up[ck1g_up > STEADY], UI)
    return {
        "ser_setup_min_ps": min(setup) * 1e12,
        "ser_hold_min_ps": min(hold) * 1e12,
        "ser_bits": result.bits,
        "ser_bit_errors": result.errors,
        "ser_bit_shift": result.shift,
        "ser_mux_delay_ps": mux_delay * 1e12,
        "ser_ck1g_delay_ps": ck1g_delay * 1e12,
    }
