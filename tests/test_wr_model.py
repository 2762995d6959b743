"""The write model's Python side (lofzq/wr_model.py) on worked answers: the channel's kernels, the legs' currents,
the driver's edge tables inverted from a pad's wave, the eye at a pad, the worst lane, the agreement figure, the
model run's output; and the model itself (model/wr_*.sv through Verilator) on synthetic blocks whose pad levels,
delay and package current are known."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from lofzq import wr_model
from lofzq.edges import MeasureError
from lofzq.prbs import prbs7
from lofzq.zq_model import ModelError

CASES = Path(__file__).resolve().parent / "cases" / "wr_model"
VDDQ, VDD = 0.5, 0.7
UI = 125e-12


def linear_legs(g_leg=1 / 240, vddq=VDDQ):
    """drv_leg's tables for ideal resistive legs: G(c) = g_leg (1 + c / 100), code-24 pad current of a resistor."""
    dv = 0.005
    v = np.arange(int(round(vddq / dv)) + 1) * dv
    g24 = g_leg * (1 + 24 / 100)
    g = g_leg * (1 + np.arange(64) / 100)
    return {"g_pu": g, "g_pd": g * 1.1, "dv": dv, "iv_pu": g24 * (vddq - v), "iv_pd": -g24 * 1.1 * v}


# ---- the channel's kernels ----

def test_step_kernel_of_an_rc_is_its_exact_discrete_kernel():
    r, tau, h = 40.0, 8e-12, 5e-12
    t = np.arange(0, 4e-9, 0.1e-12)
    a, tail_a, tail_r = wr_model.step_kernel(t, r * (1 - np.exp(-t / tau)), r, h, 50)
    q = np.exp(-h / tau)
    assert a == pytest.approx(r * (1 - q) * q ** np.arange(50), rel=1e-6, abs=1e-12)
    # the tail carries the sum to the DC value
    assert a.sum() + tail_a / (1 - tail_r) == pytest.approx(r, rel=1e-6)


def test_step_kernel_takes_the_late_start_out():
    r, tau, h, late = 40.0, 20e-12, 5e-12, 0.5e-12
    t = np.arange(0, 1e-9, 0.05e-12)
    s = np.where(t > late, r * (1 - np.exp(-(t - late) / tau)), 0.0)
    a, _, _ = wr_model.step_kernel(t, s, r, h, 20, late=late)
    assert a[0] == pytest.approx(r * (1 - np.exp(-h / tau)), rel=1e-4)


def test_step_kernel_tail_of_a_slow_decay():
    # S rises to 48 and sinks to 42 with a 2 ns time constant: the tail keeps the decay's ratio
    h = 5e-12
    t = np.arange(0, 5e-9, 1e-12)
    s = 42 + 6 * np.exp(-t / 2e-9) - 48 * np.exp(-t / 5e-12)
    a, tail_a, tail_r = wr_model.step_kernel(t, s, 42.0, h, 200)
    assert tail_r == pytest.approx(np.exp(-h / 2e-9), rel=1e-4)
    assert a.sum() + tail_a / (1 - tail_r) == pytest.approx(42.0, rel=1e-9)
    assert tail_a < 0


@pytest.mark.parametrize("case", ["short", "nan", "shape"])
def test_step_kernel_refuses_a_bad_response(case):
    t = np.arange(0, 1e-9, 1e-12)
    s = 40 * (1 - np.exp(-t / 8e-12))
    if case == "short":
        t, s = t[:100], s[:100]
    elif case == "nan":
        s[50] = np.nan
    else:
        s = s[:-1]
    with pytest.raises(MeasureError):
        wr_model.step_kernel(t, s, 40.0, 5e-12, 150)


def test_load_kernel_sums_to_its_resistance():
    a, tail_a, tail_r = wr_model.load_kernel(40.0, 200e-15, 5e-12, 400)
    assert a.sum() + tail_a == pytest.approx(40.0, rel=1e-9)
    assert a[0] == pytest.approx(40 * (1 - np.exp(-5e-12 / 8e-12)), rel=1e-9)
    assert tail_r == 0.0


def test_channel_rows_refuse_a_garbled_or_missing_file(tmp_path):
    shutil.copy(CASES / "wrmodel_chan_garbled.txt", tmp_path / "wrmodel_chan.txt")
    with pytest.raises(ModelError):
        wr_model.channel_rows(tmp_path, {})
    with pytest.raises(ModelError):
        wr_model.channel_rows(tmp_path / "nowhere", {})


