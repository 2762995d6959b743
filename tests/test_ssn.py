"""The switching sweep's Python side (lofzq/ssn.py): which lanes switch, the worst point, the results file,
the parameter overrides; and the burst patterns of the write model (model/wr_drv.sv) and the ZQ model's
aggressors (model/zq_aggr.sv)."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from test_wr_model import synthetic_rows

from lofzq import ssn, wr_model
from lofzq.edges import MeasureError
from lofzq.prbs import prbs7

STATES = wr_model.STATES


def test_aggressors_nearest_first():
    assert ssn.aggressor_order(8, 16) == [7, 9, 6, 10, 5, 11, 4, 12, 3, 13, 2, 14, 1, 15, 0]
    assert ssn.aggressor_order(0, 4) == [1, 2, 3]
    with pytest.raises(MeasureError):
        ssn.aggressor_order(16, 16)


def test_sweep_lanes_switch_the_nearest_and_hold_the_rest_low():
    lanes = ssn.sweep_lanes(3, 32, STATES)
    assert [lane["burst"] for lane in lanes] == [-1] * 6 + [32, 32, 0, 32] + [-1] * 6
    assert [lane["state"] for lane in lanes] == STATES
    assert [lane["burst"] for lane in ssn.sweep_lanes(0, 5, STATES)] == [-1] * 8 + [0] + [-1] * 7
    assert all(lane["burst"] == 0 for lane in ssn.sweep_lanes(15, 0, STATES))
    rows = wr_model.lane_rows(ssn.sweep_lanes(2, 7, STATES), 10, 0)
    assert [value for name, _, value in rows if name == "lane_burst"][6:10] == [-1, 7, 0, 7]


@pytest.mark.parametrize("aggressors, burst", [(16, 0), (-1, 0), (2.5, 0), (True, 0), (3, -1), (3, 1.5)])
def test_sweep_lanes_refuse_what_is_not_a_point(aggressors, burst):
    with pytest.raises(MeasureError):
        ssn.sweep_lanes(aggressors, burst, STATES)


def point(aggressors, burst, height, width, zq=None):
    spread = dict.fromkeys(("zq_pd_min", "zq_pd_max", "zq_pu_min", "zq_pu_max", "zq_spread_lsb", "zq_calibrations"))
    if zq:
        spread = dict(zip(spread, zq))
    return {"aggressors": aggressors, "burst": burst, "eye_height_mv": height, "eye_width_ui": width,
            "bounce_mv": 20.0, "droop_mv": 700.0, "bits": 6192, "cpu_s": 9.0} | spread


def test_worst_point_both_orders():
    low, high = point(15, 32, 120.0, 0.65), point(15, 1, 140.0, 0.60)
    assert ssn.worst_point([low, high]) is low
    assert ssn.worst_point([high, low]) is low
    narrow, wide = point(15, 2, 120.0, 0.55), point(15, 3, 120.0, 0.70)
    assert ssn.worst_point([wide, narrow]) is narrow
    assert ssn.worst_point([narrow, wide]) is narrow


def test_worst_point_refuses_no_points_or_no_eye():
    with pytest.raises(MeasureError):
        ssn.worst_point([])
    with pytest.raises(MeasureError):
        ssn.worst_point([point(1, 0, float("nan"), 0.6)])


def test_results_file_round_trip(tmp_path):
    points = [point(0, 0, 151.25, 0.7, (22, 22, 25, 25, 0, 8)), point(15, 32, 118.5, 0.64)]
    path = ssn.write_points(tmp_path / "ssn_points.txt", points, "a note")
    back = ssn.read_points(path)
    assert back[0]["zq_pd_min"] == 22 and back[0]["zq_calibrations"] == 8
    assert back[1]["zq_spread_lsb"] is None and back[1]["burst"] == 32
    assert back[1]["eye_height_mv"] == pytest.approx(118.5)
    table = ssn.table(back)
    assert "| 0 | none | 151.2 | 0.70 | 20.0 | 22 | 25 | 0 (8 runs) |" in table
    assert "| 15 | burst 32 | 118.5 | 0.64 | 20.0 | - | - | - |" in table


@pytest.mark.parametrize("text", [
    "",
    "aggressors burst eye_height_mv\n1 0 120\n",
    " ".join(ssn.COLUMNS) + "\n",
    " ".join(ssn.COLUMNS) + "\n1 0 120 0.6 20 700 6192 - - - - - -\n",
    " ".join(ssn.COLUMNS) + "\n1 0 - 0.6 20 700 6192 - - - - - - 9\n",
    " ".join(ssn.COLUMNS) + "\n1 0 120 0.6 20 700 6192 22 23.5 25 25 1 8 9\n",
    " ".join(ssn.COLUMNS) + "\n1 0 120 0.6 nan 700 6192 - - - - - - 9\n",
])
def test_results_file_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "ssn_points.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        ssn.read_points(path)


def test_results_file_missing(tmp_path):
    with pytest.raises(MeasureError):
        ssn.read_points(tmp_path / "none.txt")
    with pytest.raises(MeasureError):
        ssn.write_points(tmp_path / "x.txt", [{"aggressors": 1}])


def test_override_rows():
    table = {"aggr_n": {0: 15.0}, "aggr_burst": {0: 0.0}, "leg_g_pu": {1: 2e-3, 0: 1e-3}}
    rows = ssn.override_rows(table, {"aggr_n": 4, "aggr_burst": 32})
    assert rows == [("aggr_n", 0, 4), ("aggr_burst", 0, 32), ("leg_g_pu", 0, 1e-3), ("leg_g_pu", 1, 2e-3)]
    assert table["aggr_n"] == {0: 15.0}
    for bad in ({"aggr_count": 3}, {"leg_g_pu": 1.0}):
        with pytest.raises(MeasureError):
            ssn.override_rows(table, bad)


# ---- the models' burst patterns ----

ROOT = Path(__file__).resolve().parent.parent
needs_verilator = pytest.mark.skipif(shutil.which("verilator") is None, reason="no verilator: the model can't be compiled")
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="no iverilog: the model can't be compiled")


@pytest.fixture(scope="module")
def write_exe(tmp_path_factory):
    exe, _ = wr_model.compile_model(tmp_path_factory.mktemp("wr_model_build"))
    return exe


@needs_verilator
@pytest.mark.parametrize("burst", [3, -1, 0])
def test_write_model_burst_pattern(write_exe, tmp_path, burst):
    # one lane on tests/test_wr_model.py's synthetic line: its far end holds the driven bits 220 ps late
    rows = [row for row in synthetic_rows(40, 1, 30) if row[0] != "lane_burst"] + [("lane_burst", 0, burst)]
    wr_model.write_parameters(tmp_path / wr_model.PARAM_NAME, rows, f"burst {burst}")
    wr_model.run_model(write_exe, tmp_path)
    waves = wr_model.read_far(tmp_path, 1)
    middles = 220e-12 + (np.arange(24) + 0.5) * 125e-12
    levels = list(np.interp(middles, waves["time"], waves["far0"]) > 0.125)
    if burst > 0:
        assert levels == [(k // burst) % 2 == 0 for k in range(24)]
    elif burst < 0:
        assert levels == [False] * 24
    else:
        assert levels == [bool(b) for b in prbs7(24, state=0x2D)]


ZQ_AGGR_TOP = """
module top;
  zq_aggr #(.PARAM_FILE("aggr.txt")) u ();
  initial begin
    #1;
    $display("period_ps = %g", u.period_ps());
    for (int k = 0; k < 130; k++) $display("bit %0d %g", k, u.share((k + 0.5) * 125.0, 0.0));
    $finish;
  end
