"""A forwarded-clock bundle's flights, setup and hold on known answers; and the read_bundle bench's
companion on a wave file."""

import numpy as np
import pytest

from lofzq.bundle import flight, window
from lofzq.edges import MeasureError

from block_decks import companion, write_waves

PS = 1e-12
NS = 1e-9
TIME = np.arange(0, 5.3e-9, 1 * PS)


def wave(changes, start=0.0, edge=20 * PS):
    """A 0 to 1 V wave on TIME that toggles at each time in `changes`, with linear edges of `edge`."""
    points, levels, level = [0.0], [start], start
    for at in sorted(changes):
        points += [at - edge / 2, at + edge / 2]
        levels += [level, 1.0 - level]
        level = 1.0 - level
    return np.interp(TIME, points, levels)


def ckd(lag=0.0, high=250 * PS):
    """The odd demux's load clock: high for `high` from 1.425 ns + k ns, moved by lag."""
    rises = np.arange(1.425, 5.0, 1.0) * NS + lag
    return wave(np.sort(np.concatenate((rises, rises + high))))


def bit(first, lag=0.0):
    """A demux output that changes at every load, first at `first`, moved by lag."""
    return wave(np.arange(first, 5.0e-9, 1 * NS) + lag)


@pytest.mark.parametrize("rise, fall", [(100 * PS, 120 * PS), (120 * PS, 100 * PS)])
def test_flight_is_the_mean_of_the_rising_and_falling_delays(rise, fall):
    near = ckd()
    far = ckd(lag=rise, high=250 * PS + fall - rise)
    assert flight(TIME, near, far, 0.5, 1.2 * NS) == pytest.approx(110 * PS, abs=0.05 * PS)


def test_flight_without_edges_or_with_garbled_waves_fails():
    with pytest.raises(MeasureError):
        flight(TIME, ckd(), ckd(), 0.5, 5.2 * NS)
    with pytest.raises(MeasureError):
        flight(TIME, ckd(), np.full_like(TIME, np.nan), 0.5, 1.2 * NS)
    with pytest.raises(MeasureError):
        flight(TIME, ckd(), ckd()[:-1], 0.5, 1.2 * NS)


def test_window_at_the_falling_edges():
    # falls at 1.675 + k ns; a net changing at 1.44 + k ns: setup 235, hold 765; at 1.3 + k: 375, 625
    data = [bit(1.44 * NS), bit(1.3 * NS)]
    got = window(TIME, ckd(), data, 0.5, -1)
    assert got.setup_s == pytest.approx(235 * PS, abs=0.05 * PS)
    assert got.hold_s == pytest.approx(625 * PS, abs=0.05 * PS)
    assert (got.setup_net, got.hold_net, got.captures) == (0, 1, 2)
    swapped = window(TIME, ckd(), data[::-1], 0.5, -1)
    assert (swapped.setup_net, swapped.hold_net) == (1, 0)
    assert swapped.setup_s == got.setup_s and swapped.hold_s == got.hold_s


def test_window_at_the_rising_edges_differs():
    # rises at 1.425 + k ns: the net changing at 1.44 + k has 985 of setup and 15 of hold
    got = window(TIME, ckd(), [bit(1.44 * NS)], 0.5, +1)
    assert got.setup_s == pytest.approx(985 * PS, abs=0.05 * PS)
    assert got.hold_s == pytest.approx(15 * PS, abs=0.05 * PS)


def test_window_with_a_net_that_misses_a_load_or_too_few_edges_fails():
    missing = wave([1.44 * NS, 2.44 * NS, 4.44 * NS])
    with pytest.raises(MeasureError):
        window(TIME, ckd(), [bit(1.3 * NS), missing], 0.5, -1)
    with pytest.raises(MeasureError):
        window(TIME, wave([1.425 * NS, 1.675 * NS, 2.425 * NS, 2.675 * NS]), [bit(1.3 * NS)], 0.5, -1)
    with pytest.raises(MeasureError):
        window(TIME, ckd(), [], 0.5, -1)
    with pytest.raises(MeasureError):
        window(TIME, ckd(), [bit(1.3 * NS)], 0.5, 0)


BITS = ("a0", "a1", "a2", "a3", "b0", "b1", "b2", "b3")


def deck_waves(lates=(("b2", 30 * PS),), clock_flight=200 * PS):
    """Even bits change at 1.31 + k ns, odd ones at 1.44 + k ns; every flight 200 ps, plus `lates`."""
    lates = dict(lates)
    columns = {}
    for name in BITS:
        first = (1.31 if name[0] == "a" else 1.44) * NS
        columns[f"v({name})"] = bit(first)
        columns[f"v(f{name})"] = bit(first, 200 * PS + lates.get(name, 0.0))
    columns["v(b_ckd)"] = ckd()
    columns["v(fck)"] = ckd(clock_flight)
    return columns


def test_companion_on_known_waves(tmp_path):
    write_waves(tmp_path, "read_bundle", TIME, deck_waves())
    got = companion("read_bundle").measure({"read_bundle_vdd_v": 1.0}, tmp_path)
    assert got["read_bundle_flight_ps"] == pytest.approx(200, abs=0.05)
    assert got["read_bundle_skew_b2_ps"] == pytest.approx(30, abs=0.05)
    assert got["read_bundle_skew_a0_ps"] == pytest.approx(0, abs=0.05)
    assert got["read_bundle_skew_ps"] == pytest.approx(30, abs=0.05)
    # far falls at 1.875 + k ns; b2 changes at 1.67 + k: setup 205; a bits change at 1.51 + k: hold 635
    assert got["read_bundle_setup_ps"] == pytest.approx(205, abs=0.05)
    assert got["read_bundle_hold_ps"] == pytest.approx(635, abs=0.05)


@pytest.mark.parametrize("lates, worst", [((("b2", 30 * PS), ("a1", -40 * PS)), -40),
                                          ((("b2", 40 * PS), ("a1", -30 * PS)), 40)])
def test_companion_takes_the_largest_skew_in_either_sign(tmp_path, lates, worst):
    write_waves(tmp_path, "read_bundle", TIME, deck_waves(lates))
    got = companion("read_bundle").measure({"read_bundle_vdd_v": 1.0}, tmp_path)
    assert got["read_bundle_skew_ps"] == pytest.approx(worst, abs=0.05)


def test_companion_without_a_wave_or_its_vdd_fails(tmp_path):
    columns = deck_waves()
    del columns["v(fb3)"]
    write_waves(tmp_path, "read_bundle", TIME, columns)
    with pytest.raises(ValueError):
        companion("read_bundle").measure({"read_bundle_vdd_v": 1.0}, tmp_path)
    with pytest.raises(MeasureError):
        companion("read_bundle").measure({}, tmp_path)