# ---- the legs and the driver's edges ----

def test_leg_current_of_resistive_legs():
    legs = linear_legs()
    g = legs["g_pu"][30]
    # pull-up: G (VDDQ - v) sourced; pull-down: G v sunk, both positive in their own direction
    assert wr_model.leg_current(legs, "pu", 30, 0.1, VDDQ) == pytest.approx(g * 0.4, rel=1e-9)
    assert wr_model.leg_current(legs, "pd", 30, 0.1, VDDQ) == pytest.approx(1.1 * g * 0.1, rel=1e-9)
    # beyond the sweep the end segment goes on
    assert wr_model.leg_current(legs, "pd", 30, -0.02, VDDQ) == pytest.approx(-1.1 * g * 0.02, rel=1e-9)


def drive_into_load(legs, codes, share, r_load=40.0):
    """Pad voltage and current of six legs at `share` into r_load (no capacitance)."""
    gu = 6 * legs["g_pu"][codes[0]]
    gd = 6 * legs["g_pd"][codes[1]]
    v = share * gu * VDDQ / (1 / r_load + share * gu + (1 - share) * gd)
    return v, v / r_load


def synthetic_drive(rise_start=20e-12, fall_start=30e-12, ramp=20e-12):
    t = np.arange(0, 2.7e-9, 0.5e-12)
    full = 33.3e-12
    v_in = np.zeros_like(t)
    share = np.zeros_like(t)
    for up, down in zip(wr_model.DRV_EDGES["rise"], wr_model.DRV_EDGES["fall"]):
        v_in += VDD * (np.clip((t - up) / full + 0.5, 0, 1) - np.clip((t - down) / full + 0.5, 0, 1))
        share += np.clip((t - up - rise_start) / ramp, 0, 1) - np.clip((t - down - fall_start) / ramp, 0, 1)
    return t, v_in, share


def test_share_edges_recover_the_share_of_a_known_drive():
    legs, codes = linear_legs(), (25, 22)
    t, v_in, share = synthetic_drive()
    v, i = drive_into_load(legs, codes, share)
    edges = wr_model.share_edges(t, v_in, v, i, legs, codes, VDDQ, VDD)
    h = wr_model.STEP_PS * 1e-12
    tau = np.arange(len(edges["rise"])) * h
    assert edges["rise"] == pytest.approx(np.clip((tau - 20e-12) / 20e-12, 0, 1), abs=1e-6)
    assert edges["fall"] == pytest.approx(np.clip((tau - 30e-12) / 20e-12, 0, 1), abs=1e-6)
    assert edges["lo"] == pytest.approx(0.0, abs=1e-6)
    assert edges["hi"] == pytest.approx(1.0, abs=1e-6)
    assert edges["in_delay"] == pytest.approx(0.0, abs=0.3e-12)


def test_share_edges_refuse_a_swapped_input():
    legs, codes = linear_legs(), (25, 22)
    t, v_in, share = synthetic_drive()
    v, i = drive_into_load(legs, codes, share)
    with pytest.raises(MeasureError):
        wr_model.share_edges(t, VDD - v_in, v, i, legs, codes, VDDQ, VDD)


def test_share_edges_refuse_a_pad_that_does_not_follow():
    legs, codes = linear_legs(), (25, 22)
    t, v_in, _ = synthetic_drive()
    with pytest.raises(MeasureError):
        wr_model.share_edges(t, v_in, np.zeros_like(t), np.zeros_like(t), legs, codes, VDDQ, VDD)


# ---- the eye, the worst lane, the agreement ----

def nrz(bits, t_start, rise_late_ui=0.0, edge_ui=0.01, low=0.0, high=0.25, n_extra=4):
    """A wave carrying bits from t_start with short linear edges; rising edges rise_late_ui late."""
    t = np.arange(t_start - 2 * UI, t_start + (len(bits) + n_extra) * UI, UI / 200)
    v = np.full_like(t, low)
    prev = 0
    for k, b in enumerate(list(bits) + [0]):
        if b != prev:
            centre = t_start + (k + (rise_late_ui if b else 0.0)) * UI
            ramp = np.clip((t - centre) / (edge_ui * UI) + 0.5, 0, 1)
            v = v + (high - low) * (ramp if b else -ramp)
        prev = b
    return t, v


