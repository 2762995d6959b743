"""Bench zq: the ZQ loops closed on the transistor comparator and replicas under 15 switching aggressors,
beside the same logic on the real-number model at the same corner."""

import math
import os
from concurrent.futures import ThreadPoolExecutor
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lofzq import zq_model  # noqa: E402
from lofzq.edges import MeasureError  # noqa: E402
from lofzq.prbs import prbs7  # noqa: E402
from lofzq.run import RunError, corner_files, run_deck, work_dir  # noqa: E402
from lofzq.waves import WaveError, read_wrdata  # noqa: E402
from lofzq.zq_trace import step_trace  # noqa: E402

DECK = ROOT / "tb" / "zq.sp"
RTL = [ROOT / "rtl" / name for name in ("zq_cnt.sv", "zq_fsm.sv", "zq_top.sv")]
OPEN_OHM = 1e9      # an open ZQ pin
MINUTES = 120       # one run's wall-clock limit (a hang only): runs A and B side by side, and a repeated run B
                    # after them, inside the bench's 170 minutes (signoff/lofzq.toml)


AGGR_BEGIN = "* ---- aggressor: begin"
AGGR_END = "* ---- aggressor: end ----\n"
AGGR_FILE = "zq_aggr.sp"  # the aggressor's gate drive, written into the run's folder; tb/zq.sp includes it
UI_NS = 0.125             # 8 Gb/s
EDGE_NS = 0.020           # 20-80 % of the gate drive's edges: a pre-driver's (spice/predrv.sp: within 20 ps)
AGGR_PRBS_STATE = 0x7E    # fixed: the sequence that the bench's XSPICE flip-flops sent (register 1000000)
EDGE_CENTRE_NS = 0.01665  # the edge into bit k is centred this long after the bit's start, (k - 0.5) UI

# The model beside the transistor loop runs the same logic, RZQ and aggressor pattern. Both logics take
# their first step on the word clock's rising edge at 11 ns: tb/zq.sp raises its enable at 10 ns, and
# tb/zqmodel_top.sv raises zq_en on the first falling clock edge after MODEL_T_EN_NS. tb/zq.sp's logic
# outputs reach the analog LOGIC_OUT_NS after the clock edge (d_cosim's 100 ps, then half the dac bridge's
# 33 ps ramp), so MODEL_PHASE_UI puts the model's pattern that much ahead, and each step meets the same bit
# of the PRBS7 in both. No offset is injected into the model; the transistor comparator has its own.
LOGIC_OUT_NS = 0.100 + 0.033 / 2
MODEL_T_EN_NS = 9.5
MODEL_PHASE_UI = zq_model.aggr_phase_ui(EDGE_CENTRE_NS, LOGIC_OUT_NS, UI_NS)


