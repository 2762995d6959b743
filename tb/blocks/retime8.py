"""Measure the retime8 deck: clock to q, and the words that retime8 holds.

From the second rising edge of ck at the retime8 pin on (1.1 ns at the source): retime8_tcq_ps is
the longest delay from an edge to a change of any q_j within 100 ps after it (lofzq.windows); the
bits are read 200 ps before each next edge and compared with the deck's words, word n being held
after the edge n (0.1 ns + n ns at the source): retime8_bits and retime8_bit_errors.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from lofzq.bits import sample  # noqa: E402
from lofzq.edges import MeasureError, crossings  # noqa: E402
from lofzq.prbs import prbs7  # noqa: E402
from lofzq.waves import read_wrdata  # noqa: E402
from lofzq.windows import clock_to_q  # noqa: E402

WAVES = "retime8.txt"
WORDS, STATE = 3, 0x27   # the deck's words: PRBS7 from 0x27, 8 bits a word, first bit on d0
FIRST = 0.1e-9           # the source edge that takes word 0
PERIOD = 1e-9
WINDOW = 100e-12         # a change of q this soon after an edge belongs to it


def measure(values, folder):
    if "retime8_vdd_v" not in values:
        raise MeasureError("the deck printed no retime8_vdd_v")
    vh = values["retime8_vdd_v"] / 2
    w = read_wrdata(Path(folder) / WAVES, ["v(ck1g)"] + [f"v(r{j})" for j in range(8)])
    t = w["time"]
    edges = crossings(t, w["v(ck1g)"], vh, +1, need=WORDS)
    changes = np.concatenate([crossings(t, w[f"v(r{j})"], vh, need=0) for j in range(8)])
    sent = prbs7(8 * WORDS, STATE).reshape(WORDS, 8)
    reads = FIRST + PERIOD * np.arange(WORDS) + PERIOD - 200e-12
    got = np.array([sample(t, w[f"v(r{j})"], reads, vh) for j in range(8)]).T
    return {
        "retime8_tcq_ps": clock_to_q(edges[1:], changes, WINDOW) * 1e12,
        "retime8_bits": int(sent.size),
        "retime8_bit_errors": int(np.count_nonzero(got != sent)),
    }
