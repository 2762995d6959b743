"""tb/lane.py's deck edits: sections kept or dropped, and ngspice's trtol set back in a run's .control."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import lane  # noqa: E402

DECK = "title\nR1 a 0 1\n.control\nrun\nwrdata x.txt v(a)\n.endc\n.end\n"


def test_xtrtol_goes_first_in_the_control_block():
    assert lane.set_xtrtol(DECK, 7) == DECK.replace(".control\n", ".control\nset xtrtol=7\n")
    assert lane.set_xtrtol(DECK, 3.5).count("set xtrtol=3.5\nrun\n") == 1


@pytest.mark.parametrize("text, value", [
    ("title\nR1 a 0 1\n.end\n", 7),                                      # no .control
    ("title\n.control\nset wr_vecnames\nrun\n.endc\n.end\n", 7),          # run not first
    (DECK, 0),
    (DECK, -7),
])
def test_xtrtol_refuses_what_it_cannot_place(text, value):
    with pytest.raises(lane.RunError):
        lane.set_xtrtol(text, value)


SECTIONED = "a\n@if write@\nw\n@endif@\n@if read@\nr\n@endif@\nb\n"


@pytest.mark.parametrize("keep, lines", [({"write"}, "a w b"), ({"read"}, "a r b"), ({"read", "write"}, "a w r b"),
                                         (set(), "a b")])
def test_sections_kept_and_dropped(keep, lines):
    assert lane.deck_sections(SECTIONED, keep, {"write", "read"}).split() == lines.split()


@pytest.mark.parametrize("text", ["@if other@\nx\n@endif@\n", "@if write@\n@if read@\nx\n@endif@\n@endif@\n"])
def test_unknown_or_nested_sections_fail(text):
    with pytest.raises(lane.RunError):
        lane.deck_sections(text, {"write"}, {"write", "read"})


def test_the_delays_template_splits_into_a_write_and_a_read_run():
    text = (ROOT / "tb" / "lane_delays.sp").read_text()
    write = lane.deck_sections(text, {"write"}, {"write", "read"})
    read = lane.deck_sections(text, {"read"}, {"write", "read"})
    assert "Vw sw 0" in write and "Vt st 0" not in write and ".ic " not in write and "rdiff" not in write
    assert "Vw sw 0" not in read and "Vt st 0" in read and ".ic " in read and "let rdiff" in read
    for deck in (write, read):
        assert "@if" not in deck and "@endif@" not in deck
        assert ".tran 0.5p @tstop@ 0 @tmax@ uic" in deck


def subckt(text, name):
    """The lines of subcircuit `name` in a deck, .subckt to .ends."""
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    end = next(k for k, line in enumerate(lines) if line == f".ends {name}")
    return lines[start:end + 1]


def test_the_delays_deck_reads_on_the_lanes_own_circuits():
    lane_deck = (ROOT / "tb" / "lane.sp").read_text()
    delays = lane.deck_sections((ROOT / "tb" / "lane_delays.sp").read_text(), {"read"}, {"write", "read"})
    assert subckt(delays, "lane_inv") == subckt(lane_deck, "lane_inv")
    for deck in (lane_deck, delays, (ROOT / "tb" / "lane_leaf.sp").read_text()):
        assert ".include tb/lane_nets.sp" in deck.splitlines()


def test_the_read_line_and_the_reset_copy_sit_at_the_far_end_of_equal_spines():
    read = lane.deck_sections((ROOT / "tb" / "lane.sp").read_text(), {"read"}, lane.SECTIONS)
    assert "Xsp rx_out rx_sp vdd_d vss_d lane_spine" in read and "Xdlr rx_sp " in read
    assert "Xspg gate gate_sp vdd_d vss_d lane_spine" in read and "Xdlg gate_sp " in read
    spine = "\n".join(subckt((ROOT / "tb" / "lane_nets.sp").read_text(), "lane_spine"))
    assert "Xsp a t1 t2 t3 y vdd vss dqs_spine" in spine
    halves = "\n".join(subckt((ROOT / "spice" / "dqs_spine.sp").read_text(), "dqs_spine"))
    assert halves.count("wire len=40 rum={m7_rum} cum={m7_cum} tracks=4") == 4 and halves.count("dqs_buf") == 2


def test_the_code_bus_runs_400_um_of_m5_in_four_repeated_segments():
    bus = "\n".join(subckt((ROOT / "tb" / "lane_nets.sp").read_text(), "lane_code_bus"))
    assert bus.count("wire len=100 rum={m5_rum} cum={m5_cum} tracks=1") == 4 and bus.count("lane_bus_rep") == 3
    codes = lane.deck_sections((ROOT / "tb" / "lane.sp").read_text(), {"codereg"}, lane.SECTIONS)
    assert sum(line.endswith("lane_code_bus") for line in codes.splitlines()) == 12


CODES = {"pu": 30, "pd": 28, "wdqs": 20, "rdqs": 10, "wdqs_late": 2, "wdqs_delay": 300e-12}


def test_a_word_reaches_the_launch_flops_half_a_frame_before_its_launching_edge(tmp_path):
    plan = lane.Plan(CODES, lane.RUNS["eye"])
    path, nodes = plan.write_files(tmp_path)["words"]
    assert nodes == [f"ws{i}" for i in range(8)]
    rows = np.loadtxt(path)
    first = plan.writes[0]
    launch = plan.frame(first["frame"] - 1)
    word = [int(b) for b in first["bits"][:8]]
    # a bit of the burst's first word ramps from 0 to 1 centred half a frame before the launch
    column = rows[:, 1 + word.index(1)]
    k = np.argmax(column > 0)
    assert column[k] == 1 and (rows[k - 1, 0] + rows[k, 0]) / 2 == pytest.approx(launch - lane.FRAME / 2, abs=1e-15)
    after = rows[np.searchsorted(rows[:, 0], launch)]
    assert [int(v) for v in after[1:]] == word


def test_a_serializer_run_cannot_capture_at_the_first_edge():
    with pytest.raises(lane.RunError):
        lane.Plan(CODES, {"sections": {"serializer"}, "writes": [(0, 2, "zq")], "reads": 0, "state": 0x11})
    assert lane.Plan(CODES, {"sections": {"serializer"}, "writes": [(1, 2, "zq")], "reads": 0, "state": 0x11})


def test_the_launch_flops_start_at_0_unless_a_twin():
    lines = lane.launch_reset("retime8").splitlines()
    assert len(lines) == 8 and lines[3] == ".ic v(xlr.xf3.s)={vdd} v(xlr.xf3.sb)=0 v(l3)=0"
    assert lane.launch_reset("retime8_twin") == ""


def test_the_word_bus_is_the_code_bus_behind_the_logic_cell():
    nets = (ROOT / "tb" / "lane_nets.sp").read_text()
    assert subckt(nets, "lane_word_bus")[1:3] == ["Xd a d vdd vss lane_word_drv", "Xb d y vdd vss lane_code_bus"]
    serializer = lane.deck_sections((ROOT / "tb" / "lane.sp").read_text(), {"serializer"}, lane.SECTIONS)
    for i in range(8):
        assert f"Xwb{i} l{i} w{i} vdd_wb vss_d lane_word_bus" in serializer
    assert "lane_word_bus" not in lane.deck_sections((ROOT / "tb" / "lane.sp").read_text(), {"read"}, lane.SECTIONS)


def instance(text, name):
    """The nodes and model of instance `name` in a deck."""
    return next(line.split()[1:] for line in text.splitlines() if line.split()[:1] == [name])


def test_the_read_receivers_sit_on_the_drivers_outputs_ahead_of_the_straps():
    text = (ROOT / "tb" / "lane.sp").read_text()
    read = lane.deck_sections(text, {"read"}, lane.SECTIONS)
    for strap, die, bump in (("Xsdr", "dq_drv", "dq_pad"), ("Xsdt", "dqst_drv", "dqst_pad"),
                             ("Xsdc", "dqsc_drv", "dqsc_pad")):
        assert instance(text, strap)[:2] == [die, bump] and instance(text, strap)[-1] == "pad_strap"
    assert instance(read, "Xrx")[:2] == ["dqst_drv", "dqsc_drv"]
    assert instance(read, "Xsla")[0] == instance(read, "Xslb")[0] == "dq_drv"

    names = {key: key for key in ("drv", "dqs_rx", "dly_line", "slicer", "demux")}
    group = lane.read_delays_group(names, {"pu": 30, "pd": 28})
    for strap, die, bump in (("Xst", "rtd", "rt"), ("Xsc", "rcd", "rc"), ("Xsq", "dqd", "dqp")):
        assert instance(group, strap) == [die, bump, "0", "pad_strap"]
    assert instance(group, "Xr")[:2] == ["rtd", "rcd"]
    assert instance(group, "Xse")[0] == instance(group, "Xso")[0] == "dqd"
    delays = lane.deck_sections((ROOT / "tb" / "lane_delays.sp").read_text(), {"read"}, {"write", "read"})
    assert "let rdiff = v(rtd) - v(rcd) + vdd_c/2" in delays
