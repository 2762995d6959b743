"""Bench stimulus: ramps of a stated 20-80% time, bit and clock waveforms, words, files, DRAM reads."""

import numpy as np
import pytest

from lofzq import stimulus
from lofzq.dram import strobes
from lofzq.edges import MeasureError, crossings

PS, NS = 1e-12, 1e-9


def test_one_step_has_its_20_80_time_centred_on_its_time():
    t, v = stimulus.steps([1 * NS], [1.0], 0.0, 20 * PS, 2 * NS)
    assert crossings(t, v, 0.5, +1)[0] == pytest.approx(1 * NS)
    t20, t80 = crossings(t, v, 0.2, +1)[0], crossings(t, v, 0.8, +1)[0]
    assert t80 - t20 == pytest.approx(20 * PS)                 # not the 0-100% time (33.3 ps)
    assert t[0] == 0 and t[-1] == 2 * NS and v[-1] == 1.0
    # down again: a falling edge of the same time
    t, v = stimulus.steps([1 * NS, 1.5 * NS], [0.7, 0.1], 0.1, 20 * PS, 2 * NS)
    f20, f80 = crossings(t, v, 0.1 + 0.2 * 0.6, -1)[0], crossings(t, v, 0.1 + 0.8 * 0.6, -1)[0]
    assert f20 - f80 == pytest.approx(20 * PS)
    assert crossings(t, v, 0.4, -1)[0] == pytest.approx(1.5 * NS)


@pytest.mark.parametrize("times, levels, t2080, t_end", [
    ([1 * NS, 1.02 * NS], [1, 0], 20 * PS, 2 * NS),     # ramps overlap
    ([0.0], [1], 20 * PS, 2 * NS),                       # ramp begins before 0
    ([1 * NS], [1], 0.0, 2 * NS),                        # no edge time
    ([1 * NS], [1], 20 * PS, 1 * NS),                    # ends inside the ramp
    ([1 * NS], [np.nan], 20 * PS, 2 * NS),
    ([1 * NS, 2 * NS], [1], 20 * PS, 3 * NS),            # lengths differ
])
def test_steps_rejects_what_it_cannot_play(times, levels, t2080, t_end):
    with pytest.raises(MeasureError):
        stimulus.steps(times, levels, 0.0, t2080, t_end)


def test_bits_wave_carries_each_bit_in_its_unit_interval():
    bits = np.array([1, 0, 1, 1, 0, 0, 1])
    ui, t0 = 125 * PS, 1 * NS
    t, v = stimulus.bits_wave(bits, ui, t0, 0.1, 0.6, 20 * PS, 3 * NS)
    centres = t0 + (np.arange(bits.size) + 0.5) * ui
    assert np.allclose(np.interp(centres, t, v), np.where(bits == 1, 0.6, 0.1))
    assert np.interp(t0 - ui / 2, t, v) == pytest.approx(0.1)           # low before the first bit
    assert crossings(t, v, 0.35, +1)[0] == pytest.approx(t0)             # the first bit starts at t0
    with pytest.raises(MeasureError):
        stimulus.bits_wave(bits, 30 * PS, t0, 0, 1, 20 * PS, 3 * NS)     # a bit shorter than an edge


def test_clock_wave_period_phase_and_duty():
    t, v = stimulus.clock_wave(500 * PS, 125 * PS, 0, 0.7, 20 * PS, 5 * NS)
    up, down = crossings(t, v, 0.35, +1), crossings(t, v, 0.35, -1)
    assert up[0] == pytest.approx(125 * PS) and np.allclose(np.diff(up), 500 * PS)
    assert down[0] == pytest.approx(375 * PS)                            # high for half a period


def test_word_columns_put_bit_0_of_each_word_in_column_0():
    bits = np.array([1, 0, 0, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0, 0, 0, 0])
    cols = stimulus.word_columns(bits)
    assert cols.shape == (2, 8)
    assert list(cols[0]) == [1, 0, 0, 0, 0, 0, 0, 1] and list(cols[1]) == [0, 1, 0, 0, 0, 0, 0, 0]
    with pytest.raises(MeasureError):
        stimulus.word_columns(bits[:12])


def test_merge_and_file_round_trip(tmp_path):
    a = stimulus.steps([1 * NS], [1], 0, 20 * PS, 3 * NS)
    b = stimulus.steps([2 * NS], [1], 1, 20 * PS, 3 * NS)
    t, (va, vb) = stimulus.merge([a, b])
    assert np.allclose(np.interp(a[0], t, va), a[1]) and np.allclose(np.interp(b[0], t, vb), b[1])
    path = stimulus.write_pwl(tmp_path / "x.pwl", t, [va, vb])
    table = np.loadtxt(path)
    assert table.shape == (t.size, 3) and np.allclose(table[:, 0], t) and np.allclose(table[:, 2], vb)
    with pytest.raises(MeasureError):
        stimulus.merge([a, stimulus.steps([1 * NS], [1], 0, 20 * PS, 4 * NS)])   # different ends
    with pytest.raises(MeasureError):
        stimulus.write_pwl(tmp_path / "y.pwl", t + 1e-12, [va])                   # not from 0
    with pytest.raises(MeasureError):
        stimulus.write_pwl(tmp_path / "y.pwl", t, [va[:-1]])
    bad = va.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        stimulus.write_pwl(tmp_path / "y.pwl", t, [bad])


