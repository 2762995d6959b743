"""PRBS7 and the packing of bits into words.

PRBS7 is the maximal-length sequence of x^7 + x^6 + 1 (period 127: 64 ones, 63 zeros), made by
the Fibonacci LFSR: the register holds the last seven bits, bit 6 the oldest, and each new bit is

    b[n] = b[n-7] XOR b[n-6]

which is also the bit that is put out and shifted in. The state 0x7F means that the seven bits
before b[0] were all ones, so the sequence starts with its run of six zeros: 0000001000001...
"""

import numpy as np

from lofzq.edges import MeasureError, whole


def prbs7(n, state=0x7F):
    """Return n PRBS7 bits (numpy int array of 0/1) from the 7-bit register `state` (not zero)."""
    n, state = whole(n, "n", 1), whole(state, "state", 1)
    if state > 0x7F:
        raise MeasureError(f"prbs7: state {state:#x} is wider than 7 bits")
    bits = np.empty(n, dtype=int)
    for k in range(n):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[k] = new
    return bits


def pack(bits, width):
    """Return a list of `width`-bit ints: bits[0] is the LSB of the first word, bits[width] of the second.

    The number of bits must be a whole number of words; every bit must be 0 or 1.
    """
    bits, width = as_bits(bits), whole(width, "width", 1)
    if len(bits) % width:
        raise MeasureError(f"pack: {len(bits)} bits are not a whole number of {width}-bit words")
    return [sum(int(bit) << k for k, bit in enumerate(word)) for word in bits.reshape(-1, width)]


def unpack(words, width):
    """Return the bits (numpy int array of 0/1) of `width`-bit words, LSB of the first word first."""
    width, words = whole(width, "width", 1), list(words)
    if not words:
        raise MeasureError("unpack: no words")
    words = [whole(word, "word") for word in words]
    if max(words) >> width:
        raise MeasureError(f"unpack: {max(words)} does not fit in {width} bits")
    return np.array([(word >> k) & 1 for word in words for k in range(width)], dtype=int)


def as_bits(bits):
    """Return bits as a numpy int array, or raise MeasureError unless it is a non-empty 1-D array of 0/1."""
    try:
        bits = np.asarray(bits, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("bits are not an array of numbers") from None
    if bits.ndim != 1 or bits.size == 0:
        raise MeasureError("bits must be a non-empty 1-D array")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must each be 0 or 1")
    return bits.astype(int)
