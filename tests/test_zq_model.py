"""The ZQ model's Python side (lofzq/zq_model.py) on worked answers, among them its comparison with the transistor
loop (bench zq) and the model's aggressor phase against tb/zq.py's gate drive, and the model itself (model/*.sv with
the logic) on synthetic legs whose thresholds are known."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lofzq import zq_model
from lofzq.edges import MeasureError
from lofzq.prbs import prbs7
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


# ---- the model beside the transistor loop (bench zq) ----

TDCMP = {"tdcmp_decide_ns_1mv": 0.62, "tdcmp_clkcn_after_outp_ps": 48.0, "tdcmp_ok_1mv": 1.0, "tdcmp_chop_ok": 1.0}
PATH = {"path_tau_p_ns": 2.38, "path_tau_n_ns": 2.21}


def test_comparator_figures_known():
    assert zq_model.comparator_figures(TDCMP, PATH) == {"t_dec_ns": approx(0.62), "t_outp_ps": approx(48.0),
                                                         "tau_p_ns": approx(2.38), "tau_n_ns": approx(2.21)}


@pytest.mark.parametrize("tdcmp, path, message", [
    ({k: v for k, v in TDCMP.items() if k != "tdcmp_decide_ns_1mv"}, PATH, "tdcmp_decide_ns_1mv"),
    (TDCMP, {"path_tau_p_ns": 2.38}, "path_tau_n_ns"),
    ({k: v for k, v in TDCMP.items() if k != "tdcmp_chop_ok"}, PATH, "tdcmp_chop_ok"),
    (dict(TDCMP, tdcmp_ok_1mv=0.0), PATH, "decided wrongly"),
    (dict(TDCMP, tdcmp_chop_ok=0.0), PATH, "decided wrongly"),
    (TDCMP, dict(PATH, path_tau_p_ns=float("nan")), "path_tau_p_ns"),
])
def test_comparator_figures_refuse_missing_or_failed_decks(tdcmp, path, message):
    with pytest.raises(ModelError, match=message):
        zq_model.comparator_figures(tdcmp, path)


def test_aggr_phase_known_answers():
    # tb/zq.py's gate drive: edge into bit k at (k - 0.5) UI + 16.65 ps; the model's at (k - phase) UI
    assert zq_model.aggr_phase_ui(0.01665, 0.0, 0.125) == approx(0.5 - 0.1332)
    # the model's pattern 116.5 ps ahead: 0.932 UI more
    assert zq_model.aggr_phase_ui(0.01665, 0.1165, 0.125) == approx(0.5 - 0.1332 + 0.932)
    # a later edge needs a smaller phase, and the result wraps into 0 .. 127
    assert zq_model.aggr_phase_ui(0.1, 0.0, 0.125) == approx(127 - 0.3)
    assert zq_model.aggr_phase_ui(0.0, 10.0, 0.125) == approx(80.5 - 0.0)
    with pytest.raises(MeasureError):
        zq_model.aggr_phase_ui(0.01665, 0.0, 0.0)


def _eval_gate_drive(text, times_ns):
    """tb/zq.py's gate drive text (two B sources: the time node and the pull-up gates) evaluated at times_ns,
    as 0 .. 1 of the gates' swing."""
    shift, period = (float(x) for x in re.search(r"Baggr_t .*= \(time\*1e9\+([\d.e+-]+)\) - ([\d.e+-]+)\*", text).groups())
    body = text[text.index("Bain ain_g"):text.index("+ )")]
    expr = body.split("V = {aggr*vdd}", 1)[1].replace("\n+", " ") + ")"
    expr = "1" + expr.replace("v(aggr_t)", "a").replace("time*1e9", "t").replace("tanh", "np.tanh")
    a = np.mod(np.asarray(times_ns) + shift, period)
    return eval(expr, {"np": np, "a": a, "t": np.asarray(times_ns)})  # noqa: S307 (the bench's own generated text)