def test_pad_eye_of_a_clean_wave():
    bits = prbs7(127, state=0x2D)
    t, v = nrz(bits, 1e-9)
    result, t0 = wr_model.pad_eye(t, v, bits, 1e-9 + UI, UI, 0.125)     # guessed a UI late: the shift search finds it
    assert result.height_v == pytest.approx(0.25, abs=1e-9)
    assert t0 == pytest.approx(1e-9, abs=0.02 * UI)


def test_pad_eye_width_with_late_rising_edges():
    # rising edges 0.205 UI late close the eye at phases 0 .. 0.20: open 0.21 .. 0.99
    bits = prbs7(127, state=0x11)
    t, v = nrz(bits, 2e-9, rise_late_ui=0.205, edge_ui=0.002)
    result, _ = wr_model.pad_eye(t, v, bits, 2e-9, UI, 0.125)
    assert result.width_ui == pytest.approx(0.79, abs=0.011)


def test_worst_lane_both_orders():
    a = wr_model.eyemod.Eye(0.120, 0.70, 0.5)
    b = wr_model.eyemod.Eye(0.110, 0.72, 0.5)
    assert wr_model.worst_lane({3: a, 7: b}) == (7, b)
    assert wr_model.worst_lane({7: b, 3: a}) == (7, b)
    # equal heights: the narrower
    c = wr_model.eyemod.Eye(0.110, 0.60, 0.5)
    assert wr_model.worst_lane({2: b, 9: c})[0] == 9
    assert wr_model.worst_lane({9: c, 2: b})[0] == 9
    with pytest.raises(MeasureError):
        wr_model.worst_lane({})


def test_error_pct_is_against_the_transistors():
    assert wr_model.error_pct(120.0, 100.0) == pytest.approx(20.0)
    assert wr_model.error_pct(100.0, 120.0) == pytest.approx(100 * 20 / 120)
    assert wr_model.error_pct(80.0, 100.0) == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        wr_model.error_pct(100.0, 0.0)
    with pytest.raises(MeasureError):
        wr_model.error_pct(float("nan"), 100.0)


def test_input_offset_on_the_grid():
    bits = prbs7(64, state=0x33)
    t, v = nrz(bits, 1e-9 + 30e-12, high=0.7)
    assert wr_model.input_offset(t, v, 0.35, 1e-9, UI) == pytest.approx(30e-12, abs=0.5e-12)
    t, v = nrz(bits, 1e-9 - 20e-12, high=0.7)
    assert wr_model.input_offset(t, v, 0.35, 1e-9, UI) == pytest.approx(-20e-12, abs=0.5e-12)


# ---- the model run's output ----

GOOD = "steps = 10\nlanes = 1\nrows = 10\ntrials = 2\nbounce_mv = 1.5\ndroop_mv = 3\nmodel_done = 1\n"


def test_parse_run_reads_the_figures():
    values = wr_model.parse_run(GOOD)
    assert values["bounce_mv"] == 1.5 and values["rows"] == 10


@pytest.mark.parametrize("text", [GOOD.replace("model_done = 1\n", ""), GOOD.replace("droop_mv = 3\n", ""),
                                  GOOD.replace("= 1.5", "= x"), "%Error: wr_drv.sv:10: something\n" + GOOD,
                                  "[5000] %Fatal: wr_drv.sv:172: no pad voltage\n" + GOOD])
def test_parse_run_refuses_an_incomplete_or_failed_run(text):
    with pytest.raises(ModelError):
        wr_model.parse_run(text)


def test_lane_rows_need_every_key():
    lane = {"state": 5, "nbits": -1, "start_ui": 0, "t0_ps": 0.0, "mult": 1, "line": 1}
    assert ("lane_mult", 0, 1) in wr_model.lane_rows([lane], 10, 0)
    with pytest.raises(ModelError):
        wr_model.lane_rows([{k: v for k, v in lane.items() if k != "mult"}], 10, 0)
    with pytest.raises(ModelError):
        wr_model.lane_rows([lane] * 17, 10, 0)


# ---- the model itself on synthetic blocks ----

needs_verilator = pytest.mark.skipif(shutil.which("verilator") is None, reason="no verilator: the model can't be compiled")


