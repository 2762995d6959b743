"""tb/lane_codes.py on worked answers: the read's time origin, the read model built from the lane's table, and
lane_train's output turned into the lane's settings."""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import lane_codes  # noqa: E402
from lofzq.edges import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "lane_codes"
PS = 1e-12
UI = 125 * PS


def table():
    return json.loads((CASES / "table_tt.json").read_text())


# ---- time origin ----

def test_arrival_worked_answer():
    # 1000 ps latency + 4 UI static preamble + 257 ps channel, less 4 UI to the gate's UI 0 and 40 ps of gate path
    assert lane_codes.arrival_ui(257 * PS, 40 * PS) == pytest.approx((1000 + 500 + 257 - 500 - 40) / 125)


def test_arrival_moves_with_each_delay_in_its_own_sense():
    base = lane_codes.arrival_ui(257 * PS, 40 * PS)
    assert lane_codes.arrival_ui(382 * PS, 40 * PS) == pytest.approx(base + 1)
    assert lane_codes.arrival_ui(257 * PS, 165 * PS) == pytest.approx(base - 1)


@pytest.mark.parametrize("channel, gate", [(-1 * PS, 40 * PS), (257 * PS, -1 * PS), (float("nan"), 40 * PS),
                                           ("x", 40 * PS), (0.0, 1e-9)])
def test_arrival_refuses_bad_delays(channel, gate):
    with pytest.raises(MeasureError):
        lane_codes.arrival_ui(channel, gate)


def test_time_origin_on_the_lane_timeline():
    t_cmd = 1125 * PS + 4 * 1e-9
    assert lane_codes.dram_start(t_cmd) == pytest.approx(t_cmd + 1e-9)
    assert lane_codes.first_bit(t_cmd) == pytest.approx(t_cmd + 1e-9 + 8 * UI)
    assert lane_codes.gate_slot(t_cmd, 8) == pytest.approx(t_cmd + 12 * UI)
    assert lane_codes.gate_slot(t_cmd, 9) - lane_codes.gate_slot(t_cmd, 8) == pytest.approx(UI)


# ---- the read model from the lane's table ----

def test_read_path_is_the_mean_of_both_clocks_between_the_codes():
    path = lane_codes.read_path_ps(table())
    assert path.size == 64
    assert path[0] == pytest.approx(176.115, abs=1e-3)
    assert path[63] == pytest.approx(402.781, abs=1e-3)
    assert path[21] == pytest.approx(249.434, abs=1e-3)
    assert path[10] == pytest.approx(176.115 + (249.434 - 176.115) * 10 / 21, abs=1e-3)


def test_read_path_same_with_even_and_odd_swapped():
    t = table()
    swapped = t | {"read_even": t["read_odd"], "read_odd": t["read_even"]}
    assert np.allclose(lane_codes.read_path_ps(swapped), lane_codes.read_path_ps(t))


@pytest.mark.parametrize("change", [
    {"codes": [1, 21, 42, 63]},
    {"codes": [0, 21, 42, 62]},
    {"codes": [0, 42, 21, 63]},
    {"read_even": [400e-12, 300e-12, 200e-12, 100e-12], "read_odd": [400e-12, 300e-12, 200e-12, 100e-12]},
    {"read_odd": [1e-10, 2e-10, 3e-10]},
    {"read_even": [float("nan"), 2e-10, 3e-10, 4e-10]},
], ids=["not from 0", "not to 63", "codes out of order", "falling delay", "short column", "not a number"])
def test_read_path_refuses_a_bad_table(change):
    with pytest.raises(MeasureError):
        lane_codes.read_path_ps(table() | change)


@pytest.mark.parametrize("key", ["codes", "read_even", "read_odd"])
def test_read_path_refuses_a_missing_column(key):
    t = table()
    del t[key]
    with pytest.raises(MeasureError):
        lane_codes.read_path_ps(t)


def test_sensitivity_between_the_codes_and_refused_without_it():
    sens = lane_codes.read_sensitivity(table())
    assert sens[0] == pytest.approx(-0.142809) and sens[63] == pytest.approx(-0.546672)
    assert sens[42] == pytest.approx(-0.408181)
    assert sens[10] == pytest.approx(-0.142809 + (-0.272267 + 0.142809) * 10 / 21)
    t = table()
    del t["read_vdd_ps_per_mv"]
    with pytest.raises(MeasureError):
        lane_codes.read_sensitivity(t)
    with pytest.raises(MeasureError):
        lane_codes.read_sensitivity(table() | {"read_vdd_ps_per_mv": [0.1, 0.2]})


def test_write_offset_is_the_line_at_code_0():
    assert lane_codes.write_offset_ui(table()) == pytest.approx(125.611 / 125)


def test_write_offset_refuses_read_steps_that_are_not_the_lines():
    t = table()
    t["read_odd"] = [t["read_odd"][0], t["read_odd"][1] + 10e-12, t["read_odd"][2], t["read_odd"][3]]
    with pytest.raises(MeasureError):
        lane_codes.write_offset_ui(t)


