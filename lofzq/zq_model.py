"""The ZQ real-number model (model/*.sv) from Python: its parameter file, the logic compiled with it,
calibrations run on it, and the figures of repeated calibrations.

Parameter file: one 'name index value' a line (index 0 for a scalar), '#' lines are comments; each
block of model/ reads its own names at time 0 through model/model_param.sv, which stops the simulation if
one is missing. The measured values come from the decks that the bench ran at its corner, in their run folders:

    leg_g_pu, leg_g_pd      0..63   S       drv_leg_g.txt (tb/blocks/drv_leg.sp): G per code at VDDQ/2
    leg_iv_pu, leg_iv_pd    0..n    A       drv_leg_iv_pu.txt, drv_leg_iv_pd.txt: the pad current at code 24
    leg_iv_dv               0       V       their voltage step (the sweeps start at 0 V)
    cmp_t_dec_ns            0       ns      tdcmp_decide_ns_1mv (tb/blocks/tdcmp.sp)
    cmp_t_outp_ps           0       ps      tdcmp_clkcn_after_outp_ps
    cmp_r_p_ohm, cmp_r_n_ohm 0      ohm     path_tau_p_ns, path_tau_n_ns (tb/zqmodel_path.sp) / cmp_c_f

and the rest from the corner's parameters (vddq, rfac, cfac, rzq of signoff's header) and the design
values of the circuits the model stands for (DESIGN below). Nothing measured is kept between runs.

A calibration is one vvp run of tb/zqmodel_top.sv; it prints 'name = number' lines and ends with
'model_done = 1'. A run without it, a missing figure or a line that does not parse raises ModelError.

Bench zq runs the model beside its transistor loop: measure() runs the three decks above at the corner and
writes the parameter file, aggr_phase_ui() places the model's aggressor pattern where the transistor
bench's is, code_error_lsb() and flag_differences() compare the two loops' ends, and write_steps() and
read_steps() keep a loop's codes step by step in a zq_steps.txt (tb/plot_zq.py draws them).
"""

import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

import numpy as np

from lofzq import model_param
from lofzq.edges import MeasureError, number
from lofzq.model_param import ModelError, read_parameters  # noqa: F401 (read_parameters: for the benches)
from lofzq.impedance import mismatch_pct
from lofzq.run import run_deck
from lofzq.waves import WaveError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("zq_cnt.sv", "zq_fsm.sv", "zq_top.sv")]
TOP = ROOT / "tb" / "zqmodel_top.sv"
# model/'s packages, compiled ahead of the blocks that import them: the parameter file's reader
PACKAGES = [ROOT / "model" / "model_param.sv"]
PARAM_NAME = "zq_model.txt"
VVP_NAME = "zqmodel.vvp"

# Design values of what the model stands for, before the corner's rfac and cfac (not measured):
# bench/pkg.sp (package and on-die decap), tb/zq.sp (aggressors: 15 drivers of six legs each into 40 ohm,
# 200 fF of pad each, PRBS7 from register 0x7E at 8 Gb/s, 20 ps edges; aggr_burst 0 keeps that PRBS7), the ZQ
# pad's 200 fF, spice/vref.sp (2.5 kohm and 0.5 pF a tap), tdc_vco's filter capacitor (0.6 pF) and its stacks'
# gates (76 fF, fixed).
# The aggressors' legs sit at the codes whose measured G is nearest 1/240 S on each side (aggressor_codes).
DESIGN = {
    "pkg_l_h": 0.25e-9, "pkg_r_ohm": 0.02, "pkg_cdie_f": 8e-9, "pkg_rdie_ohm": 0.25,
    "aggr_n": 15, "aggr_legs": 6, "aggr_rload_ohm": 40.0, "aggr_cpad_f": 200e-15,
    "aggr_ui_ps": 125.0, "aggr_edge_ps": 20.0, "aggr_prbs_state": 0x7E, "aggr_burst": 0,
    "pad_c_f": 200e-15, "vref_r_ohm": 2.5e3, "vref_c_f": 0.5e-12,
    "cmp_c_filter_f": 0.6e-12, "cmp_c_gates_f": 76e-15,
}
# which of them the corner scales
BY_CFAC = {"pkg_cdie_f", "aggr_cpad_f", "pad_c_f", "vref_c_f", "cmp_c_filter_f"}
BY_RFAC = {"pkg_rdie_ohm", "vref_r_ohm"}