def gate_drive(bits, ui_ns=UI_NS, edge_ns=EDGE_NS, on_ns=None):
    """The text of zq_aggr.sp: the aggressor leg's gate drive, the periodic pattern `bits` at one bit
    per ui_ns, as two complementary behavioural sources (bench only) from 0 to aggr x vdd.

    on_ns: None, the aggressors switch from t = 0; or a time (ns) about which both gate lines rise from 0
    (the leg off on both sides: no current) to the pattern, as w(t) = 0.5 (1 + tanh((t - on_ns) / 2 ns)).

    Each edge is 0.5 (1 + tanh((t - t_k) / tau)), smooth like a pre-driver's output, with
    tau = edge_ns / (2 atanh 0.6) for its 20-80 % time; bit k lasts from (k - 0.5) ui to (k + 0.5) ui
    and the edge into it is centred 16.65 ps after its start (the middle of the 33 ps linear ramps
    that the bench's XSPICE source had). The pattern repeats on a time node (aggr_t, ns within the
    period) that wraps in the middle of the pattern's longest run, where every tanh term is flat to
    1e-20 (the nearest edge is more than 25 tau away). The sources set no breakpoints.
    """
    n = len(bits)
    period = n * ui_ns
    tau = edge_ns / (2 * math.atanh(0.6))
    runs = []  # (length, first bit) of each run of equal bits
    for first in range(n):
        if bits[first] != bits[first - 1]:
            length = 1
            while bits[(first + length) % n] == bits[first]:
                length += 1
            runs.append((length, first))
    longest, first = max(runs)
    # pattern time: bit k from (k - 0.5) ui to (k + 0.5) ui; aggr_t is 0 in the middle of the longest run
    wrap = (first + (longest - 1) / 2) * ui_ns
    edges = sorted((((k - 0.5) * ui_ns + EDGE_CENTRE_NS - wrap) % period, bits[k] - bits[k - 1])
                   for k in range(n) if bits[k] != bits[k - 1])
    terms = [f"{'+' if rise > 0 else '-'} 0.5*(1+tanh((v(aggr_t)-{centre:.5f})/{tau:.6f}))" for centre, rise in edges]
    lines = [" ".join(terms[i:i + 4]) for i in range(0, len(terms), 4)]
    lines[0] = f"{bits[first]} {lines[0]}"
    shift = period - wrap
    window = "" if on_ns is None else f"*0.5*(1+tanh((time*1e9-{on_ns:.4f})/2))"
    return (f"* {AGGR_FILE}: the aggressor's gate drive, written by tb/zq.py for this run (bench only).\n"
            f"* PRBS7 (x^7 + x^6 + 1) at {1 / ui_ns:g} Gb/s, period {period:g} ns; edges 0.5 (1 + tanh), "
            f"{edge_ns * 1e3:g} ps 20-80 %, tau {tau * 1e3:.2f} ps.\n"
            f"* aggr_t: time within the period in ns, 0 in the middle of the run of {longest} '{bits[first]}'s\n"
            f"Baggr_t aggr_t 0 V = (time*1e9+{shift:g}) - {period:g}*floor((time*1e9+{shift:g})/{period:g})\n"
            f"* pull-up gates (ain) and pull-down gates (ainb), 0 to aggr x vdd\n"
            + ("" if on_ns is None else f"* switched on about {on_ns:.4f} ns (w(t), 2 ns)\n")
            + f"Bain ain_g 0 V = {{aggr*vdd}}{window}*({lines[0]}\n"
            + "".join(f"+ {line}\n" for line in lines[1:])
            + "+ )\n"
            f"Bainb ainb_g 0 V = {{aggr*vdd}}{window} - v(ain_g)\n")


def deck_text(aggressor=True):
    """tb/zq.sp, without the aggressor's section when the aggressors are off (its leg, copies and gate
    drive would still cost time steps)."""
    text = DECK.read_text()
    if not aggressor:
        begin, end = text.find(AGGR_BEGIN), text.find(AGGR_END)
        if begin < 0 or end < begin:
            raise RunError("tb/zq.sp: the aggressor's section is not marked")
        text = text[:begin] + text[end + len(AGGR_END):]
    return text


REPLAY_TOP = ROOT / "tb" / "zq_replay.sv"   # bench-only wrapper of zq_top (decision replay and log)
STOP_MID = "* @stop_mid@"                    # tb/zq.sp's place for the pull-down run's second stop
AGGR_LEAD_NS = 60.0   # the pull-up run's aggressors start this long before its pull-up loop (package settled)


def compile_logic(folder):
    """Icarus's image of the logic inside tb/zq_replay.sv, as ./zq_top.vvp in the run's folder (ngspice
    lowers path case)."""
    if shutil.which("iverilog") is None:
        raise RunError("iverilog is not installed")
    out = folder / "zq_top.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "zq_replay", "-o", str(out), str(REPLAY_TOP), *map(str, RTL)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not out.is_file():
        raise RunError(f"iverilog failed on the ZQ logic:\n{done.stdout}{done.stderr}")


