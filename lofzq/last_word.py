"""A read's last word at the demux pair: when it is loaded, when its data settle, and when wclk rises after it.

The pair's word is the even demux's four bits and the odd one's, loaded on each demux's ckd rising; deser
takes it on the next rise of wclk, the odd demux's ckd inverted, so on the fall of that ckd. Both demuxes
are held in reset while rst is high: a read lies between a fall of rst and its next rise, and rst's rise
takes ckd low, which raises wclk if the strobe has not. Levels are VDD/2 for the clocks and the reset. A
data output has settled once it stays out of the band from 10 % to 90 % of VDD; settled_s is the latest
such time among the word's outputs after their loads (a load that changes nothing settles at its load).
"""

from typing import NamedTuple

import numpy as np

from lofzq.edges import MeasureError, checked, crossings, number, whole
from lofzq.prbs import as_bits

BAND = (0.1, 0.9)   # of VDD: a data output inside it is still moving


class LastWord(NamedTuple):
    load_even_s: float    # the even demux's last ckd rise before rst rises
    load_odd_s: float     # the odd demux's
    settled_s: float      # the word's outputs settled after those loads
    wclk_s: float         # the odd ckd's first fall after its last load: wclk rises
    rst_s: float          # rst's rise that ends the read
    wclk_margin_s: float  # wclk_s - settled_s
    rst_margin_s: float   # rst_s - settled_s
    by_reset: int         # 1 if rst rose before that ckd fall (the reset made wclk rise), else 0


def reset_window(time, rst, vdd, after):
    """(fall, rise) of rst: its first fall after `after` (s) and the rise that follows it."""
    time, rst = checked(time, rst)
    half = number(vdd, "vdd") / 2
    falls = crossings(time, rst, half, -1, need=0)
    falls = falls[falls > number(after, "after")]
    if falls.size == 0:
        raise MeasureError(f"rst does not fall after {after:.4g} s: the demuxes never leave reset")
    rises = crossings(time, rst, half, +1, need=0)
    rises = rises[rises > falls[0]]
    if rises.size == 0:
        raise MeasureError(f"rst does not rise after its fall at {falls[0]:.4g} s: the gate never closes")
    return float(falls[0]), float(rises[0])


def loads(time, ckd, vdd, window):
    """The rises of ckd (s) inside the reset window (fall, rise]: the demux's loads in that read."""
    time, ckd = checked(time, ckd)
    rises = crossings(time, ckd, number(vdd, "vdd") / 2, +1, need=0)
    return rises[(rises > window[0]) & (rises <= window[1])]


def settled(time, wave, vdd, start, stop):
    """The last time in (start, stop) at which wave leaves the band (start if it never enters it). The wave
    must be outside the band at stop."""
    time, wave = checked(time, wave)
    vdd = number(vdd, "vdd")
    low, high = BAND[0] * vdd, BAND[1] * vdd
    level = float(np.interp(stop, time, wave))
    if low < level < high:
        raise MeasureError(f"a data output sits at {level:.3f} V at {stop:.4g} s: it never settles to a rail")
    on = (time >= start) & (time <= stop)
    if np.count_nonzero(on) < 2:
        raise MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    out = [crossings(time[on], wave[on], level, 0, need=0) for level in (low, high)]
    out = np.concatenate(out)
    return float(out.max()) if out.size else float(start)


def last_word(time, ckd_even, ckd_odd, rst, even, odd, vdd, after):
    """LastWord of the read that starts after `after` (s).

    even, odd: each demux's four data outputs (waves on `time`). The data are searched for settling from
    each demux's last load to the next fall of rst (the next read) or the end of the waves."""
    time, ckd_even, ckd_odd, rst = checked(time, ckd_even, ckd_odd, rst)
    if len(even) != 4 or len(odd) != 4:
        raise MeasureError(f"a demux has four data outputs: {len(even)} and {len(odd)} given")
    window = reset_window(time, rst, vdd, after)
    load_even, load_odd = loads(time, ckd_even, vdd, window), loads(time, ckd_odd, vdd, window)
    if load_even.size == 0 or load_odd.size == 0:
        raise MeasureError(f"the demuxes load {load_even.size} and {load_odd.size} words in the read")
    if not load_even[-1] < load_odd[-1]:
        raise MeasureError(f"the odd demux's last load ({load_odd[-1]:.4g} s) comes before the even one's "
                           f"({load_even[-1]:.4g} s): the word is cut")
    falls = crossings(time, ckd_odd, number(vdd, "vdd") / 2, -1, need=0)
    falls = falls[falls > load_odd[-1]]
    if falls.size == 0:
        raise MeasureError(f"the odd demux's ckd never falls after its last load at {load_odd[-1]:.4g} s")
    wclk = float(falls[0])
    later = crossings(time, rst, vdd / 2, -1, need=0)
    later = later[later > window[1]]
    stop = float(later[0]) if later.size else float(time[-1])
    done = max(settled(time, wave, vdd, float(start), stop)
               for waves, start in ((even, load_even[-1]), (odd, load_odd[-1])) for wave in waves)
    return LastWord(float(load_even[-1]), float(load_odd[-1]), done, wclk, window[1], wclk - done,
                    window[1] - done, int(window[1] < wclk))


def last_word_bits(sent, received, offset, word=8):
    """(bits, errors) of the received word that holds the last sent bit, sent[k] against received[k + offset]:
    bits counts the sent bits that fall in that word, and errors those received wrong or not received."""
    sent, received = as_bits(sent), as_bits(received)
    offset, word = whole(offset, "offset"), whole(word, "word", least=1)
    last = offset + sent.size - 1
    first = max(offset, last // word * word)
    want = sent[first - offset:]
    got = received[first:last + 1]
    errors = int(np.count_nonzero(want[:got.size] != got)) + want.size - got.size
    return int(want.size), errors
