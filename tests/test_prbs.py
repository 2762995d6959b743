"""PRBS7 bits and word packing against answers worked out by hand."""

import numpy as np
import pytest

from lofzq.edges import MeasureError
from lofzq.prbs import pack, prbs7, unpack

# From b[n] = b[n-7] XOR b[n-6] with seven ones before b[0], worked by hand: the run of six zeros
# comes first, then 1, five zeros, 11, four zeros, 101, three zeros, 1111.
FIRST_28 = "0000001000001100001010001111"


def test_first_bits_from_all_ones():
    assert "".join(map(str, prbs7(28))) == FIRST_28


def test_recurrence_and_period():
    bits = prbs7(3 * 127)
    history = [1] * 7 + list(bits)
    assert all(history[n + 7] == history[n] ^ history[n + 1] for n in range(len(bits)))
    assert np.array_equal(bits[127:254], bits[:127])
    assert bits[:127].sum() == 64
    windows = {tuple(np.roll(bits[:127], -k)[:7]) for k in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows  # every non-zero 7-bit state once


def test_state_is_the_last_seven_bits_oldest_in_bit_6():
    bits = prbs7(60)
    state = sum(int(bit) << (6 - k) for k, bit in enumerate(bits[5:12]))  # bits[5] oldest, bits[11] newest
    assert state == 0b0100000
    assert np.array_equal(prbs7(48, state), bits[12:])
    assert not np.array_equal(prbs7(48, 0b0000010), bits[12:])  # the same bits in the other order


@pytest.mark.parametrize("n, state", [
    (0, 0x7F), (-1, 0x7F), (2.5, 0x7F), (8, 0), (8, 0x80), (8, float("nan")), (8, None),
])
def test_prbs7_refuses(n, state):
    with pytest.raises(MeasureError):
        prbs7(n, state)


def test_pack_first_bit_is_lsb_of_first_word():
    assert pack([1, 1, 0, 1], 4) == [0b1011]
    assert pack([1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 0], 8) == [1, 2]
    assert pack([int(c) for c in FIRST_28[:16]], 8) == [0x40, 0x30]


def test_unpack_inverts_pack():
    assert list(unpack([0b1011], 4)) == [1, 1, 0, 1]
    assert list(unpack([1, 2], 8)) == [1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 0]
    bits = prbs7(16 * 127)
    assert np.array_equal(unpack(pack(bits, 16), 16), bits)


@pytest.mark.parametrize("bits, width", [
    ([1, 0, 1], 2),  # not a whole word
    ([0, 2], 2), ([0, float("nan")], 2), ([], 4), ([[0, 1]], 2), ([0, 1], 0), ([0, 1], 1.5),
])
def test_pack_refuses(bits, width):
    with pytest.raises(MeasureError):
        pack(bits, width)


@pytest.mark.parametrize("words, width", [([16], 4), ([-1], 4), ([], 4), ([1.5], 4), ([float("nan")], 4), ([1], 0)])
def test_unpack_refuses(words, width):
    with pytest.raises(MeasureError):
        unpack(words, width)
