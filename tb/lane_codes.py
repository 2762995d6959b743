"""The lane's driver codes, read gate, read offset and delay codes from its own logic on the models (R4-4)."""

import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lofzq import model_param, rd_model, zq_model  # noqa: E402
from lofzq.edges import MeasureError, number  # noqa: E402
from lofzq.run import RunError, corner_files, run_deck, work_dir  # noqa: E402
from lofzq.waves import WaveError  # noqa: E402

UI = 125e-12             # s, 8 Gb/s
FRAME = 1e-9             # s, the 1 GHz frame; its edges lie on the mux's slot grid

# A read as the bench DRAM sends it for one command: static preamble, toggling preamble, two 16-bit words
# (train's BURST = 2), toggling postamble, static postamble (UI).
PRE_STATIC, PRE_TOGGLE, POST_TOGGLE, POST_STATIC = 4, 4, 8, 4
BURST_BITS = 32

# Time origin of a read on the lane's timeline. The read command is a 1 GHz frame edge t_cmd (ck1g rising
# at the controller). The DRAM starts its static preamble at its own pins READ_LATENCY later. train's gate
# stream counts UIs from the read command: its UI u is the mux slot that starts GATE_LATENCY_UI + u UIs
# after t_cmd, and reaches dqs_rx's gate one gate-path delay after the slot's start. The model's arrival e
# (the strobe's first toggle at the pads, UIs after the gate's UI 0) follows from these and the lane's
# channel and gate-path delays: arrival_ui().
READ_LATENCY = 1.0e-9
GATE_LATENCY_UI = 4

# The model's released lines toggle on a quarter of the UIs (DR-8: undriven lines on the ODT), so that the
# gate training must find the static pre- and postamble rather than any window that counts the edges.
NOISE = 0.25

SLICER_KEYS = ("slicer_offset_mv", "slicer_hyst_mv", "slicer_clk_q_ps")
TRAIN_KEYS = ("done", "clocks", "step_fail", "timeout", "off_fail", "win_flag", "win_edge", "wr_edge", "gate_open",
              "gate_close", "dq_uioff", "dq_dly", "byte_dly_min", "byte_dly_max", "byte_uioff_min", "byte_uioff_max",
              "wdqs_trim", "wdqs_early", "ovf_clocks", "end")
TRAIN_TOP = ROOT / "tb" / "lane_train.sv"
TRAIN_RTL = [ROOT / "rtl" / name for name in ("train.sv", "deser.sv", "prbs7.sv", "gate_edges.sv")]
_TRAIN_LINE = re.compile(r"^lane_train: (\w+) = (\S+)$", re.M)


# ---- time origin ----

def dram_start(t_cmd):
    """Start of the DRAM's static preamble at its pins for a read command at the frame edge t_cmd (s)."""
    return t_cmd + READ_LATENCY


def first_bit(t_cmd):
    """D0 of the read at the DRAM's pins (s): the DRAM's DQ and DQS edges leave aligned."""
    return dram_start(t_cmd) + (PRE_STATIC + PRE_TOGGLE) * UI


def gate_slot(t_cmd, ui):
    """Start of the mux slot (s) that carries the gate stream's UI `ui` for a read command at t_cmd."""
    return t_cmd + (GATE_LATENCY_UI + ui) * UI


def arrival_ui(channel_delay_s, gate_delay_s):
    """The model's e: the strobe's first toggle at the controller's pads, in UIs after the gate stream's UI 0
    reaches dqs_rx. channel_delay_s: DRAM pins to controller pads; gate_delay_s: from the start of a mux
    slot to the gate at dqs_rx."""
    channel, gate = number(channel_delay_s, "channel_delay_s"), number(gate_delay_s, "gate_delay_s")
    if channel < 0 or gate < 0:
        raise MeasureError(f"a negative delay: channel {channel} s, gate path {gate} s")
    e = (READ_LATENCY + PRE_STATIC * UI + channel - GATE_LATENCY_UI * UI - gate) / UI
    if e < PRE_STATIC + 1:
        raise MeasureError(f"the strobe arrives {e:.2f} UI after the gate's UI 0: its static preamble would "
                           "start before the gate stream")
    return e