CORNER_KEYS = ("vdd", "vddq", "rfac", "cfac", "rzq")
RUN_KEYS = ("pd_code", "pu_code", "cal_us", "zq_open", "zq_short", "zq_rail", "zq_timeout", "steps",
            "bounce_mv", "droop_mv", "done_seen")
_PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.M | re.I)
_FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$", re.M)


# ModelError, read_parameters: the models' parameter files (lofzq/model_param.py)


# ---- parameters ----

def corner_params(header):
    """{vdd, vddq, rfac, cfac, rzq} from the .param lines of signoff's corner header (a path)."""
    path = Path(header)
    if not path.is_file():
        raise ModelError(f"{path}: no corner header")
    found = {}
    for name, value in _PARAM.findall(path.read_text()):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise ModelError(f"{path}: .param {name} = {value} is not a number") from None
    if missing := [key for key in CORNER_KEYS if key not in found]:
        raise ModelError(f"{path}: no .param {', '.join(missing)}")
    return {key: found[key] for key in CORNER_KEYS}


def leg_tables(folder, vddq):
    """The leg's tables from tb/blocks/drv_leg.sp's run folder, checked.

    Returns {'g_pu', 'g_pd': 64 conductances (S), 'dv': V, 'iv_pu', 'iv_pd': pad currents (A) at
    0, dv, 2 dv, ... up to VDDQ}.
    """
    folder = Path(folder)
    try:
        g = read_wrdata(folder / "drv_leg_g.txt", needed=("gu", "gd"))
        up = read_wrdata(folder / "drv_leg_iv_pu.txt", needed=("i_pu",))
        down = read_wrdata(folder / "drv_leg_iv_pd.txt", needed=("i_pd",))
    except WaveError as error:
        raise ModelError(str(error)) from None
    codes = g["time"]
    if len(codes) != 64 or np.any(np.abs(codes - np.arange(64)) > 1e-6):
        raise ModelError(f"{folder}/drv_leg_g.txt: the sweep is not the codes 0..63")
    for side in ("gu", "gd"):
        if np.any(g[side] <= 0) or np.any(np.diff(g[side]) <= 0):
            raise ModelError(f"{folder}/drv_leg_g.txt: {side} is not a positive conductance rising with the code")
    v = up["time"]
    if len(v) != len(down["time"]) or np.any(np.abs(v - down["time"]) > 1e-9):
        raise ModelError(f"{folder}: the pull-up and pull-down sweeps are not on one grid")
    if len(v) < 3 or abs(v[0]) > 1e-9:
        raise ModelError(f"{folder}/drv_leg_iv_pu.txt: the sweep does not start at 0 V")
    dv = float(v[1] - v[0])
    if dv <= 0 or np.any(np.abs(np.diff(v) - dv) > 1e-6 * dv) or v[-1] < vddq - 0.5 * dv:
        raise ModelError(f"{folder}/drv_leg_iv_pu.txt: the sweep is not even steps from 0 to VDDQ = {vddq} V")
    i_pu, i_pd = up["i_pu"], down["i_pd"]
    half = vddq / 2
    if not np.interp(half, v, i_pu) > 0 or not np.interp(half, v, i_pd) < 0:
        raise ModelError(f"{folder}: the code-24 sweeps do not source (PU) and sink (PD) at VDDQ/2")
    return {"g_pu": g["gu"], "g_pd": g["gd"], "dv": dv, "iv_pu": i_pu, "iv_pd": i_pd}