def read_decisions(path):
    """[(time_ns, outp, sel_mid, pd, pu, source), ...] from a run's decisions.txt (tb/zq_replay.sv);
    RunError for a missing file or a line that does not read."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        try:
            if len(words) != 6 or words[5] not in ("r", "t"):
                raise ValueError
            row = (float(words[0]), int(words[1]), int(words[2]), int(words[3]), int(words[4]), words[5])
            if row[1] not in (0, 1) or row[2] not in (0, 1) or not (0 <= row[3] <= 63 and 0 <= row[4] <= 63):
                raise ValueError
        except ValueError:
            raise RunError(f"{path}: line {number} is not 'time outp sel_mid pd pu r|t': {line!r}") from None
        rows.append(row)
    return rows


def calibrate(name, aggressor=True, rzq=None, stop_at_mid=False, replay=None, aggr_on_ns=None, meas_from_ns=None):
    """One transistor run of the ZQ loops at signoff's corner, in folder `name`; returns a dict of its results.

    aggressor: the 15 drivers switch (True) or stay off. rzq: ohms, or None for the corner's.
    stop_at_mid: the run also stops when sel_mid rises (the pull-down loop done: calibrate_split's run A).
    replay: decisions (0/1) that the logic takes instead of the comparator's until the pull-up loop starts
    (tb/zq_replay.sv; run B). aggr_on_ns: the aggressors switch on about then (gate_drive). meas_from_ns:
    the bounce is measured from then.
    Keys: pd_code, pu_code (staged), live_pd_code, live_pu_code (at the replicas when the run stopped), done,
    cal_us (None unless done), t_en_ns, t_mid_ns (sel_mid's first rise, or None), t_end_ns, zq_open,
    zq_short, zq_rail, zq_timeout, open_us (None unless zq_open), vddq_bounce_mv, cpu_s, trace =
    [(step, pd, pu), ...] (the codes judged in each comparator step, from the 1 ns trace) and decisions
    (read_decisions of the run's decisions.txt).
    """
    corner_files()
    folder = work_dir(name)
    compile_logic(folder)
    if aggressor:
        (folder / AGGR_FILE).write_text(gate_drive([int(bit) for bit in prbs7(127, state=AGGR_PRBS_STATE)],
                                                   on_ns=aggr_on_ns))
    replay_file = folder / "replay.txt"
    if replay:
        replay_file.write_text("".join(f"{int(bit)}\n" for bit in replay))
    elif replay_file.exists():
        replay_file.unlink()
    params = {"aggr": 1 if aggressor else 0}
    if rzq is not None:
        params["rzq"] = rzq
    if meas_from_ns is not None:
        params["t_meas"] = f"{meas_from_ns:.4f}n"
    text = deck_text(aggressor)
    if stop_at_mid:
        if STOP_MID not in text:
            raise RunError("tb/zq.sp: no place marked for the stop at sel_mid")
        text = text.replace(STOP_MID, "stop when v(selmid) > 0.6")
    values, folder, cpu_s = run_deck("tb/zq.sp", name, params=params, minutes=MINUTES, text=text)
    for key in ("pd_code", "pu_code", "live_pd_code", "live_pu_code", "done", "zq_open", "zq_short", "zq_rail",
                "zq_timeout", "t_en", "t_end", "vddq_bounce_mv"):
        if key not in values:
            raise RunError(f"{folder}/run.log: the deck printed no {key}")
    if values["done"] and "cal_us" not in values:
        raise RunError(f"{folder}/run.log: done rose but the deck printed no cal_us")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        waves = read_wrdata(folder / "zq_trace.txt")
        ended = waves["time"] <= values["t_end"]
        if ended.sum() < 2:
            raise RunError(f"{folder}/zq_trace.txt: no samples before the run stopped")
        time = waves["time"][ended]
        pick = lambda name: waves[f"v({name})"][ended]  # noqa: E731
        trace = step_trace(time, pick("stepclk_q"), [pick(f"pd{k}") for k in range(6)],
                           [pick(f"pu{k}") for k in range(6)], vdd)
        open_us = None
        if values["zq_open"]:
            # measured in the deck: the flag rises with done, after the trace's last 1 ns sample
            if "open_us" not in values:
                raise RunError(f"{folder}/run.log: zq_open was printed but no open_us")
            open_us = values["open_us"]
    except (WaveError, MeasureError, KeyError) as error:
        raise RunError(f"{folder}: the trace does not read: {error}") from None
    result = {
        "pd_code": int(values["pd_code"]), "pu_code": int(values["pu_code"]),
        "live_pd_code": int(values["live_pd_code"]), "live_pu_code": int(values["live_pu_code"]),
        "done": int(values["done"]), "cal_us": values.get("cal_us") if values["done"] else None,
        "t_en_ns": values["t_en"] * 1e9, "t_end_ns": values["t_end"] * 1e9,
        "t_mid_ns": values["t_mid"] * 1e9 if "t_mid" in values else None,
        "zq_open": int(values["zq_open"]), "zq_short": int(values["zq_short"]), "zq_rail": int(values["zq_rail"]),
        "zq_timeout": int(values["zq_timeout"]), "open_us": open_us, "vddq_bounce_mv": values["vddq_bounce_mv"],
        "cpu_s": cpu_s, "trace": trace, "decisions": read_decisions(folder / "decisions.txt"),
    }
    if result["done"]:
        # the steps for tb/plot_zq.py: a header of figures, then 'step pd pu' a line
        figures = {key: result[key] for key in ("pd_code", "pu_code", "cal_us", "zq_open", "zq_short", "zq_rail",
                                                "open_us", "vddq_bounce_mv") if result[key] is not None}
        figures |= run_labels("schematic", rzq)
        write_steps(folder / "zq_steps.txt", figures, trace)
    return result


def calibrate_split(name, model, aggressor=True, rzq=None):
    """The calibration in two transistor runs side by side, for the bench's wall time.

    Run A (folder NAME_pd): the whole deck from enable, stopped when sel_mid rises: the pull-down loop on
    the transistor comparator under the aggressors; its code is the live PD code then.
    Run B (folder NAME_pu): the same deck, whose logic takes the model's decisions (model['trace'], this
    corner's model calibration with the same logic, RZQ and aggressor pattern) until sel_mid rises, with the
    aggressors off until AGGR_LEAD_NS before the model's pull-up loop starts, so that the pull-down loop
    costs little; from the pull-up loop on, the transistor comparator decides, under the aggressors, to done.
    The pull-up loop must start from the pull-down code that the transistors found: when run B's replayed
    pull-down code differs from run A's, run B is repeated (NAME_pu2) replaying run A's own decisions, after
    run A. When run A ends with done (an open or shorted pin, a time-out), run A is the calibration.
    A full run's LFSR state at the pull-up loop's start follows the pull-down loop's step count; run B's
    follows the replayed loop's, which may differ by a few steps: the pull-up loop then draws other gaps
    (every LFSR state is one that a calibration can start its pull-up loop in; see rtl/zq_fsm.sv).
    Returns calibrate()'s keys for the whole calibration: pd_code (run A's), pu_code, flags and done from
    the run that ended it, cal_us = run A's enable to sel_mid + run B's sel_mid to done, vddq_bounce_mv
    the larger of the two runs' (each over its loop), trace (run A's steps, then run B's from its pull-up
    loop on, from the logic's decision log), cpu_s (all runs); and split = {cpu_pd_s, cpu_pu_s, ns_pd,
    ns_pu (simulated ns of each), replayed, rerun}.
    """
    replay = [line[5] for line in model["trace"]]
    mids = [line[0] for line in model["trace"] if line[3] == 1]
    if not mids:
        raise RunError("the model's calibration never started its pull-up loop: the split needs it")
    on_ns = mids[0] - AGGR_LEAD_NS
    with ThreadPoolExecutor(max_workers=2) as pool:
        run_a = pool.submit(calibrate, f"{name}_pd", aggressor, rzq, stop_at_mid=True)
        run_b = pool.submit(calibrate, f"{name}_pu", aggressor, rzq, replay=replay, aggr_on_ns=on_ns,
                            meas_from_ns=mids[0] - AGGR_LEAD_NS / 2)
        a, b = run_a.result(), run_b.result()
    cpu_pu, ns_pu = b["cpu_s"], b["t_end_ns"]
    if a["done"] or a["t_mid_ns"] is None:
        a["split"] = {"cpu_pd_s": a["cpu_s"], "cpu_pu_s": cpu_pu, "ns_pd": a["t_end_ns"], "ns_pu": ns_pu,
                      "replayed": 0, "rerun": 0}
        a["cpu_s"] += cpu_pu
        return a
    rerun = 0
    if b["pd_code"] != a["live_pd_code"] or b["t_mid_ns"] is None:
        rerun = 1
        replay = [line[1] for line in a["decisions"]]
        b = calibrate(f"{name}_pu2", aggressor, rzq, replay=replay, aggr_on_ns=a["t_mid_ns"] - AGGR_LEAD_NS,
                      meas_from_ns=a["t_mid_ns"] - AGGR_LEAD_NS / 2)
        cpu_pu += b["cpu_s"]
        ns_pu += b["t_end_ns"]
        if b["pd_code"] != a["live_pd_code"]:
            raise RunError(f"run B replayed run A's pull-down decisions to code {b['pd_code']}, run A's code is "
                           f"{a['live_pd_code']}")
    if not b["done"]:
        raise RunError(f"{name}_pu: the pull-up run stopped without done")
    replayed = sum(1 for line in b["decisions"] if line[5] == "r")
    pu_steps = [line for line in b["decisions"] if line[5] == "t"]
    trace = [(k, line[3], line[4]) for k, line in enumerate([*a["decisions"], *pu_steps], start=1)]
    cal_us = (a["t_mid_ns"] - a["t_en_ns"]) * 1e-3 + (b["t_en_ns"] * 1e-3 + b["cal_us"] - b["t_mid_ns"] * 1e-3)
    result = {key: b[key] for key in ("pd_code", "pu_code", "done", "zq_open", "zq_short", "zq_rail", "zq_timeout",
                                      "open_us")}
    result |= {"pd_code": a["live_pd_code"], "live_pd_code": b["live_pd_code"], "live_pu_code": b["live_pu_code"],
               "cal_us": cal_us, "t_en_ns": a["t_en_ns"], "t_mid_ns": a["t_mid_ns"], "t_end_ns": None,
               "vddq_bounce_mv": max(a["vddq_bounce_mv"], b["vddq_bounce_mv"]), "cpu_s": a["cpu_s"] + cpu_pu,
               "trace": trace, "decisions": [*a["decisions"], *pu_steps],
               "split": {"cpu_pd_s": a["cpu_s"], "cpu_pu_s": cpu_pu, "ns_pd": a["t_end_ns"], "ns_pu": ns_pu,
                         "replayed": replayed, "rerun": rerun}}
    figures = {key: result[key] for key in ("pd_code", "pu_code", "cal_us", "zq_open", "zq_short", "zq_rail",
                                            "open_us", "vddq_bounce_mv") if result[key] is not None}
    figures |= {"split": 1, **run_labels("schematic", rzq)}
    write_steps(work_dir(name) / "zq_steps.txt", figures, trace)
    return result


def compare_loops(transistor, model):
    """code_error_lsb of the transistor loop against the model's: the larger |difference| of the final PD and
    PU codes. It holds for an open or shorted pin too, where both loops keep their staged codes.

    RunError when the two end with different flags (zq_model.FLAGS), which no code error can stand for, and
    for a code or flag missing or garbled on either side.
    """
    try:
        differ = zq_model.flag_differences(transistor, model)
        if differ:
            raise RunError("the model and the transistors end with different flags: " + ", ".join(
                f"{key} {transistor[key]} (transistors) against {model[key]} (model)" for key in differ))
        return zq_model.code_error_lsb(transistor, model)
    except MeasureError as error:
        raise RunError(f"the two loops do not compare: {error}") from None


def cpu_per_ns(cpu_s, sim_ns):
    """CPU seconds per simulated ns of a run; RunError for a run with no simulated time or CPU figure."""
    if not isinstance(sim_ns, (int, float)) or not isinstance(cpu_s, (int, float)) or not sim_ns > 0 or not cpu_s >= 0:
        raise RunError(f"no CPU per ns from {cpu_s!r} CPU-s over {sim_ns!r} ns")
    return cpu_s / sim_ns


def run_labels(source, rzq):
    """The labels of a zq_steps.txt's header: source (schematic or model), corner, the run's folder (from the
    project's root where it lies inside it) and RZQ (ohms, or 'open')."""
    corner = os.environ.get("SIGNOFF_CORNER", "").strip()
    if not corner:
        raise RunError("SIGNOFF_CORNER is not set: run the bench through signoff")
    run = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run")).resolve()
    run = run.relative_to(ROOT) if run.is_relative_to(ROOT) else run
    if rzq is None:
        header, _ = corner_files()
        rzq = zq_model.corner_params(header)["rzq"]
    return {"source": source, "corner": corner, "run": str(run), "rzq": "open" if rzq >= OPEN_OHM else f"{rzq:g}"}


def write_steps(path, figures, steps):
    try:
        zq_model.write_steps(path, figures, steps)
    except zq_model.ModelError as error:
        raise RunError(str(error)) from None


def model_calibration(name, aggressor=True, rzq=None):
    """The same calibration on the real-number model at signoff's corner; returns a dict of its results.

    In folders of their own under $SIGNOFF_DIR: the model's decks (tb/blocks/drv_leg.sp, tb/blocks/tdcmp.sp,
    tb/zqmodel_path.sp) in NAME_model_drv_leg, NAME_model_tdcmp and NAME_model_path; the parameter file,
    the image (logic, model/*.sv, tb/zqmodel_top.sv), the run's log (zq_model_cal.log, with a 'step' line
    per decision) and zq_steps.txt in NAME_model. The aggressors, RZQ (rzq ohms, None for the corner's,
    OPEN_OHM or more for an open pin) and the timing are tb/zq.sp's (see MODEL_PHASE_UI); no offset.
    Keys: lofzq.zq_model.RUN_KEYS, cpu_s (decks, compile and run) and steps_trace [(step, pd, pu), ...].
    """
    header, _ = corner_files()
    folder = work_dir(f"{name}_model")
    pin_open = rzq is not None and rzq >= OPEN_OHM
    try:
        params, cpu_decks, _ = zq_model.measure(folder, header, f"{name}_model_",
                                                note=f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, for bench zq")
        vvp, cpu_compile = zq_model.compile_model(folder)
        result = zq_model.calibrate(vvp, params.name, folder, offset_mv=0.0, phase_ui=MODEL_PHASE_UI,
                                    aggressors=aggressor, rzq=None if pin_open else rzq,
                                    pin="open" if pin_open else "rzq", t_en_ns=MODEL_T_EN_NS, trace=True,
                                    log_name="zq_model_cal.log")
        if not result["done_seen"]:
            raise zq_model.ModelError(f"{folder}/zq_model_cal.log: the model's calibration raised no done within "
                                      "2.5 us of enable")
        steps = zq_model.model_steps(result["trace"], result["steps"])
    except (zq_model.ModelError, MeasureError) as error:
        raise RunError(f"the model's calibration: {error}") from None
    result["cpu_s"] += cpu_decks + cpu_compile
    result["steps_trace"] = steps
    figures = {key: result[key] for key in ("pd_code", "pu_code", "cal_us", "zq_open", "zq_short", "zq_rail")}
    figures |= {"aggr_phase_ui": MODEL_PHASE_UI, **run_labels("model", rzq)}
    write_steps(folder / "zq_steps.txt", figures, steps)
    return result


def main():
    # ZQ_RZQ: ohms or 'open' (default: the corner's); ZQ_AGGR=0: no aggressors; ZQ_WHOLE=1: one run
    pin = os.environ.get("ZQ_RZQ", "").strip().lower()
    if pin not in ("", "open"):
        try:
            rzq = float(pin)
        except ValueError:
            raise RunError(f"ZQ_RZQ={pin!r}: give 'open' or ohms") from None
    else:
        rzq = OPEN_OHM if pin == "open" else None
    aggressor = os.environ.get("ZQ_AGGR", "1").strip() != "0"
    name = "zq_open" if pin == "open" else "zq"
    # the model first: it takes a minute
    model = model_calibration(name, aggressor=aggressor, rzq=rzq)
    # the two loops in two runs side by side, unless the model's calibration ends before the pull-up loop
    # (an open or shorted pin): then one run, as the whole calibration
    whole = os.environ.get("ZQ_WHOLE", "").strip() == "1" or model["zq_open"] or model["zq_short"]
    result = (calibrate(name, aggressor=aggressor, rzq=rzq) if whole
              else calibrate_split(name, model, aggressor=aggressor, rzq=rzq))
    if not result["done"]:
        raise RunError("the transistor calibration ended without done")
    for key in ("pd_code", "pu_code", "cal_us", "zq_open", "zq_short", "zq_rail", "zq_timeout", "vddq_bounce_mv"):
        print(f"{key} = {result[key]:.6g}")
    if result["open_us"] is not None:
        print(f"open_us = {result['open_us']:.6g}")
    print(f"zq_steps = {len(result['trace'])}")
    print(f"zq_aggressors = {15 if aggressor else 0}")
    print(f"zq_cpu_s = {result['cpu_s']:.1f}")
    if "split" not in result:
        print(f"zq_cpu_s_per_ns = {cpu_per_ns(result['cpu_s'], result['t_end_ns']):.3f}")
    if "split" in result:
        split = result["split"]
        print(f"zq_pd_run_cpu_s = {split['cpu_pd_s']:.1f}")
        print(f"zq_pu_run_cpu_s = {split['cpu_pu_s']:.1f}")
        print(f"zq_pd_run_cpu_s_per_ns = {cpu_per_ns(split['cpu_pd_s'], split['ns_pd']):.3f}")
        print(f"zq_pu_run_cpu_s_per_ns = {cpu_per_ns(split['cpu_pu_s'], split['ns_pu']):.3f}")
        print(f"zq_replayed_decisions = {split['replayed']:d}")
        print(f"zq_pu_rerun = {split['rerun']:d}")
    for key in ("pd_code", "pu_code", "zq_open", "zq_short", "zq_rail", "zq_timeout", "steps"):
        print(f"model_{key} = {model[key]:d}")
    print(f"model_cal_us = {model['cal_us']:.6g}")
    print(f"model_aggr_phase_ui = {MODEL_PHASE_UI:.6g}")
    print(f"model_cpu_s = {model['cpu_s']:.1f}")
    print(f"code_error_lsb = {compare_loops(result, model):d}")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"zq bench failed: {error}", file=sys.stderr)
        sys.exit(1)