def gate_path_delay(prefix):
    """mux4to1's delay from its clock to its output at the corner (tb/blocks/mux4to1.sp and its companion,
    in folder prefix + 'mux4to1'), for a gate sent through the lane's quarter-rate mux: (s, CPU seconds)."""
    import importlib.util

    spec = importlib.util.spec_from_file_location("lane_codes_mux4to1", ROOT / "tb" / "blocks" / "mux4to1.py")
    companion = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(companion)
    values, folder, cpu_s = run_deck("tb/blocks/mux4to1.sp", f"{prefix}mux4to1")
    try:
        delay = number(companion.measure(values, folder)["mux_delay_ps"], "mux_delay_ps")
    except (MeasureError, WaveError) as error:
        raise RunError(f"{folder}: {error}") from None
    if not 0 < delay < 125:
        raise RunError(f"{folder}: mux_delay_ps = {delay}")
    return delay * 1e-12, cpu_s


# ---- the read model's parameters from the lane's table ----

def read_path_ps(table):
    """The read path's delay (ps) at codes 0..63 from the lane's delays table: the mean of its even and odd
    clocks, linear between the table's codes (the delay line is a thermometer line).

    table: {'codes', 'read_even', 'read_odd'} as tb/lane.py's run_delays gives it, delays in s from the DQ
    pad's crossing to the read clocks. MeasureError unless the codes span 0..63 and the delay rises."""
    for key in ("codes", "read_even", "read_odd"):
        if key not in table:
            raise MeasureError(f"the lane's delays table holds no {key}")
    codes = np.asarray(table["codes"], dtype=float)
    even, odd = np.asarray(table["read_even"], dtype=float), np.asarray(table["read_odd"], dtype=float)
    if not codes.size == even.size == odd.size or codes.size < 2:
        raise MeasureError("the delays table's columns differ in length or hold under two codes")
    if not (np.all(np.isfinite(even)) and np.all(np.isfinite(odd))):
        raise MeasureError("the delays table holds a delay that is not a number")
    if codes[0] != 0 or codes[-1] != 63 or np.any(np.diff(codes) <= 0) or np.any(codes != np.round(codes)):
        raise MeasureError(f"the table's codes {list(codes)} do not run from 0 to 63 in whole rising steps")
    mean = (even + odd) / 2 * 1e12
    if np.any(np.diff(mean) <= 0):
        raise MeasureError("the read delay does not rise with the code")
    if mean[0] <= 0:
        raise MeasureError(f"the read delay at code 0 is {mean[0]:.1f} ps")
    return np.interp(np.arange(64), codes, mean)


def read_sensitivity(table):
    """The read path's delay against VDD (ps/mV) at codes 0..63 from the table's 'read_vdd_ps_per_mv' (one a
    table code, measured as the lane receives the read), linear between the table's codes."""
    if "read_vdd_ps_per_mv" not in table:
        raise MeasureError("the lane's delays table holds no read_vdd_ps_per_mv: the model's VDD sensitivity "
                           "must be measured as the lane receives the read")
    codes = np.asarray(table["codes"], dtype=float)
    slopes = np.asarray(table["read_vdd_ps_per_mv"], dtype=float)
    if slopes.size != codes.size or not np.all(np.isfinite(slopes)):
        raise MeasureError("read_vdd_ps_per_mv does not give a number for each of the table's codes")
    return np.interp(np.arange(64), codes, slopes)


def write_offset_ui(table):
    """The model's wr_off_ui: where the write DQS lands in its bit at launch 0 and trim 0, UI. The lane's
    write DQS leaves the mux edge-aligned with DQ and reaches the drivers through its delay line, so it is
    the line's delay at code 0 (the table's 'write', s, at its first code, 0)."""
    if "write" not in table or "codes" not in table:
        raise MeasureError("the lane's delays table holds no write delays")
    codes, write = np.asarray(table["codes"], dtype=float), np.asarray(table["write"], dtype=float)
    if write.size != codes.size or codes[0] != 0 or not np.all(np.isfinite(write)) or np.any(np.diff(write) <= 0):
        raise MeasureError("the write delays are not one a code from code 0, rising with the code")
    steps_read = read_path_ps(table) - read_path_ps(table)[0]
    steps_write = np.interp(np.arange(64), codes, write * 1e12) - write[0] * 1e12
    if np.max(np.abs(steps_read - steps_write)) > 1.0:
        raise MeasureError("the read table's steps are not the write line's: the model's write trim would not be "
                           "the lane's")
    return write[0] / UI