def parameters(corner, legs, cmp):
    """The model's parameter rows [(name, index, value)] at one corner.

    corner: corner_params(); legs: leg_tables(); cmp: {'t_dec_ns', 't_outp_ps', 'tau_p_ns', 'tau_n_ns'}
    (tdcmp_decide_ns_1mv, tdcmp_clkcn_after_outp_ps, path_tau_p_ns, path_tau_n_ns).
    """
    for key in ("t_dec_ns", "t_outp_ps", "tau_p_ns", "tau_n_ns"):
        if key not in cmp:
            raise ModelError(f"the comparator's {key} is missing")
        value = number(cmp[key], key)
        if value <= 0 and key != "t_outp_ps" or value < 0:
            raise ModelError(f"the comparator's {key} = {value} is out of range")
    if not cmp["t_outp_ps"] < 1e3 * cmp["t_dec_ns"]:
        raise ModelError("clk_cn after outp is longer than the decision time")
    scaled = {}
    for key, value in DESIGN.items():
        if key in BY_CFAC:
            value *= corner["cfac"]
        elif key in BY_RFAC:
            value *= corner["rfac"]
        scaled[key] = value
    c_f = scaled.pop("cmp_c_filter_f") + scaled.pop("cmp_c_gates_f")
    rows = [("vddq", 0, corner["vddq"]), ("rzq", 0, corner["rzq"])]
    rows += [(key, 0, value) for key, value in scaled.items()]
    rows += [("cmp_c_f", 0, c_f), ("cmp_t_dec_ns", 0, cmp["t_dec_ns"]), ("cmp_t_outp_ps", 0, cmp["t_outp_ps"]),
             ("cmp_r_p_ohm", 0, cmp["tau_p_ns"] * 1e-9 / c_f), ("cmp_r_n_ohm", 0, cmp["tau_n_ns"] * 1e-9 / c_f)]
    code_pu, code_pd = aggressor_codes(legs)
    rows += [("aggr_code_pu", 0, code_pu), ("aggr_code_pd", 0, code_pd)]
    rows += [("leg_g_pu", k, g) for k, g in enumerate(legs["g_pu"])]
    rows += [("leg_g_pd", k, g) for k, g in enumerate(legs["g_pd"])]
    rows += [("leg_iv_dv", 0, legs["dv"])]
    rows += [("leg_iv_pu", k, i) for k, i in enumerate(legs["iv_pu"])]
    rows += [("leg_iv_pd", k, i) for k, i in enumerate(legs["iv_pd"])]
    return rows


def aggressor_codes(legs, r_leg=240.0):
    """(PU code, PD code) whose measured leg conductance is nearest 1 / r_leg (a driver of six legs at 40 ohm)."""
    return tuple(int(np.argmin(np.abs(np.asarray(legs[side]) - 1 / r_leg))) for side in ("g_pu", "g_pd"))


def write_parameters(path, rows, note=""):
    """Write the rows as the ZQ model's parameter file (lofzq.model_param); returns its path."""
    return model_param.write_parameters(path, rows, "zq_model.txt: parameters of the ZQ real-number model "
                                        "(model/), written by lofzq/zq_model.py", note)


# ---- compiling and running ----

def model_sources():
    """The logic, every ZQ block of model/ (zq_*.sv, its packages first) and the bench's top, in compile order.
    (model/ holds other models' blocks too, e.g. the read path's rd_*.sv, which need their own package.)"""
    blocks = [path for path in sorted((ROOT / "model").glob("zq_*.sv")) if path not in PACKAGES]
    if not blocks:
        raise ModelError(f"{ROOT / 'model'}: no model blocks")
    for path in RTL + PACKAGES + [TOP]:
        if not path.is_file():
            raise ModelError(f"{path}: missing")
    return RTL + PACKAGES + blocks + [TOP]