def _model_share(bits, t_ns, phase, ui_ns=0.125, edge_ns=0.020):
    """model/zq_aggr.sv's share(t, phase): p = t / UI + phase, bit k from p = k to k + 1, tanh edges at each
    bit boundary with tau = edge / ln 4."""
    tau = edge_ns / np.log(4.0)
    out = []
    for t in t_ns:
        p = (t / ui_ns + phase) % 127
        k = min(int(p), 126)
        f = p - k
        a, c, x = (bits[k - 1], bits[k], f) if f < 0.5 else (bits[k], bits[(k + 1) % 127], f - 1.0)
        out.append(a + (c - a) * 0.5 * (1 + np.tanh(x * ui_ns / tau)))
    return np.array(out)


def test_model_pattern_lies_where_the_transistor_benchs_gate_drive_is():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
    import zq  # tb/zq.py: its gate drive and the model's phase
    bits = [int(b) for b in prbs7(127, state=zq.AGGR_PRBS_STATE)]
    times = np.arange(0.0, 40.0, 0.0025)  # ns, over two periods and more
    gate = _eval_gate_drive(zq.gate_drive(bits), times)
    # the model's pattern at t is the gate drive's at t + LOGIC_OUT_NS; they differ by 1.5e-4 in the middle of
    # a one-UI bit, where the gate drive sums both edges' tanh tails and the model takes the nearer edge
    # alone, and a 1 ps shift would give 0.03 at each edge's centre
    model = _model_share(bits, times - zq.LOGIC_OUT_NS, zq.MODEL_PHASE_UI)
    assert np.max(np.abs(gate - model)) < 1e-3
    assert np.max(np.abs(gate - _model_share(bits, times - zq.LOGIC_OUT_NS - 0.002, zq.MODEL_PHASE_UI))) > 0.05
    # the phase without the logic's output delay misses by most of a bit at the edges
    wrong = _model_share(bits, times - zq.LOGIC_OUT_NS, zq_model.aggr_phase_ui(zq.EDGE_CENTRE_NS, 0.0, zq.UI_NS))
    assert np.max(np.abs(gate - wrong)) > 0.9


def _loop(pd=23, pu=26, zq_open=0, zq_short=0, zq_rail=0, zq_timeout=0):
    return {"pd_code": pd, "pu_code": pu, "zq_open": zq_open, "zq_short": zq_short, "zq_rail": zq_rail,
            "zq_timeout": zq_timeout}


def test_code_error_known_answers_both_orders():
    assert zq_model.code_error_lsb(_loop(23, 27), _loop(23, 26)) == 1
    assert zq_model.code_error_lsb(_loop(23, 26), _loop(23, 27)) == 1
    # the larger of the two sides, whichever side it is on and whichever way it points
    assert zq_model.code_error_lsb(_loop(21, 27), _loop(23, 26)) == 2
    assert zq_model.code_error_lsb(_loop(23, 26), _loop(21, 27)) == 2
    assert zq_model.code_error_lsb(_loop(23, 30), _loop(24, 26)) == 4
    assert zq_model.code_error_lsb(_loop(24, 26), _loop(23, 30)) == 4
    assert zq_model.code_error_lsb(_loop(0, 63), _loop(0, 63)) == 0


@pytest.mark.parametrize("bad", [{"pd_code": 64}, {"pu_code": -1}, {"pd_code": 22.5}, {"pu_code": True},
                                 {"pd_code": "23"}, {"pu_code": None}])
def test_code_error_refuses_what_is_not_a_code(bad):
    with pytest.raises(MeasureError):
        zq_model.code_error_lsb(dict(_loop(), **bad), _loop())
    with pytest.raises(MeasureError):
        zq_model.code_error_lsb(_loop(), dict(_loop(), **bad))
    with pytest.raises(MeasureError, match="no pu_code"):
        zq_model.code_error_lsb({"pd_code": 23}, _loop())


def test_flag_differences_both_orders():
    assert zq_model.flag_differences(_loop(), _loop()) == []
    assert zq_model.flag_differences(_loop(zq_open=1), _loop(zq_open=1)) == []
    assert zq_model.flag_differences(_loop(zq_open=1), _loop()) == ["zq_open"]
    assert zq_model.flag_differences(_loop(), _loop(zq_open=1)) == ["zq_open"]
    assert zq_model.flag_differences(_loop(zq_rail=1, zq_timeout=1), _loop(zq_short=1)) == ["zq_short", "zq_rail", "zq_timeout"]