def test_rows_hold_every_code_and_refuse_a_missing_slicer_figure():
    path = lane_codes.read_path_ps(table())
    sens = lane_codes.read_sensitivity(table())
    slicer = {"slicer_offset_mv": 1.5, "slicer_hyst_mv": 2.0, "slicer_clk_q_ps": 28.0}
    rows = lane_codes.rd_rows(path, sens, slicer)
    assert sum(1 for name, _, _ in rows if name == "path_ps") == 64
    assert ("slicer_clk_q_ps", 0, 28.0) in rows
    with pytest.raises(MeasureError):
        lane_codes.rd_rows(path, sens, {k: v for k, v in slicer.items() if k != "slicer_hyst_mv"})
    with pytest.raises(MeasureError):
        lane_codes.rd_rows(path, sens, slicer | {"slicer_clk_q_ps": 0.0})


# ---- the training's output ----

def test_settings_from_a_passing_training():
    found = lane_codes.parse_train((CASES / "train_pass.log").read_text())
    got = lane_codes.trained(found)
    assert got == {"gate_open_ui": 8, "gate_close_ui": 54, "read_offset": 3, "rdqs": 9, "wdqs_launch_ui": 1,
                   "wdqs": 17, "win_edge": 0, "wr_edge": 0, "model_byte_rdqs_min": 8, "model_byte_rdqs_max": 10,
                   "model_byte_offset_min": 3, "model_byte_offset_max": 3}


def test_a_flagged_training_gives_no_settings():
    found = lane_codes.parse_train((CASES / "train_flagged.log").read_text())
    with pytest.raises(MeasureError, match="win_flag"):
        lane_codes.trained(found)


@pytest.mark.parametrize("name", ["train_cut.log", "train_garbled.log"])
def test_a_cut_or_garbled_run_fails(name):
    with pytest.raises(MeasureError):
        lane_codes.parse_train((CASES / name).read_text())


def test_a_figure_printed_twice_fails():
    text = (CASES / "train_pass.log").read_text() + "lane_train: dq_dly = 10\n"
    with pytest.raises(MeasureError):
        lane_codes.parse_train(text)


@pytest.mark.parametrize("change", [{"done": 0}, {"timeout": 1}, {"off_fail": 1}, {"ovf_clocks": 3},
                                    {"gate_open": 54, "gate_close": 8}, {"dq_dly": 64}, {"dq_uioff": 16}])
def test_settings_refused_when_the_training_did_not_pass(change):
    found = lane_codes.parse_train((CASES / "train_pass.log").read_text()) | change
    with pytest.raises(MeasureError):
        lane_codes.trained(found)


def test_plan_codes_from_the_settings():
    found = lane_codes.trained(lane_codes.parse_train((CASES / "train_pass.log").read_text()))
    found |= {"pu": 26, "pd": 23, "wdqs_delay_s": 185e-12, "table": table()}
    got = lane_codes.plan_codes(found)
    assert got["wdqs"] == 17 and got["wdqs_late"] == 1 and got["wdqs_delay"] == 185e-12
    assert got["rdqs"] == 9 and got["read_offset"] == 3
    assert got["rdqs_delay"] == pytest.approx((176.115 + (249.434 - 176.115) * 9 / 21) * PS, abs=1e-15)
    assert (got["pu"], got["pd"], got["gate_open_ui"], got["gate_close_ui"]) == (26, 23, 8, 54)


# ---- the training on the read model, a table with a known answer ----

def test_training_on_a_known_table(tmp_path):
    # read path 176.1 ps at code 0 (1.41 UI), 3.49 ps a code; the first probe, code 24, samples 0.08 UI into a
    # bit and fails, the second, code 40 at 2.53 UI, reads, so the bit trains at offset floor(4 - 2.53) + 1 = 2
    # and a code whose path is 2.5 UI (code 39.1) +- 3;
    # the write line's 125.6 ps at code 0 and the same steps put the DRAM's capture 0.5 UI into its bit
    # at 1 UI early and code 17.7, or 2 UI early and code 53.5
    t = table()
    path = lane_codes.read_path_ps(t)
    rows = lane_codes.rd_rows(path, lane_codes.read_sensitivity(t),
                              {"slicer_offset_mv": -0.4, "slicer_hyst_mv": 0.9, "slicer_clk_q_ps": 39.1})
    params = lane_codes.model_param.write_parameters(tmp_path / "rd_model.txt", rows, "test")
    e = lane_codes.arrival_ui(257 * PS, 40 * PS)
    vvp, _ = lane_codes.compile_train(tmp_path)
    found, _ = lane_codes.run_train(vvp, params.name, tmp_path, e, lane_codes.write_offset_ui(t))
    got = lane_codes.trained(found)
    ne = 4 + 32 + 8
    assert e - 3.5 <= got["gate_open_ui"] <= e - 0.5
    assert e + ne - 0.5 <= got["gate_close_ui"] <= e + ne + 3.5
    assert got["read_offset"] == 2
    assert abs(got["rdqs"] - 39.1) <= 3
    step = (t["write"][1] - t["write"][0]) / 21
    capture = (t["write"][0] + got["wdqs"] * step) / UI - got["wdqs_launch_ui"]
    assert 0.35 <= capture <= 0.65