endmodule
"""


def zq_aggressors(tmp_path, burst):
    (tmp_path / "aggr.txt").write_text(f"aggr_ui_ps 0 125\naggr_edge_ps 0 20\naggr_prbs_state 0 126\naggr_burst 0 {burst}\n")
    (tmp_path / "top.sv").write_text(ZQ_AGGR_TOP)
    build = subprocess.run(["iverilog", "-g2012", "-s", "top", "-o", "top.vvp", str(ROOT / "model" / "model_param.sv"),
                            str(ROOT / "model" / "zq_aggr.sv"), "top.sv"], cwd=tmp_path, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    done = subprocess.run(["vvp", "-n", "top.vvp"], cwd=tmp_path, capture_output=True, text=True)
    return done.stdout


@needs_icarus
@pytest.mark.parametrize("burst", [3, 0])
def test_zq_aggressors_burst_pattern(tmp_path, burst):
    text = zq_aggressors(tmp_path, burst)
    shares = [float(line.split()[2]) for line in text.splitlines() if line.startswith("bit ")]
    period = float(text.split("period_ps = ")[1].split()[0])
    if burst:
        assert period == 2 * burst * 125.0
        expected = [(k // burst) % 2 == 0 for k in range(130)]
    else:
        assert period == 127 * 125.0
        bits = prbs7(127, state=0x7E)
        expected = [bool(bits[k % 127]) for k in range(130)]
    assert [share > 0.5 for share in shares] == expected
    assert all(share < 1e-3 or share > 1 - 1e-3 for share in shares)


@needs_icarus
def test_zq_aggressors_refuse_a_burst_too_long(tmp_path):
    text = zq_aggressors(tmp_path, 161)
    assert "burst 161" in text and "period_ps" not in text


def test_results_file_keeps_its_failures(tmp_path):
    path = ssn.write_points(tmp_path / "ssn_points.txt", [point(15, 1, 130.0, 0.6)], "note",
                            failures=["15 aggressors, burst 1: vvp exited\nwith 1"])
    assert ssn.failures(path) == ["15 aggressors, burst 1: vvp exited with 1"]
    assert len(ssn.read_points(path)) == 1
    assert ssn.failures(ssn.write_points(tmp_path / "ok.txt", [point(15, 1, 130.0, 0.6)])) == []