def synthetic_rows(delay_steps, mult, n_ui, taps=60):
    """One lane on the coupled lines: its near end a pure 40 ohm, its far end the same current delayed by
    delay_steps through 40 ohm; resistive legs at 240 ohm each; shares that ramp over 40 ps from the input's
    crossing."""
    legs = linear_legs()
    code = 0   # G(0) = 1/240: six legs are 40 ohm
    rows = [("vddq", 0, VDDQ), ("wr_legs", 0, 6), ("wr_code_pu", 0, code), ("wr_code_pd", 0, code),
            ("wr_share_lo", 0, 0.0), ("wr_share_hi", 0, 1.0)]
    legs["g_pd"] = legs["g_pu"]
    legs["iv_pd"] = -legs["iv_pu"][::-1]
    rows += [("wr_edge_rise", j, min(j / 8, 1.0)) for j in range(12)]
    rows += [("wr_edge_fall", j, min(j / 8, 1.0)) for j in range(12)]
    rows += [("leg_g_pu", k, g) for k, g in enumerate(legs["g_pu"])]
    rows += [("leg_g_pd", k, g) for k, g in enumerate(legs["g_pd"])]
    rows += [("leg_iv_dv", 0, legs["dv"])]
    rows += [("leg_iv_pu", k, i) for k, i in enumerate(legs["iv_pu"])]
    rows += [("leg_iv_pd", k, i) for k, i in enumerate(legs["iv_pd"])]
    rows += [("pkg_l_h", 0, 0.25e-9), ("pkg_r_ohm", 0, 0.02), ("pkg_cdie_f", 0, 8e-9), ("pkg_rdie_ohm", 0, 0.25)]
    for name in wr_model.CHAN_KEYS:
        a = np.zeros(taps)
        if name == "zn_11":
            a[0] = 40.0
        elif name == "zf_11":
            a[delay_steps] = 40.0
        rows += wr_model.kernel_rows(name, a, 0.0, 0.0)
    rows += wr_model.kernel_rows("zn_00", np.r_[40.0, np.zeros(taps - 1)], 0.0, 0.0)
    lane = {"state": 0x2D, "nbits": -1, "start_ui": 0, "t0_ps": 0.0, "mult": mult, "line": 1}
    rows += wr_model.lane_rows([lane], n_ui, 0)
    return rows


@pytest.fixture(scope="module")
def model_exe(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wr_model_build")
    exe, _ = wr_model.compile_model(folder)
    return exe


@needs_verilator
def test_model_levels_delay_and_package_current(model_exe, tmp_path):
    n_ui, delay = 140, 40       # 40 steps of 5 ps: 200 ps
    droops = []
    for mult in (1, 2):
        folder = tmp_path / f"mult{mult}"
        folder.mkdir()
        wr_model.write_parameters(folder / wr_model.PARAM_NAME, synthetic_rows(delay, mult, n_ui), "synthetic")
        figures, _ = wr_model.run_model(model_exe, folder)
        assert figures["steps"] == n_ui * 25 and figures["lanes"] == 1
        waves = wr_model.read_far(folder, 1)
        bits = prbs7(n_ui, state=0x2D)[:127]
        result, t0 = wr_model.pad_eye(waves["time"], waves["far0"], bits, 200e-12, UI, VDDQ / 4)
        # a high is VDDQ/2 (40 ohm legs into 40 ohm, the pull-up on the board's VDDQ); a low is half the
        # die's VSSQ, which is back near 0 V by the middle of a bit
        assert result.height_v == pytest.approx(VDDQ / 2, abs=2e-3)
        # the far end is the near end 200 ps later, and the share is half way 20 ps after the input's crossing
        # (the die's VSSQ, lifted by the leads' L di/dt under the pull-downs' edges, moves the falls' crossings
        # by a picosecond or two)
        assert t0 == pytest.approx(200e-12 + 20e-12, abs=3e-12)
        droops.append(figures["droop_mv"])
    # the package carries the lane's drivers: two drivers, twice the leads' L di/dt
    assert droops[1] == pytest.approx(2 * droops[0], rel=0.05)


@needs_verilator
def test_model_stops_on_a_missing_parameter(model_exe, tmp_path):
    rows = [row for row in synthetic_rows(10, 1, 20) if row[0] != "pkg_l_h"]
    wr_model.write_parameters(tmp_path / wr_model.PARAM_NAME, rows, "pkg_l_h left out")
    with pytest.raises(ModelError):
        wr_model.run_model(model_exe, tmp_path)