@pytest.mark.parametrize("bad", [{"zq_open": 2}, {"zq_rail": 0.5}, {"zq_short": None}, {"zq_timeout": "0"}])
def test_flag_differences_refuse_what_is_not_a_flag(bad):
    with pytest.raises(MeasureError):
        zq_model.flag_differences(dict(_loop(), **bad), _loop())
    with pytest.raises(MeasureError):
        zq_model.flag_differences(_loop(), dict(_loop(), **bad))
    with pytest.raises(MeasureError, match="no zq_timeout"):
        zq_model.flag_differences({k: v for k, v in _loop().items() if k != "zq_timeout"}, _loop())


def test_ended_with_codes():
    assert zq_model.ended_with_codes(_loop())
    assert zq_model.ended_with_codes(_loop(zq_rail=1))  # a code at its rail still loads
    for flag in ("zq_open", "zq_short", "zq_timeout"):
        assert not zq_model.ended_with_codes(_loop(**{flag: 1}))


def test_model_steps_from_the_trace():
    trace = [(63.61, 31, 31, 0, 0, 0, 229.3, 253.2, 224.5, 242.8, 502.2, -2.1),
             (73.61, 30, 31, 0, 0, 0, 231.4, 250.0, 339.2, 468.0, 402.0, -80.4),
             (81.61, 29, 31, 0, 0, 1, 231.4, 250.0, 339.2, 468.0, 402.0, -80.4)]
    assert zq_model.model_steps(trace, 3) == [(1, 31, 31), (2, 30, 31), (3, 29, 31)]
    with pytest.raises(ModelError, match="holds 3 decisions"):
        zq_model.model_steps(trace, 4)
    with pytest.raises(ModelError):
        zq_model.model_steps([], 0)
    with pytest.raises(ModelError, match="not a code"):
        zq_model.model_steps(trace[:1] + [(73.61, 64, 31)], 2)


def test_steps_file_round_trip(tmp_path):
    figures = {"pd_code": 23, "pu_code": 27, "cal_us": 0.8912345, "source": "schematic", "corner": "tt",
               "run": "build/signoff/x/spec/zq/tt", "rzq": "240"}
    path = zq_model.write_steps(tmp_path / "zq_steps.txt", figures, [(1, 31, 31), (2, 30, 31), (3, 29, 31)])
    read, rows = zq_model.read_steps(path)
    assert rows == [(1, 31, 31), (2, 30, 31), (3, 29, 31)]
    assert read == {"pd_code": "23", "pu_code": "27", "cal_us": "0.8912", "source": "schematic", "corner": "tt",
                    "run": "build/signoff/x/spec/zq/tt", "rzq": "240"}
    with pytest.raises(ModelError, match="does not fit"):
        zq_model.write_steps(tmp_path / "bad.txt", {"run": "a folder with spaces"}, [(1, 31, 31)])
    with pytest.raises(ModelError, match="no steps"):
        zq_model.write_steps(tmp_path / "bad.txt", figures, [])


@pytest.mark.parametrize("text, message", [
    ("1 31 31\n", "no header"),
    ("# pd_code=23\n", "no steps"),
    ("# pd_code=23\n1 31 31\n2 30\n", "not 'step pd pu'"),
    ("# pd_code=23\n1 31 31\n2 30 3l\n", "not 'step pd pu'"),
    ("# pd_code=23\n1 31 31\n3 30 31\n", "count 1, 2, 3"),
    ("# pd_code=23\n1 31 31\n2 64 31\n", "0..63"),
    ("# pd_code 23\n1 31 31\n", "not key=value"),
])
def test_read_steps_refuses_a_garbled_file(tmp_path, text, message):
    (tmp_path / "s.txt").write_text(text)
    with pytest.raises(ModelError, match=message):
        zq_model.read_steps(tmp_path / "s.txt")
    with pytest.raises(ModelError, match="no such file"):
        zq_model.read_steps(tmp_path / "none.txt")


# ---- the zq bench's decision replay (tb/zq_replay.sv), on the model with synthetic legs ----