def compile_model(folder):
    """iverilog the logic, the model and tb/zqmodel_top.sv into folder/zqmodel.vvp; returns (path, cpu_s)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    out = Path(folder) / VVP_NAME
    if out.exists():
        out.unlink()
    done, cpu_s = _run(["iverilog", "-g2012", "-s", "zqmodel_top", "-o", str(out), *map(str, model_sources())], folder)
    if done.returncode != 0 or not out.is_file():
        raise ModelError(f"iverilog failed on the logic and the model:\n{done.stdout}")
    return out, cpu_s


def calibrate(vvp, params, folder, offset_mv=0.0, phase_ui=0.0, aggressors=True, rzq=None, pin="rzq",
              t_en_ns=20.0, trace=False, log_name=None, minutes=5):
    """One calibration on the model; returns the run's figures (RUN_KEYS) plus 'cpu_s' and 'trace'.

    trace: a list of (time_ns, pd, pu, sel_mid, chop, outp, va, vb, vinp, vinn, vddq, vssq) per decision
    (voltages in mV) when asked for.
    """
    args = ["vvp", "-n", str(vvp), f"+zq_model={params}", f"+offset_mv={offset_mv:.6g}",
            f"+aggr_phase_ui={phase_ui:.9g}", f"+aggr={1 if aggressors else 0}", f"+zq_pin={pin}",
            f"+t_en_ns={t_en_ns:.6g}"]
    if rzq is not None:
        args.append(f"+rzq={rzq:.6g}")
    if trace:
        args.append("+trace")
    done, cpu_s = _run(args, folder, minutes)
    if log_name:
        (Path(folder) / log_name).write_text(" ".join(args) + "\n" + done.stdout)
    if done.returncode != 0:
        raise ModelError(f"vvp exited with {done.returncode}:\n{done.stdout[-2000:]}")
    result = parse_run(done.stdout)
    result["cpu_s"] = cpu_s
    if trace:
        result["trace"] = [tuple(int(w) if 1 <= k <= 5 else float(w) for k, w in enumerate(line.split()[1:]))
                           for line in done.stdout.splitlines() if line.startswith("step ")]
    return result


def parse_run(text):
    """The figures of one model run's output; ModelError unless it ended normally with every figure."""
    if re.search(r"^(ERROR|FATAL|VVP ERROR)|^.*: error:", text, re.M):
        raise ModelError(f"the model run reported an error:\n{text[-2000:]}")
    try:
        values = {key: float(value) for key, value in _FIGURE.findall(text)}
    except ValueError as error:
        raise ModelError(f"a figure of the model run is not a number: {error}") from None
    if values.get("model_done") != 1:
        raise ModelError("the model run did not reach its end (no 'model_done = 1')")
    if missing := [key for key in RUN_KEYS if key not in values]:
        raise ModelError(f"the model run printed no {', '.join(missing)}")
    for key in ("pd_code", "pu_code"):
        if values[key] != int(values[key]) or not 0 <= values[key] <= 63:
            raise ModelError(f"{key} = {values[key]} is not a code")
    return {key: (int(values[key]) if key in ("pd_code", "pu_code", "zq_open", "zq_short", "zq_rail",
                                              "zq_timeout", "steps", "done_seen") else values[key])
            for key in RUN_KEYS}


