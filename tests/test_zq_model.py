"""The ZQ model's Python side (lofzq/zq_model.py) on worked answers, and the model itself (model/*.sv with
the logic) on synthetic legs whose thresholds are known."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from lofzq import zq_model
from lofzq.edges import MeasureError
from lofzq.zq_model import ModelError

CASES = Path(__file__).resolve().parent / "cases" / "zq_model"


def approx(expected):
    return pytest.approx(expected, rel=1e-9, abs=0.0)


# ---- figures over repeated calibrations ----

def test_code_spread_known_answers():
    assert zq_model.code_spread([23, 23, 23]) == 0
    assert zq_model.code_spread([23, 24, 23, 22]) == 2
    assert zq_model.code_spread([0, 63]) == 63


def test_code_spread_both_orders():
    assert zq_model.code_spread([21, 25]) == 4
    assert zq_model.code_spread([25, 21]) == 4


@pytest.mark.parametrize("codes", [[], [23, 64], [23, -1], [23, 22.5], [True, 3]])
def test_code_spread_refuses_what_is_not_codes(codes):
    with pytest.raises(MeasureError):
        zq_model.code_spread(codes)


def test_farthest_from_target_both_orders():
    # 38 is 2 ohm from 40, 43 is 3 ohm: 43 is the worst whichever comes first
    assert zq_model.farthest([38.0, 43.0], 40) == approx(43.0)
    assert zq_model.farthest([43.0, 38.0], 40) == approx(43.0)
    # below the target it is the low one
    assert zq_model.farthest([39.5, 36.5], 40) == approx(36.5)
    assert zq_model.farthest([36.5, 39.5], 40) == approx(36.5)
    # a value on the target is never the worst of two
    assert zq_model.farthest([40.0, 40.2], 40) == approx(40.2)


def test_farthest_of_two_as_far_is_the_larger():
    assert zq_model.farthest([38.0, 42.0], 40) == approx(42.0)
    assert zq_model.farthest([42.0, 38.0], 40) == approx(42.0)


@pytest.mark.parametrize("values", [[], [40.0, float("nan")], ["x"]])
def test_farthest_refuses_bad_input(values):
    with pytest.raises(MeasureError):
        zq_model.farthest(values, 40)


def test_worst_mismatch_known_answers_both_orders():
    # (r_pu, r_pd): 0 %, 10 % (44 against 40) and 100 |40 - 44| / 44 = 9.0909 %
    assert zq_model.worst_mismatch_pct([(40.0, 40.0), (44.0, 40.0)]) == approx(10.0)
    assert zq_model.worst_mismatch_pct([(44.0, 40.0), (40.0, 40.0)]) == approx(10.0)
    # the denominator is R_pd: swapping the two sides gives 4 / 44
    assert zq_model.worst_mismatch_pct([(40.0, 44.0)]) == approx(400.0 / 44.0)
    # a factor of 2 is 50 %, not 100 % or 200 %
    assert zq_model.worst_mismatch_pct([(20.0, 40.0)]) == approx(50.0)


def test_worst_mismatch_refuses_no_pairs_and_bad_impedances():
    with pytest.raises(MeasureError):
        zq_model.worst_mismatch_pct([])
    with pytest.raises(MeasureError):
        zq_model.worst_mismatch_pct([(40.0, 0.0)])


# ---- parameter files and run output ----

def test_parameter_file_round_trip(tmp_path):
    path = zq_model.write_parameters(tmp_path / "p.txt", [("vddq", 0, 0.5), ("leg_g_pu", 3, 4.2e-3)], "test")
    assert zq_model.read_parameters(path) == {"vddq": {0: 0.5}, "leg_g_pu": {3: 4.2e-3}}


def test_garbled_parameter_file_fails():
    with pytest.raises(ModelError, match="not 'name index value'"):
        zq_model.read_parameters(CASES / "garbled.txt")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no parameter file"):
        zq_model.read_parameters(tmp_path / "none.txt")


def test_corner_params(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include models\n.temp 25\n.param vdd=0.665\n.param vddq=0.475\n.param rfac=1.15\n"
                      ".param cfac=1.1\n.param wire_x=1.0\n.param rzq=242.4\n")
    assert zq_model.corner_params(header) == {"vdd": 0.665, "vddq": 0.475, "rfac": 1.15, "cfac": 1.1, "rzq": 242.4}
    header.write_text(".param vdd=0.7\n.param vddq=0.5\n.param rfac=1\n.param cfac=1\n")
    with pytest.raises(ModelError, match="rzq"):
        zq_model.corner_params(header)


RUN = """pd_code = 23
pu_code = 26
cal_us = 0.849000
zq_open = 0
zq_short = 0
zq_rail = 0
zq_timeout = 0
steps = 73
bounce_mv = 51.7196
droop_mv = 908.9770
done_seen = 1
model_done = 1
"""


def test_parse_run_known():
    result = zq_model.parse_run(RUN)
    assert result["pd_code"] == 23 and result["pu_code"] == 26 and result["steps"] == 73
    assert result["cal_us"] == approx(0.849)
    assert result["bounce_mv"] == approx(51.7196)


@pytest.mark.parametrize("text", [RUN.replace("model_done = 1\n", ""), RUN.replace("cal_us = 0.849000\n", ""),
                                  RUN.replace("pd_code = 23", "pd_code = 64"), RUN.replace("steps = 73", "steps = x7"),
                                  "FATAL: zq_leg: cannot open the parameter file\n" + RUN])
def test_parse_run_refuses_an_incomplete_run(text):
    with pytest.raises(ModelError):
        zq_model.parse_run(text)


# ---- the leg's tables ----

VDDQ = 0.5
DV = 0.005


def write_leg(folder, g_pu, g_pd, g24_pu, g24_pd, codes=range(64), npts=101):
    """drv_leg's three tables as ngspice's wrdata writes them: linear legs, a resistor to VDDQ (PU) and to
    ground (PD) of conductance g24 at code 24."""
    folder.mkdir(parents=True, exist_ok=True)
    rows = "".join(f" {c:.10e}  {gu:.10e}  {gd:.10e} \n" for c, gu, gd in zip(codes, g_pu, g_pd))
    (folder / "drv_leg_g.txt").write_text(" v-sweep           gu                gd               \n" + rows)
    v = np.arange(npts) * DV
    (folder / "drv_leg_iv_pu.txt").write_text(" v-sweep           i_pu             \n"
                                              + "".join(f" {x:.10e}  {g24_pu * (VDDQ - x):.10e} \n" for x in v))
    (folder / "drv_leg_iv_pd.txt").write_text(" v-sweep           i_pd             \n"
                                              + "".join(f" {x:.10e}  {-g24_pd * x:.10e} \n" for x in v))


def linear(unit, base=28):
    return [(base + c) * unit for c in range(64)]


def test_leg_tables_known(tmp_path):
    write_leg(tmp_path, linear(1e-4), linear(2e-4), 52e-4, 104e-4)
    legs = zq_model.leg_tables(tmp_path, VDDQ)
    assert legs["dv"] == approx(DV)
    assert legs["g_pu"][24] == approx(52e-4) and legs["g_pd"][63] == approx(91 * 2e-4)
    assert len(legs["iv_pu"]) == 101 and legs["iv_pd"][100] == approx(-104e-4 * 0.5)
    # the aggressors' codes: G nearest 1/240 S = 41.67e-4: PU code 14 (42e-4), PD code -7.2 -> code 0
    assert zq_model.aggressor_codes(legs) == (14, 0)


def test_leg_tables_refuse_bad_input(tmp_path):
    with pytest.raises(ModelError, match="no such waveform file"):
        zq_model.leg_tables(tmp_path / "none", VDDQ)
    write_leg(tmp_path / "short", linear(1e-4)[:63], linear(2e-4)[:63], 52e-4, 104e-4, codes=range(63))
    with pytest.raises(ModelError, match="not the codes"):
        zq_model.leg_tables(tmp_path / "short", VDDQ)
    falling = linear(1e-4)
    falling[10], falling[11] = falling[11], falling[10]
    write_leg(tmp_path / "falling", falling, linear(2e-4), 52e-4, 104e-4)
    with pytest.raises(ModelError, match="rising"):
        zq_model.leg_tables(tmp_path / "falling", VDDQ)
    write_leg(tmp_path / "narrow", linear(1e-4), linear(2e-4), 52e-4, 104e-4, npts=90)
    with pytest.raises(ModelError, match="from 0 to VDDQ"):
        zq_model.leg_tables(tmp_path / "narrow", VDDQ)
    write_leg(tmp_path / "garbled", linear(1e-4), linear(2e-4), 52e-4, 104e-4)
    text = (tmp_path / "garbled" / "drv_leg_g.txt").read_text().replace("2.4000000000e+01", "2.4O00000000e+01")
    (tmp_path / "garbled" / "drv_leg_g.txt").write_text(text)
    with pytest.raises(ModelError, match="does not parse"):
        zq_model.leg_tables(tmp_path / "garbled", VDDQ)


CORNER = {"vdd": 0.7, "vddq": VDDQ, "rfac": 1.15, "cfac": 1.1, "rzq": 240.0}
CMP = {"t_dec_ns": 0.6, "t_outp_ps": 45.0, "tau_p_ns": 2.4, "tau_n_ns": 2.2}


def test_parameters_scale_and_filter(tmp_path):
    write_leg(tmp_path, linear(1e-4), linear(2e-4), 52e-4, 104e-4)
    rows = zq_model.parameters(CORNER, zq_model.leg_tables(tmp_path, VDDQ), CMP)
    table = {(name, index): value for name, index, value in rows}
    c_f = 0.6e-12 * 1.1 + 76e-15
    assert table[("cmp_c_f", 0)] == approx(c_f)
    assert table[("cmp_r_p_ohm", 0)] == approx(2.4e-9 / c_f)
    assert table[("cmp_r_n_ohm", 0)] == approx(2.2e-9 / c_f)
    assert table[("pkg_cdie_f", 0)] == approx(8e-9 * 1.1)
    assert table[("pkg_rdie_ohm", 0)] == approx(0.25 * 1.15)
    assert table[("pkg_l_h", 0)] == approx(0.25e-9)  # the package's lead does not spread with the corner
    assert table[("rzq", 0)] == approx(240.0)
    with pytest.raises(ModelError, match="tau_n_ns"):
        zq_model.parameters(CORNER, zq_model.leg_tables(tmp_path, VDDQ), {k: v for k, v in CMP.items() if k != "tau_n_ns"})


# ---- the model with the logic, on synthetic legs ----

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="no iverilog: the model can't be compiled")


def model_folder(tmp_path, pd_threshold, pu_threshold, pd_final):
    """Linear legs whose PD replica equals RZQ (240 ohm) at code pd_threshold, and whose PU replica equals
    the PD replica at code pd_final (the code that the PD loop ends on) at PU code pu_threshold."""
    g_pd_unit = 1 / (240.0 * (28 + pd_threshold))
    g_pu_unit = g_pd_unit * (28 + pd_final) / (28 + pu_threshold)
    write_leg(tmp_path / "leg", linear(g_pu_unit), linear(g_pd_unit), 52 * g_pu_unit, 52 * g_pd_unit)
    corner = dict(CORNER, rfac=1.0, cfac=1.0)
    rows = zq_model.parameters(corner, zq_model.leg_tables(tmp_path / "leg", VDDQ), CMP)
    params = zq_model.write_parameters(tmp_path / zq_model.PARAM_NAME, rows)
    vvp, _ = zq_model.compile_model(tmp_path)
    return vvp, params


@needs_icarus
@pytest.mark.parametrize("pd_threshold, pu_threshold, pd_final, pu_final", [(20.3, 25.7, 21, 26), (19.7, 30.3, 20, 31)])
def test_model_ends_on_the_known_codes(tmp_path, pd_threshold, pu_threshold, pd_final, pu_final):
    # quiet supply, no offset: each loop alternates the two codes around its threshold, and the mean of 12 + 12
    # rounded half up is the upper one
    vvp, params = model_folder(tmp_path, pd_threshold, pu_threshold, pd_final)
    result = zq_model.calibrate(vvp, params.name, tmp_path, aggressors=False)
    assert (result["pd_code"], result["pu_code"]) == (pd_final, pu_final)
    assert result["done_seen"] == 1 and result["zq_timeout"] == 0 and result["zq_rail"] == 0
    assert 0.4 < result["cal_us"] < 2.0


@needs_icarus
def test_model_flags_an_open_pin(tmp_path):
    vvp, params = model_folder(tmp_path, 20.3, 25.7, 21)
    result = zq_model.calibrate(vvp, params.name, tmp_path, aggressors=False, pin="open")
    assert result["zq_open"] == 1 and result["done_seen"] == 1


@needs_icarus
def test_model_stops_on_a_garbled_or_missing_parameter_file(tmp_path):
    vvp, params = model_folder(tmp_path, 20.3, 25.7, 21)
    shutil.copy(CASES / "garbled.txt", tmp_path / "garbled.txt")
    with pytest.raises(ModelError, match="garbled line"):
        zq_model.calibrate(vvp, "garbled.txt", tmp_path, aggressors=False)
    with pytest.raises(ModelError, match="cannot open"):
        zq_model.calibrate(vvp, "none.txt", tmp_path, aggressors=False)
    # a file without one of its values
    text = params.read_text().replace("leg_g_pd 17 ", "leg_g_pdx 17 ")
    (tmp_path / "short.txt").write_text(text)
    with pytest.raises(ModelError, match="not 64"):
        zq_model.calibrate(vvp, "short.txt", tmp_path, aggressors=False)