def replay_folder(tmp_path):
    """The model of model_folder() with the logic inside tb/zq_replay.sv (as tb/zq.sp's d_cosim runs it)."""
    vvp, params = model_folder(tmp_path, 20.3, 25.7, 21)
    root = Path(__file__).resolve().parent.parent
    top = (root / "tb" / "zqmodel_top.sv").read_text()
    assert "zq_top u_top (.*);" in top
    (tmp_path / "replay_top.sv").write_text(top.replace("zq_top u_top (.*);", "zq_replay u_top (.*);"))
    sources = [str(p) for p in zq_model.model_sources() if p.name != "zqmodel_top.sv"]
    out = tmp_path / "replay.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "zqmodel_top", "-o", str(out), *sources,
                           str(root / "tb" / "zq_replay.sv"), str(tmp_path / "replay_top.sv")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return out, params


@needs_icarus
def test_replayed_pull_down_decisions_lead_the_logic_to_the_same_pull_up_loop(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
    import zq  # tb/zq.py: read_decisions
    vvp, params = replay_folder(tmp_path)
    # run 1: no replay.txt, the model's comparator decides throughout
    first = zq_model.calibrate(vvp, params.name, tmp_path, aggressors=False)
    log1 = zq.read_decisions(tmp_path / "decisions.txt")
    assert {line[5] for line in log1} == {"t"} and len(log1) == first["steps"]
    n_pd = next(k for k, line in enumerate(log1) if line[2] == 1)   # the pull-down loop's decisions
    assert 20 < n_pd < len(log1) - 20
    # run 2: every decision of run 1 in replay.txt; the wrapper replays only up to sel_mid's rise
    (tmp_path / "replay.txt").write_text("".join(f"{line[1]}\n" for line in log1))
    second = zq_model.calibrate(vvp, params.name, tmp_path, aggressors=False)
    log2 = zq.read_decisions(tmp_path / "decisions.txt")
    assert [line[5] for line in log2] == ["r"] * n_pd + ["t"] * (len(log1) - n_pd)
    assert [line[1:5] for line in log2] == [line[1:5] for line in log1]
    assert (second["pd_code"], second["pu_code"]) == (first["pd_code"], first["pu_code"]) == (21, 26)
    # run 3: other decisions (every one 'pad above') take the pull-down loop to its top rail, where the rail
    # check's 'above 3 VDDQ/4' reads as a ZQ pin shorted to VDDQ: the replay drives the logic, not the comparator
    (tmp_path / "replay.txt").write_text("1\n" * 200)
    third = zq_model.calibrate(vvp, params.name, tmp_path, aggressors=False)
    assert third["zq_short"] == 1 and third["zq_open"] == 0


def test_read_decisions_reads_a_log_and_fails_on_garbled_or_missing_ones(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
    import zq
    good = tmp_path / "decisions.txt"
    good.write_text("63.610 1 0 32 32 r\n73.610 0 1 16 32 t\n")
    assert zq.read_decisions(good) == [(63.61, 1, 0, 32, 32, "r"), (73.61, 0, 1, 16, 32, "t")]
    for text in ("63.610 1 0 32 32 x\n", "63.610 2 0 32 32 t\n", "63.610 1 0 64 32 t\n", "63.610 1 0 32\n",
                 "abc 1 0 32 32 t\n"):
        good.write_text(text)
        with pytest.raises(zq.RunError):
            zq.read_decisions(good)
    with pytest.raises(zq.RunError, match="no such file"):
        zq.read_decisions(tmp_path / "none.txt")


def test_gate_drive_window_holds_the_aggressors_off_then_gives_the_pattern():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
    import zq
    bits = [int(b) for b in prbs7(127, state=zq.AGGR_PRBS_STATE)]
    times = np.arange(0.0, 160.0, 0.005)
    whole = _eval_gate_drive(zq.gate_drive(bits), times)
    late = _eval_gate_drive(zq.gate_drive(bits, on_ns=80.0), times)
    assert np.max(np.abs(late[times < 60.0])) < 1e-6          # off: both gate lines at 0
    assert np.max(np.abs(late[times > 100.0] - whole[times > 100.0])) < 1e-6
    assert np.max(np.abs(whole[times < 60.0])) > 0.9          # the whole pattern switches from t = 0