def rd_rows(path_ps, sens, slicer):
    """The read model's parameter rows (lofzq/rd_model.py's file) from the path per code, its VDD slopes
    and tb/blocks/slicer.sp's figures."""
    if len(path_ps) != 64 or len(sens) != 64:
        raise MeasureError("the path and its slopes must be given at codes 0..63")
    if missing := [key for key in SLICER_KEYS if key not in slicer]:
        raise MeasureError(f"slicer gave no {', '.join(missing)}")
    fig = {key: number(slicer[key], key) for key in SLICER_KEYS}
    if fig["slicer_hyst_mv"] < 0 or fig["slicer_clk_q_ps"] <= 0:
        raise MeasureError(f"slicer: hysteresis {fig['slicer_hyst_mv']} mV, clock-to-q {fig['slicer_clk_q_ps']} ps")
    rows = [("path_ps", c, float(path_ps[c])) for c in range(64)]
    rows += [("vdd_ps_per_mv", c, float(sens[c])) for c in range(64)]
    return rows + [(key, 0, value) for key, value in fig.items()]


# ---- the training run ----

def parse_train(text):
    """{name: int} from lane_train's output; MeasureError unless it ended with every figure."""
    found = {}
    for key, value in _TRAIN_LINE.findall(text):
        if key in found:
            raise MeasureError(f"lane_train printed {key} twice")
        try:
            found[key] = int(value)
        except ValueError:
            raise MeasureError(f"lane_train: {key} = {value!r} is not a whole number") from None
    if found.get("end") != 1:
        raise MeasureError("the training run did not reach its end (no 'lane_train: end = 1')")
    if missing := [key for key in TRAIN_KEYS if key not in found]:
        raise MeasureError(f"lane_train printed no {', '.join(missing)}")
    return found


def trained(found):
    """The lane's settings from a training that passed, bit 0 standing for the victim: {'gate_open_ui',
    'gate_close_ui', 'read_offset', 'rdqs', 'wdqs_launch_ui', 'wdqs', 'win_edge', 'wr_edge', and the byte's
    spread 'model_byte_rdqs_min', '_max', 'model_byte_offset_min', '_max'}. A training that did not end, timed
    out, failed a step or flagged a bit raises MeasureError: it gave the lane no settings."""
    if found["done"] != 1:
        raise MeasureError(f"the training did not end within {found['clocks']} clocks")
    bad = [key for key in ("timeout", "step_fail", "off_fail", "win_flag", "ovf_clocks") if found[key]]
    if bad:
        raise MeasureError("the training failed: " + ", ".join(f"{key} {found[key]}" for key in bad))
    if not found["gate_open"] < found["gate_close"]:
        raise MeasureError(f"the gate opens at UI {found['gate_open']} and closes at {found['gate_close']}")
    for key in ("dq_dly", "wdqs_trim"):
        if not 0 <= found[key] <= 63:
            raise MeasureError(f"{key} = {found[key]} is not a code")
    if not 0 <= found["dq_uioff"] <= 15 or found["wdqs_early"] < 0:
        raise MeasureError(f"offset {found['dq_uioff']}, write DQS {found['wdqs_early']} UI early")
    return {"gate_open_ui": found["gate_open"], "gate_close_ui": found["gate_close"],
            "read_offset": found["dq_uioff"], "rdqs": found["dq_dly"], "wdqs_launch_ui": found["wdqs_early"],
            "wdqs": found["wdqs_trim"], "win_edge": found["win_edge"], "wr_edge": found["wr_edge"],
            "model_byte_rdqs_min": found["byte_dly_min"], "model_byte_rdqs_max": found["byte_dly_max"],
            "model_byte_offset_min": found["byte_uioff_min"], "model_byte_offset_max": found["byte_uioff_max"]}