def test_filesource_lines_name_every_node_behind_its_resistor():
    text = stimulus.filesource("ctl", ["oe", "odt"], "run/ctl.pwl", "{vdd}", 100, "vss_d")
    assert "a_ctl %vd [oe_src vss_d odt_src vss_d] fs_ctl" in text
    assert 'file="ctl.pwl"' in text and "amplscale=[{vdd} {vdd}]" in text
    assert "R_ctl_0 oe_src oe 100" in text and "R_ctl_1 odt_src odt 100" in text
    with pytest.raises(MeasureError):
        stimulus.filesource("x", [], "x.pwl")


def test_dram_read_dqs_is_edge_aligned_with_its_preamble_and_postamble():
    ui, d0, n = 125 * PS, 3 * NS, 16
    rows = [np.zeros(n, int), np.tile([1, 0, 0, 1], 4), np.ones(n, int)]
    waves = stimulus.dram_read([(d0, rows)], ui, 25 * PS, 8 * NS, pre_static=4, pre_toggle=2, post_toggle=6,
                               post_static=3)
    (t1, v1), (t2, v2), (t3, v3), (tt, vt), (tc, vc) = waves
    t, (dq, dqs_t, dqs_c) = stimulus.merge([(t2, v2), (tt, vt), (tc, vc)])
    centres = d0 + (np.arange(n) + 0.5) * ui
    assert np.allclose(np.interp(centres, t, dq), rows[1])
    edges = strobes(t, dqs_t, dqs_c, 0.05)
    assert np.count_nonzero(edges < d0 - ui / 4) == 2                    # the toggling preamble
    assert np.count_nonzero(edges > d0 + n * ui - ui / 4) == 6           # the toggling postamble
    on = edges[(edges > d0 - ui / 4) & (edges < d0 + n * ui - ui / 4)]
    assert np.allclose(on, d0 + np.arange(n) * ui)                       # one edge at the start of each bit
    assert np.interp(d0 - 5 * ui, t, dqs_c) == pytest.approx(1)          # static preamble: DQS_c high
    assert np.interp(d0 - 5 * ui, t, dqs_t) == pytest.approx(0)
    assert np.interp(d0 - 7 * ui, t, dqs_c) == pytest.approx(0)          # before it: ODT, both at 0
    end = d0 + (n + 6) * ui                                              # static postamble: 3 UI, DQS_c high
    assert np.interp(end + 2.5 * ui, t, dqs_c) == pytest.approx(1)
    assert np.interp(end + 2.5 * ui, t, dqs_t) == pytest.approx(0)
    assert np.interp(end + 3.5 * ui, t, dqs_c) == pytest.approx(0)       # then released
    assert crossings(t, dqs_t, 0.5, +1)[1] == pytest.approx(d0)          # DQS_t rises at bit 0, one cycle in


def test_dram_read_defaults_are_the_lanes_pre_and_postamble():
    ui, d0, n = 125 * PS, 3 * NS, 8
    rows = [np.zeros(n, int), np.ones(n, int), np.zeros(n, int)]
    _, _, _, (tt, vt), (tc, vc) = stimulus.dram_read([(d0, rows)], ui, 25 * PS, 8 * NS)
    t, (dqs_t, dqs_c) = stimulus.merge([(tt, vt), (tc, vc)])
    edges = strobes(t, dqs_t, dqs_c, 0.05)
    assert np.count_nonzero(edges < d0 - ui / 4) == 4
    assert np.count_nonzero(edges > d0 + n * ui - ui / 4) == 8
    assert np.interp(d0 - 7.5 * ui, t, dqs_c) == pytest.approx(1)        # 4 UI static preamble
    assert np.interp(d0 - 8.5 * ui, t, dqs_c) == pytest.approx(0)
    assert np.interp(d0 + (n + 11.5) * ui, t, dqs_c) == pytest.approx(1) # 4 UI static postamble
    assert np.interp(d0 + (n + 12.5) * ui, t, dqs_c) == pytest.approx(0)


def test_dram_read_rejects_odd_preamble_and_overlap():
    rows = [np.zeros(8, int)] * 3
    with pytest.raises(MeasureError):
        stimulus.dram_read([(3 * NS, rows)], 125 * PS, 25 * PS, 8 * NS, pre_toggle=3)
    with pytest.raises(MeasureError):
        stimulus.dram_read([(3 * NS, rows), (4 * NS, rows)], 125 * PS, 25 * PS, 8 * NS)
    with pytest.raises(MeasureError):
        stimulus.dram_read([(3 * NS, rows[:2])], 125 * PS, 25 * PS, 8 * NS)
    with pytest.raises(MeasureError):
        stimulus.dram_read([(3 * NS, rows)], 125 * PS, 25 * PS, 8 * NS, post_static=0)