def _run(args, folder, minutes=5):
    """Run a command in folder with a time limit; returns (CompletedProcess, its own CPU seconds), the CPU
    from the child's wait status (os.wait4), so that runs in parallel threads count only their own."""
    expired = threading.Event()
    log = Path(folder) / f".run_{threading.get_ident()}.out"
    with open(log, "w") as out:
        proc = subprocess.Popen(args, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        timer = threading.Timer(60 * minutes, lambda: (expired.set(), proc.kill()))
        timer.start()
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            timer.cancel()
        proc.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    log.unlink()
    if expired.is_set():
        raise ModelError(f"{' '.join(args[:3])}: no end after {minutes} minutes")
    return subprocess.CompletedProcess(args, proc.returncode, text), usage.ru_utime + usage.ru_stime


# ---- figures over repeated calibrations ----

def code_spread(codes):
    """max - min of a list of codes (LSB)."""
    codes = list(codes)
    if not codes:
        raise MeasureError("code_spread: no codes")
    for code in codes:
        if isinstance(code, bool) or int(code) != code or not 0 <= code <= 63:
            raise MeasureError(f"code_spread: {code!r} is not a code 0..63")
    return int(max(codes) - min(codes))


def farthest(values, target):
    """The value farthest from target (of two as far, the larger)."""
    values = [number(value, "value") for value in values]
    if not values:
        raise MeasureError("farthest: no values")
    target = number(target, "target")
    return max(values, key=lambda value: (abs(value - target), value))


def worst_mismatch_pct(pairs):
    """The largest 100 |r_pu - r_pd| / r_pd over (r_pu, r_pd) pairs."""
    pairs = list(pairs)
    if not pairs:
        raise MeasureError("worst_mismatch_pct: no impedance pairs")
    return max(mismatch_pct(r_pu, r_pd) for r_pu, r_pd in pairs)


# ---- the model beside the transistor loop (bench zq) ----

# The decks that the model's parameters come from (tb/zqmodel.py runs the same three), by the key that ends
# their run folders' names in measure().
DECKS = {"drv_leg": "tb/blocks/drv_leg.sp", "tdcmp": "tb/blocks/tdcmp.sp", "path": "tb/zqmodel_path.sp"}
FLAGS = ("zq_open", "zq_short", "zq_rail", "zq_timeout")


def comparator_figures(tdcmp, path):
    """parameters()'s comparator entries from the figures that tb/blocks/tdcmp.sp (tdcmp) and
    tb/zqmodel_path.sp (path) printed.

    ModelError when a figure is missing or not a number, and when the transistor comparator decided
    wrongly at 1 or 2 mV (tdcmp_ok_1mv or tdcmp_chop_ok not 1): the model would stand for a comparator
    that does not work.
    """
    need = {"t_dec_ns": (tdcmp, "tdcmp_decide_ns_1mv"), "t_outp_ps": (tdcmp, "tdcmp_clkcn_after_outp_ps"),
            "tau_p_ns": (path, "path_tau_p_ns"), "tau_n_ns": (path, "path_tau_n_ns")}
    checks = [(tdcmp, "tdcmp_ok_1mv"), (tdcmp, "tdcmp_chop_ok")]
    if missing := [figure for source, figure in list(need.values()) + checks if figure not in source]:
        raise ModelError(f"the comparator's decks printed no {', '.join(missing)}")
    for source, figure in checks:
        if source[figure] != 1:
            raise ModelError(f"{figure} = {source[figure]}: the transistor comparator decided wrongly at 1 or 2 mV, "
                             "and the model would stand for a comparator that does not work")
    try:
        return {key: number(source[figure], figure) for key, (source, figure) in need.items()}
    except MeasureError as error:
        raise ModelError(str(error)) from None


def measure(folder, header, prefix, note=""):
    """Run the model's decks (DECKS) at signoff's corner, each in a folder of its own under $SIGNOFF_DIR
    named prefix + its key, and write the model's parameter file into folder.

    Returns (the parameter file's path, the decks' ngspice CPU seconds, {key: the deck's figures}). A deck
    that fails raises lofzq.run.RunError; missing or wrong figures or tables raise ModelError.
    """
    values, folders, cpu = {}, {}, 0.0
    for key, deck in DECKS.items():
        values[key], folders[key], cpu_s = run_deck(deck, prefix + key)
        cpu += cpu_s
    path = model_parameters(folder, header, folders["drv_leg"], values["tdcmp"], values["path"],
                            note or f"corner files {header}; decks in {folders['drv_leg'].parent}/{prefix}*")
    return path, cpu, values


def model_parameters(folder, header, drv_leg_folder, tdcmp, path, note):
    """Write the model's parameter file into folder from what the decks of DECKS gave at the corner:
    drv_leg_folder (tb/blocks/drv_leg.sp's run folder, its tables), tdcmp and path (the figures that
    tb/blocks/tdcmp.sp and tb/zqmodel_path.sp printed). Returns its path; ModelError as parameters()
    and comparator_figures() raise it."""
    corner = corner_params(header)
    legs = leg_tables(drv_leg_folder, corner["vddq"])
    rows = parameters(corner, legs, comparator_figures(tdcmp, path))
    return write_parameters(Path(folder) / PARAM_NAME, rows, note)


def aggr_phase_ui(edge_centre_ns, delay_ns, ui_ns, n_bits=127):
    """The model's aggr_phase_ui (model/zq_aggr.sv) that puts its pattern where another source of the same
    bits has it, delay_ns later.

    The other source's edge into bit k is centred at (k - 1/2) ui + edge_centre_ns (tb/zq.py's gate
    drive); the model's at (k - phase) ui. The model's pattern at time t is the other's at t + delay_ns
    when (k - phase) ui = (k - 1/2) ui + edge_centre_ns - delay_ns:

        phase = 1/2 - (edge_centre_ns - delay_ns) / ui,   modulo n_bits
    """
    ui_ns = number(ui_ns, "ui_ns")
    if ui_ns <= 0:
        raise MeasureError(f"aggr_phase_ui: a UI of {ui_ns} ns")
    phase = 0.5 - (number(edge_centre_ns, "edge_centre_ns") - number(delay_ns, "delay_ns")) / ui_ns
    return phase % n_bits


def _flag(result, key):
    if key not in result:
        raise MeasureError(f"no {key} among the loop's figures")
    value = result[key]
    if isinstance(value, bool) or value not in (0, 1):
        raise MeasureError(f"{key} = {value!r} is not a flag (0 or 1)")
    return int(value)


def flag_differences(transistor, model):
    """The flags (FLAGS, in that order) on which two loops' ends differ; MeasureError when a flag is
    missing from either or is not 0 or 1."""
    return [key for key in FLAGS if _flag(transistor, key) != _flag(model, key)]


def ended_with_codes(result):
    """True when the loop's codes loaded: no open, short or time-out flag (zq_rail's codes load)."""
    return not any(_flag(result, key) for key in ("zq_open", "zq_short", "zq_timeout"))


def _code(result, key):
    if key not in result:
        raise MeasureError(f"no {key} among the loop's figures")
    value = result[key]
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
            or value != int(value) or not 0 <= value <= 63:
        raise MeasureError(f"{key} = {value!r} is not a code 0..63")
    return int(value)


def code_error_lsb(transistor, model):
    """The largest |transistor - model| of the final codes, PD or PU (LSB); MeasureError unless both
    loops hold codes 0..63."""
    return max(abs(_code(transistor, key) - _code(model, key)) for key in ("pd_code", "pu_code"))


def model_steps(trace, steps):
    """[(step, pd, pu), ...] from calibrate()'s trace (a line per decision, the codes judged in it), step 1
    first; ModelError unless it holds the run's `steps` decisions."""
    if len(trace) != steps or not trace:
        raise ModelError(f"the model's trace holds {len(trace)} decisions, the run counted {steps}")
    rows = []
    for step, line in enumerate(trace, start=1):
        pd, pu = line[1], line[2]
        for value in (pd, pu):
            if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 63:
                raise ModelError(f"the model's trace, decision {step}: {value!r} is not a code")
        rows.append((step, pd, pu))
    return rows


def write_steps(path, figures, steps):
    """A loop's codes step by step as a zq_steps.txt: a header '# key=value ...' (values without spaces),
    then 'step pd pu' a line. Returns the path."""
    path = Path(path)
    words = []
    for key, value in figures.items():
        text = f"{value:.4g}" if isinstance(value, float) else str(value)
        if not re.fullmatch(r"[A-Za-z_]\w*", key) or not text or re.search(r"[\s=]", text):
            raise ModelError(f"{path}: the figure {key!r} = {text!r} does not fit a zq_steps.txt header")
        words.append(f"{key}={text}")
    if not steps:
        raise ModelError(f"{path}: no steps to write")
    path.write_text(f"# {' '.join(words)}\n" + "".join(f"{s} {pd} {pu}\n" for s, pd, pu in steps))
    return path


def read_steps(path):
    """(figures {key: text}, [(step, pd, pu), ...]) of a zq_steps.txt.

    ModelError when the file is missing, has no header line, or a step line is not three whole numbers,
    the steps do not count 1, 2, 3, ..., a code lies outside 0..63, or there is no step.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][0] != "#":
        raise ModelError(f"{path}: no header line of figures")
    figures = {}
    for word in lines[0][1:]:
        key, sep, value = word.partition("=")
        if not sep or not key or not value:
            raise ModelError(f"{path}: header word {word!r} is not key=value")
        figures[key] = value
    rows = []
    for count, words in enumerate(lines[1:], start=1):
        try:
            if len(words) != 3:
                raise ValueError
            row = tuple(int(word) for word in words)
        except ValueError:
            raise ModelError(f"{path}: step line {count} {' '.join(words)!r} is not 'step pd pu'") from None
        if row[0] != count or not (0 <= row[1] <= 63 and 0 <= row[2] <= 63):
            raise ModelError(f"{path}: step line {count} {' '.join(words)!r}: steps must count 1, 2, 3, ... "
                             "and codes lie in 0..63")
        rows.append(row)
    if not rows:
        raise ModelError(f"{path}: no steps")
    return figures, rows