def compile_train(folder):
    """iverilog the logic, the read model and tb/lane_train.sv into folder/lane_train.vvp; CPU seconds."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RunError(f"{tool} is not installed")
    sources = rd_model.PACKAGES + TRAIN_RTL + rd_model.BLOCKS + [TRAIN_TOP]
    for path in sources:
        if not path.is_file():
            raise RunError(f"{path}: missing")
    out = Path(folder) / "lane_train.vvp"
    if out.exists():
        out.unlink()
    done, cpu_s = zq_model._run(["iverilog", "-g2012", "-s", "lane_train", "-o", str(out), *map(str, sources)], folder)
    if done.returncode != 0 or not out.is_file():
        raise RunError(f"iverilog failed on the training image:\n{done.stdout}")
    return out, cpu_s


def run_train(vvp, params, folder, e_ui, wr_off_ui):
    """One training on the model; returns (lane_train's figures, CPU seconds). Its output is kept in
    folder/lane_train.log."""
    args = ["vvp", "-n", str(vvp), f"+rd_model={params}", f"+e_ui={e_ui:.6f}", f"+wr_off_ui={wr_off_ui:.6f}",
            f"+noise={NOISE:g}"]
    done, cpu_s = zq_model._run(args, folder, minutes=10)
    (Path(folder) / "lane_train.log").write_text(" ".join(args) + "\n" + done.stdout)
    if done.returncode != 0:
        raise RunError(f"{folder}/lane_train.log: vvp exited with {done.returncode}")
    try:
        return parse_train(done.stdout), cpu_s
    except MeasureError as error:
        raise RunError(f"{folder}/lane_train.log: {error}") from None


# ---- the entry point ----

def driver_codes(prefix, header):
    """One ZQ calibration of zq_fsm and zq_cnt on the ZQ model at the corner, its 15 aggressors switching;
    returns ({'pu', 'pd', 'zq_cal_us', 'zq_open', 'zq_short', 'zq_rail', 'zq_timeout'}, CPU seconds)."""
    folder = work_dir(f"{prefix}zq")
    try:
        params, cpu, _ = zq_model.measure(folder, header, f"{prefix}zq_")
        vvp, cpu_s = zq_model.compile_model(folder)
        result = zq_model.calibrate(vvp, params.name, folder, log_name="calibration.log")
    except zq_model.ModelError as error:
        raise RunError(f"the ZQ model: {error}") from None
    cpu += cpu_s + result["cpu_s"]
    if not result["done_seen"] or not zq_model.ended_with_codes(result):
        raise RunError(f"{folder}/calibration.log: the calibration on the model ended without codes (done "
                       f"{result['done_seen']}, open {result['zq_open']}, short {result['zq_short']}, time-out "
                       f"{result['zq_timeout']})")
    codes = {"pu": result["pu_code"], "pd": result["pd_code"], "zq_cal_us": result["cal_us"]}
    return codes | {key: result[key] for key in zq_model.FLAGS}, cpu


def lane_codes(prefix, delays, channel_delay_s, gate_delay_s):
    """The lane's settings at signoff's corner, found by its own logic on the real-number models.

    prefix: the start of the run folders' names under $SIGNOFF_DIR.
    delays: a callable taking the driver codes {'pu', 'pd'} and returning (table, CPU seconds), the lane's
        delays run on the ODT at those codes (tb/lane.py's run_delays); the table holds 'codes' (0 .. 63),
        'write' (the write-DQS line's delay, s), 'read_even' and 'read_odd' (from the DQ pad's crossing to
        the read clocks, the lane's channels and DRAM included, s) and 'read_vdd_ps_per_mv' (the read
        path's delay against VDD, measured the same way), one a code; and 'read_lost', the strobe edges that
        the lane's dqs_rx swallowed after the static preamble.
    channel_delay_s: DRAM pins to controller pads (s), for the gate's place only.
    gate_delay_s: from the start of a mux slot to the gate at dqs_rx (s), for the gate's place only
        (gate_path_delay() measures the mux's share).

    ZQ: zq_fsm and zq_cnt calibrate once on the ZQ model (lofzq/zq_model.py), its parameters from
    drv_leg.sp, tdcmp.sp and zqmodel_path.sp run here, with the 15 aggressors. Read and write: train
    (rtl/train.sv, with deser, prbs7 and gate_edges) runs on the read model (model/rd_*.sv) built from the
    lane's own table and tb/blocks/slicer.sp, the strobe placed by arrival_ui(), on a byte whose eight bits
    all carry the victim's timing; bit 0's settings are the lane's (tb/lane_train.sv).

    Returns {'pu', 'pd': driver codes; 'zq_cal_us', 'zq_open', 'zq_short', 'zq_rail', 'zq_timeout': the
    calibration's time and flags; 'gate_open_ui', 'gate_close_ui': the gate stream's UIs (gate_slot());
    'read_offset': deser's stream position of D0 after the gate opens; 'rdqs': the read delay code;
    'wdqs_launch_ui': UIs by which the write-DQS pattern leads its data; 'wdqs': its delay code;
    'wdqs_delay_s': the write line's delay at that code, from the table; 'read_lost': the table's (the model
    passes every strobe edge, so on transistors D0 sits read_lost stream bits before 'read_offset');
    'win_edge',
    'wr_edge': train's flags of windows cut at code 0 or 63; 'table': the delays table; 'model_e_ui',
    'model_wr_off_ui', 'model_path_c0_ps', 'model_path_c63_ps', 'model_vdd_ps_per_mv_c0': what the read model
    was given; 'train_clocks'; 'delays_cpu_s'; 'cpu_s': the rest (decks, compiles, model runs)}.
    Any failure raises lofzq.run.RunError.
    """
    header, _ = corner_files()
    codes, cpu = driver_codes(prefix, header)
    try:
        table, delays_cpu = delays({"pu": codes["pu"], "pd": codes["pd"]})
    except (MeasureError, WaveError) as error:
        raise RunError(f"the lane's delays run: {error}") from None

    folder = work_dir(f"{prefix}train")
    slicer, _, cpu_s = run_deck("tb/blocks/slicer.sp", f"{prefix}slicer")
    cpu += cpu_s
    try:
        path_ps = read_path_ps(table)
        sens = read_sensitivity(table)
        wr_off = write_offset_ui(table)
        e_ui = arrival_ui(channel_delay_s, gate_delay_s)
        rows = rd_rows(path_ps, sens, slicer)
        params = model_param.write_parameters(
            folder / rd_model.PARAM_NAME, rows, "rd_model.txt: the read model for the lane's training, written by "
            "tb/lane_codes.py", f"corner {os.environ.get('SIGNOFF_CORNER', '?')}: path and slopes from the lane's "
            f"delays run, slicer from {prefix}slicer")
    except (MeasureError, model_param.ModelError) as error:
        raise RunError(f"the read model for the lane: {error}") from None
    vvp, cpu_s = compile_train(folder)
    cpu += cpu_s
    found, cpu_s = run_train(vvp, params.name, folder, e_ui, wr_off)
    cpu += cpu_s
    try:
        settings = trained(found)
    except MeasureError as error:
        raise RunError(f"{folder}/lane_train.log: {error}") from None
    write_delay = float(np.interp(settings["wdqs"], table["codes"], table["write"]))
    if "read_lost" not in table:
        raise RunError("the lane's delays table holds no read_lost")
    return codes | settings | {
        "wdqs_delay_s": write_delay, "read_lost": int(table["read_lost"]), "table": table, "model_e_ui": e_ui,
        "model_wr_off_ui": wr_off, "model_path_c0_ps": float(path_ps[0]),
        "model_path_c63_ps": float(path_ps[63]), "model_vdd_ps_per_mv_c0": float(sens[0]),
        "train_clocks": found["clocks"], "delays_cpu_s": delays_cpu, "cpu_s": cpu}


def plan_codes(found):
    """The settings of lane_codes() as tb/lane.py's Plan takes its codes: {'pu', 'pd', 'wdqs', 'wdqs_late',
    'wdqs_delay' (s), 'rdqs', 'rdqs_delay' (s, the read path at that code, the mean of both clocks),
    'read_offset', 'gate_open_ui', 'gate_close_ui'}."""
    table = found["table"]
    read = (np.asarray(table["read_even"]) + np.asarray(table["read_odd"])) / 2
    return {"pu": found["pu"], "pd": found["pd"], "wdqs": found["wdqs"], "wdqs_late": found["wdqs_launch_ui"],
            "wdqs_delay": found["wdqs_delay_s"], "rdqs": found["rdqs"],
            "rdqs_delay": float(np.interp(found["rdqs"], table["codes"], read)), "read_offset": found["read_offset"],
            "gate_open_ui": found["gate_open_ui"], "gate_close_ui": found["gate_close_ui"]}
