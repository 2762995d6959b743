"""The write path's real-number model (model/wr_*.sv) from Python: its parameters measured at the corner,
the model compiled and run, and the write eye at the DRAM's pads.

The model (its equations are in each block's header):
    wr_drv   every lane's driver: six drv_leg legs at the lane's codes (zq_leg: G per code and the code-24
             I-V of tb/blocks/drv_leg.sp), weighted by the pre-driver's share of pull-up s(t), whose edges
             come from the transistor driver at the corner (tb/wrmodel_drv.sp, inverted by share_edges())
    wr_chan  bench/chan3.sp as convolutions with its near- and far-end step responses at the corner
             (tb/wrmodel_chan.sp, turned into kernels by step_kernel())
    wr_pkg   bench/pkg.sp's I/O supply as a discrete-time RLC loaded by every driver's supply current
    wr_dram  the DRAM's pads: 40 ohm to its ground (inside the channel's responses); writes the far ends
and tb/wrmodel_top.sv steps them. Parameter file: one 'name index value' a line (model/model_param.sv reads
it), written into the run's folder; nothing measured is kept between runs or benches.

Two uses:
    full_width()      bench blocks: sixteen lanes on the coupled lines, PRBS7 on each from its own state,
                      three periods of 127 bits; the eye of every lane between two neighbours over the
                      third period, and the worst of them
    lane_eye_model()  bench lane: the lane's own eye run (victim and two neighbours on chan3, the 13 other
                      lanes as one lane of 13 drivers on their plain load, the same bits on the same UIs),
                      for the agreement of the model with the transistor eye (error_pct())

The model holds no noise and no jitter beyond what its blocks give: the bits' edges sit on an ideal grid,
and the eye is the one of the simulated bits (a count, not a rate). The simulator is Verilator (the
convolutions of sixteen lanes are some 10^9 multiply-adds a run: hours in Icarus); a missing Verilator,
a run without 'model_done = 1', a missing figure or wave raises ModelError.
"""

import math
import re
import shutil
from pathlib import Path

import numpy as np

from lofzq import eye as eyemod
from lofzq import model_param, zq_model
from lofzq.edges import MeasureError, crossings, number
from lofzq.prbs import prbs7
from lofzq.waves import WaveError, read_wrdata
from lofzq.zq_model import ModelError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / name for name in ("model_param.sv", "zq_leg.sv", "wr_pkg.sv", "wr_drv.sv", "wr_chan.sv",
                                               "wr_dram.sv")] + [ROOT / "tb" / "wrmodel_top.sv"]
PARAM_NAME = "wr_model.txt"
FAR_NAME = "wr_far.txt"

UI_PS = 125.0          # 8 Gb/s
STEP_PS = 5.0          # the model's step: 25 a UI (the pad's edges take about 20 ps)
TAPS = 500             # kernel taps: 2.5 ns, then each kernel's one-pole tail to its DC value
EDGE_PS = 250.0        # the driver's edge tables span 250 ps from the input's crossing
LEGS = 6               # drv_leg legs in spice/drv.sp
N_LANES = 16
PERIOD = 127           # PRBS7
STATES = [1 + (5 + 23 * lane) % 127 for lane in range(N_LANES)]   # a register state of its own per lane
CHAN_KEYS = {"zn_11": "v(na1)", "zn_21": "v(na2)", "zn_31": "v(na3)", "zn_12": "v(nb1)", "zn_22": "v(nb2)",
             "zf_11": "v(fa1)", "zf_21": "v(fa2)", "zf_31": "v(fa3)", "zf_12": "v(fb1)", "zf_22": "v(fb2)"}
EYE_DELAY_PS = 300.0   # where a full-width eye's grid is first sought: the driver (~40 ps) and chan3 (257 ps)
STEP_A = 1e-3          # tb/wrmodel_chan.sp's current step, A
STEP_RAMP_S = 1e-12    # its ramp: the step's middle is half of it late
LOAD_OHM, LOAD_C_F = 40.0, 200e-15   # a lane's plain load (the lane's 13 aggressors), C x cfac
DRV_EDGES = {"rise": (0.8e-9, 1.8e-9), "fall": (1.3e-9, 2.3e-9)}   # tb/wrmodel_drv.sp's input ramps' centres
DESIGN_PKG = ("pkg_l_h", "pkg_r_ohm", "pkg_cdie_f", "pkg_rdie_ohm")   # from lofzq.zq_model.DESIGN


# ---- the channel's kernels ----

def step_kernel(time, response, s_dc, h, taps, late=0.0):
    """The kernel of a step response (V per A of step) at the model's step h (s).

    time, response: the response to a unit step that starts `late` s after time 0. s_dc: its final (DC)
    value. Returns (a, tail_a, tail_r): a[j] = S((j + 1) h) - S(j h) for j < taps, and the tail
    tail_a r^(j - taps) for j >= taps that carries the kernel's sum to s_dc: tail_a = (s_dc - S(taps h)) (1 - r),
    r = 1 - a_taps / (s_dc - S(taps h)) when that lies in 0..1, else exp(-h / 1 ns).
    MeasureError when the response does not reach (taps + 1) h or is not finite.
    """
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    h, s_dc, late = number(h, "h"), number(s_dc, "s_dc"), number(late, "late")
    if h <= 0 or taps < 2:
        raise MeasureError(f"step_kernel: step {h} s, {taps} taps")
    if time.shape != response.shape or time.ndim != 1 or time.size < 3 or not np.all(np.isfinite(response)):
        raise MeasureError("step_kernel: the response is not a finite wave on its time axis")
    if time[-1] < (taps + 1) * h + late:
        raise MeasureError(f"step_kernel: the response ends at {time[-1]:.4g} s, before {(taps + 1) * h + late:.4g} s")
    s = np.interp(np.arange(taps + 2) * h + late, time, response)
    s[0] = 0.0
    a = np.diff(s)
    rest, a_next = s_dc - s[taps], a[taps]
    ratio = a_next / rest if rest != 0 else -1.0
    r = 1.0 - ratio if 0.0 < ratio < 1.0 else math.exp(-h / 1e-9)
    return a[:taps], rest * (1.0 - r), r


def load_kernel(r_ohm, c_f, h, taps):
    """The kernel of a plain load, r_ohm parallel c_f: S(t) = r (1 - exp(-t / (r c))), no tail."""
    tau = number(r_ohm, "r_ohm") * number(c_f, "c_f")
    if r_ohm <= 0 or c_f <= 0:
        raise MeasureError(f"load_kernel: {r_ohm} ohm, {c_f} F")
    s = r_ohm * (1.0 - np.exp(-np.arange(taps + 1) * h / tau))
    return np.diff(s), r_ohm - s[taps], 0.0


def channel_rows(folder, values, h=STEP_PS * 1e-12, taps=TAPS):
    """The channel's kernel rows from tb/wrmodel_chan.sp's run (its folder and printed figures)."""
    try:
        waves = read_wrdata(Path(folder) / "wrmodel_chan.txt", needed=tuple(CHAN_KEYS.values()))
    except WaveError as error:
        raise ModelError(str(error)) from None
    rows = []
    for name, vector in CHAN_KEYS.items():
        key = f"wrchan_dc_{'z' if name[1] == 'n' else 't'}{name[3:]}"
        if key not in values:
            raise ModelError(f"{folder}: tb/wrmodel_chan.sp printed no {key}")
        a, tail_a, tail_r = step_kernel(waves["time"], waves[vector] / STEP_A, values[key] / STEP_A, h, taps,
                                        late=STEP_RAMP_S / 2)
        rows += kernel_rows(name, a, tail_a, tail_r)
    if "wrchan_cfac" not in values:
        raise ModelError(f"{folder}: tb/wrmodel_chan.sp printed no wrchan_cfac")
    rows += kernel_rows("zn_00", *load_kernel(LOAD_OHM, LOAD_C_F * values["wrchan_cfac"], h, taps))
    return rows


def kernel_rows(name, a, tail_a, tail_r):
    return [(name, j, value) for j, value in enumerate(a)] + [(f"{name}_tail_a", 0, tail_a), (f"{name}_tail_r", 0, tail_r)]


# ---- the driver's legs and edges ----

def leg_current(legs, side, code, v_pad, vddq):
    """The current of N = 1 leg at `code` with the pad at v_pad, as model/zq_leg.sv gives it with the
    pull-up at x = VDDQ - v_pad and the pull-down at x = v_pad: positive in the side's direction (PU
    sourcing into the pad, PD sinking from it). legs: lofzq.zq_model.leg_tables()."""
    grid = np.arange(len(legs["iv_pu"])) * legs["dv"]
    raw = np.asarray(legs["iv_pu"] if side == "pu" else legs["iv_pd"], dtype=float)
    sign = 1.0 if side == "pu" else -1.0
    g24 = sign * np.interp(vddq / 2, grid, raw) / (vddq / 2)
    return legs[f"g_{side}"][code] / g24 * sign * _interp_ext(v_pad, grid, raw)


def _interp_ext(x, grid, values):
    """Linear interpolation with the end segments extended (model/zq_leg.sv's current_raw)."""
    x = np.asarray(x, dtype=float)
    k = np.clip((x / (grid[1] - grid[0])).astype(int), 0, len(grid) - 2)
    f = x / (grid[1] - grid[0]) - k
    return values[k] + f * (values[k + 1] - values[k])


def share_edges(time, v_in, v_pad, i_pad, legs, codes, vddq, vdd, h=STEP_PS * 1e-12, span=EDGE_PS * 1e-12,
                centres=DRV_EDGES, legs_n=LEGS):
    """The driver's edge tables from a transistor run into a known load.

    s(t) = (i + N Ipd(v)) / (N Ipu(v) + N Ipd(v)) is the pull-up share that makes the legs give the pad's
    current i at its voltage v (i into the load, codes = (PU, PD)). Each edge's table starts at the input's
    crossing of VDD/2 next to each ramp centre in `centres`; it is normalised between the share 10 ps
    before that crossing and at the end of the span. Returns {'rise', 'fall': tables at steps h over span
    (the mean of the edges of that direction), 'lo', 'hi': the mean shares held low and high, 'in_delay':
    the mean of (crossing - ramp centre), s}. MeasureError for a crossing that is missing or an edge that
    does not move the share from near 0 to near 1 (or back).
    """
    time = np.asarray(time, dtype=float)
    v_pad, i_pad = np.asarray(v_pad, dtype=float), np.asarray(i_pad, dtype=float)
    pu, pd = codes
    up = legs_n * leg_current(legs, "pu", pu, v_pad, vddq)
    down = legs_n * leg_current(legs, "pd", pd, v_pad, vddq)
    share = (i_pad + down) / (up + down)
    n = int(round(span / h)) + 1
    tables, levels, delays = {}, {"rise": [], "fall": []}, []
    for kind, direction in (("rise", +1), ("fall", -1)):
        rows = []
        for centre in centres[kind]:
            near = crossings(time, v_in, vdd / 2, direction, need=1)
            near = near[np.abs(near - centre) < 50e-12]
            if near.size != 1:
                raise MeasureError(f"share_edges: no single {kind} of the input near {centre * 1e9:.3f} ns")
            t_x = float(near[0])
            delays.append(t_x - centre)
            before = float(np.interp(t_x - 10e-12, time, share))
            after = float(np.interp(t_x + span, time, share))
            if direction > 0 and not (abs(before) < 0.1 and abs(after - 1) < 0.1) or \
                    direction < 0 and not (abs(before - 1) < 0.1 and abs(after) < 0.1):
                raise MeasureError(f"share_edges: the {kind} at {t_x * 1e9:.3f} ns moves the share from {before:.3f} "
                                   f"to {after:.3f}")
            table = (np.interp(t_x + np.arange(n) * h, time, share) - before) / (after - before)
            rows.append(table)
            levels[kind].append((before, after))
        tables[kind] = np.mean(rows, axis=0)
    lo = float(np.mean([b for b, _ in levels["rise"]] + [a for _, a in levels["fall"]]))
    hi = float(np.mean([a for _, a in levels["rise"]] + [b for b, _ in levels["fall"]]))
    return {"rise": tables["rise"], "fall": tables["fall"], "lo": lo, "hi": hi, "in_delay": float(np.mean(delays))}


def driver_rows(drv_folder, legs, codes, vddq, vdd, h=STEP_PS * 1e-12):
    """The driver's rows (codes, legs' tables, edge tables) from tb/wrmodel_drv.sp's run folder; also the
    edges' dict of share_edges()."""
    try:
        w = read_wrdata(Path(drv_folder) / "wrmodel_drv.txt", needed=("v(in)", "v(pad)", "i_pad"))
    except WaveError as error:
        raise ModelError(str(error)) from None
    edges = share_edges(w["time"], w["v(in)"], w["v(pad)"], w["i_pad"], legs, codes, vddq, vdd, h)
    rows = [("wr_legs", 0, LEGS), ("wr_code_pu", 0, codes[0]), ("wr_code_pd", 0, codes[1]),
            ("wr_share_lo", 0, edges["lo"]), ("wr_share_hi", 0, edges["hi"])]
    rows += [("wr_edge_rise", j, v) for j, v in enumerate(edges["rise"])]
    rows += [("wr_edge_fall", j, v) for j, v in enumerate(edges["fall"])]
    rows += [("leg_g_pu", k, g) for k, g in enumerate(legs["g_pu"])]
    rows += [("leg_g_pd", k, g) for k, g in enumerate(legs["g_pd"])]
    rows += [("leg_iv_dv", 0, legs["dv"])]
    rows += [("leg_iv_pu", k, i) for k, i in enumerate(legs["iv_pu"])]
    rows += [("leg_iv_pd", k, i) for k, i in enumerate(legs["iv_pd"])]
    return rows, edges


def package_rows(corner):
    """bench/pkg.sp's I/O supply at the corner (lofzq.zq_model.DESIGN, cfac and rfac applied)."""
    rows = []
    for key in DESIGN_PKG:
        value = zq_model.DESIGN[key]
        if key in zq_model.BY_CFAC:
            value *= corner["cfac"]
        elif key in zq_model.BY_RFAC:
            value *= corner["rfac"]
        rows.append((key, 0, value))
    return rows


# ---- lanes and the run ----

def lane_rows(lanes, n_ui, rec_ui):
    """The lanes' rows. lanes: dicts with state, nbits (-1: PRBS7 from UI 0 on), start_ui, t0_ps, mult,
    line (1 on the coupled lines, 0 on a plain load), and optionally burst (0 unless given: the PRBS7 of
    state; n > 0: n ones then n zeros over and over; -1: the lane holds its pad low)."""
    if not 1 <= len(lanes) <= N_LANES:
        raise ModelError(f"{len(lanes)} lanes: the model holds 1 to {N_LANES}")
    rows = [("wr_n_lanes", 0, len(lanes)), ("wr_ui_ps", 0, UI_PS), ("wr_step_ps", 0, STEP_PS),
            ("wr_n_ui", 0, n_ui), ("wr_n_steps", 0, int(round(n_ui * UI_PS / STEP_PS))),
            ("wr_rec_step", 0, int(round(rec_ui * UI_PS / STEP_PS)))]
    for k, lane in enumerate(lanes):
        for key in ("state", "nbits", "start_ui", "t0_ps", "mult", "line"):
            if key not in lane:
                raise ModelError(f"lane {k}: no {key}")
            rows.append((f"lane_{key}", k, lane[key]))
        burst = lane.get("burst", 0)
        if isinstance(burst, bool) or int(burst) != burst or burst < -1:
            raise ModelError(f"lane {k}: burst {burst!r} is not -1, 0 or a length")
        rows.append(("lane_burst", k, int(burst)))
    return rows


def write_parameters(path, rows, note):
    """The write model's parameter file (lofzq.model_param); returns its path."""
    return model_param.write_parameters(path, rows, f"{PARAM_NAME}: parameters of the write model (model/wr_*.sv), "
                                        "written by lofzq/wr_model.py", note)


def compile_model(folder):
    """Verilator: model/model_param.sv, zq_leg.sv, wr_*.sv and tb/wrmodel_top.sv into folder/obj/Vwrmodel_top;
    returns (path, CPU seconds)."""
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not installed")
    for path in SOURCES:
        if not path.is_file():
            raise ModelError(f"{path}: missing")
    obj = Path(folder) / "obj"
    if obj.exists():
        shutil.rmtree(obj)
    args = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-Wno-fatal", "-Wno-lint", "-Wno-style",
            "-j", "1", "--top-module", "wrmodel_top", "-Mdir", str(obj),
            # the model's loops at -O1, Verilator's run-time library unoptimised: 26 CPU-s to compile and 6 to
            # run sixteen lanes for three periods at tt, against 35 and about as fast at its default -Os
            "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O0", *map(str, SOURCES)]
    done, cpu_s = zq_model._run(args, folder, minutes=10)
    exe = obj / "Vwrmodel_top"
    if done.returncode != 0 or not exe.is_file():
        raise ModelError(f"Verilator failed on the write model:\n{done.stdout[-3000:]}")
    return exe, cpu_s


def run_model(exe, folder):
    """One run in folder (its wr_model.txt); returns (figures, CPU seconds)."""
    done, cpu_s = zq_model._run([str(exe), f"+zq_model={PARAM_NAME}"], folder, minutes=10)
    (Path(folder) / "wr_model.log").write_text(done.stdout)
    if done.returncode != 0:
        raise ModelError(f"the write model exited with {done.returncode}:\n{done.stdout[-2000:]}")
    return parse_run(done.stdout), cpu_s


def parse_run(text):
    """The figures of a model run's output; ModelError unless it ended with 'model_done = 1' and every figure."""
    if re.search(r"^%(Error|Fatal)|^\[\d+\] %(Error|Fatal)|^(ERROR|FATAL)", text, re.M):
        raise ModelError(f"the write model reported an error:\n{text[-2000:]}")
    values = {}
    for key, value in re.findall(r"^([A-Za-z_]\w*) = (\S+)$", text, re.M):
        try:
            values[key] = float(value)
        except ValueError:
            raise ModelError(f"the write model's {key} = {value} is not a number") from None
    if values.get("model_done") != 1:
        raise ModelError("the write model did not reach its end (no 'model_done = 1')")
    if missing := [key for key in ("steps", "lanes", "rows", "bounce_mv", "droop_mv") if key not in values]:
        raise ModelError(f"the write model printed no {', '.join(missing)}")
    return values


# ---- the eye ----

def pad_eye(time, wave, bits, t_expect, ui, threshold):
    """Eye of bits at a pad: the bit grid from the wave's crossings of threshold (their mean phase against
    t_expect, the expected start of bits[0]), then of the grids shifted by -2..2 UI the one with the largest
    height (lofzq.eye.eye). Returns (Eye, t0 of that grid)."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    cross = crossings(time, wave, threshold)
    phase = np.angle(np.mean(np.exp(2j * np.pi * (cross - t_expect) / ui))) / (2 * np.pi) * ui
    best = None
    for shift in range(-2, 3):
        t0 = t_expect + phase + shift * ui
        result = eyemod.eye(time, wave, ui, t0, bits, threshold)
        if best is None or result.height_v > best[0].height_v:
            best = (result, t0)
    return best


def worst_lane(eyes):
    """(lane, Eye) of the lowest eye height among {lane: Eye}; of equal heights, the narrower, then the first."""
    if not eyes:
        raise MeasureError("worst_lane: no eyes")
    return min(eyes.items(), key=lambda item: (item[1].height_v, item[1].width_ui, item[0]))


def error_pct(model_mv, transistor_mv):
    """100 |model - transistors| / transistors (the specification's model agreement on eye height)."""
    model_mv, transistor_mv = number(model_mv, "model_mv"), number(transistor_mv, "transistor_mv")
    if transistor_mv <= 0:
        raise MeasureError(f"error_pct: the transistor eye is {transistor_mv} mV: no height to compare with")
    return 100.0 * abs(model_mv - transistor_mv) / transistor_mv


def read_far(folder, n_lanes):
    try:
        return read_wrdata(Path(folder) / FAR_NAME, needed=tuple(f"far{k}" for k in range(n_lanes)) + ("vq", "vs"))
    except WaveError as error:
        raise ModelError(str(error)) from None


# ---- the two uses ----

def build(folder, header, leg_folder, drv_folder, chan_folder, chan_values, codes, lanes, n_ui, rec_ui, note, extra=()):
    """Write the parameter file into folder from the decks' run folders (and the rows extra, for the
    Python side); returns (path, the driver's edges)."""
    corner = zq_model.corner_params(header)
    legs = zq_model.leg_tables(leg_folder, corner["vddq"])
    drv, edges = driver_rows(drv_folder, legs, codes, corner["vddq"], corner["vdd"])
    rows = [("vddq", 0, corner["vddq"])] + drv + package_rows(corner) + channel_rows(chan_folder, chan_values)
    rows += lane_rows(lanes, n_ui, rec_ui) + list(extra)
    return write_parameters(Path(folder) / PARAM_NAME, rows, note), edges


def full_width_lanes():
    """Sixteen lanes side by side on the coupled lines, PRBS7 from UI 0 on, each from its own state."""
    return [{"state": s, "nbits": -1, "start_ui": 0, "t0_ps": 0.0, "mult": 1, "line": 1} for s in STATES]


def full_width(folder, header, leg_folder, drv_folder, chan_folder, chan_values, codes, periods=3):
    """Bench blocks: the model at full width. Returns {figure: value}:
        model_eye_height_mv, model_eye_width_ui   the worst of the lanes between two neighbours (1..14), over
                                                   the last period's 127 bits at VDDQ/4
        model_eye_lane        that lane
        model_eye_bits        bits in its eye (127)
        model_bits            bits simulated (16 lanes x periods x 127 and the run's tail)
        model_bounce_mv, model_droop_mv            the die's VDDQ - VSSQ and VDDQ peak-to-peak, last period
        model_eye_cpu_s       Verilator's compile and the run
    """
    exe, cpu = compile_model(folder)
    figures, cpu_run = full_width_run(exe, folder, header, leg_folder, drv_folder, chan_folder, chan_values, codes,
                                      full_width_lanes(), periods)
    eyes = full_width_eyes(folder)
    lane, worst = worst_lane({k: result for k, (result, _) in eyes.items()})
    return {"model_eye_height_mv": worst.height_v * 1e3, "model_eye_width_ui": worst.width_ui,
            "model_eye_lane": lane, "model_eye_bits": PERIOD, "model_bits": figures["bits"],
            "model_bounce_mv": figures["bounce_mv"], "model_droop_mv": figures["droop_mv"],
            "model_eye_cpu_s": cpu + cpu_run}


def full_width_run(exe, folder, header, leg_folder, drv_folder, chan_folder, chan_values, codes, lanes, periods=3):
    """One full-width run of the compiled model exe in folder: the lanes (full_width_lanes(), or sixteen of
    another pattern) for periods of 127 UI, the eye's rows for full_width_eyes(). Returns (the run's figures
    with 'bits', the bits simulated over every lane, CPU seconds)."""
    n_ui = periods * PERIOD + 6                 # the last bit's far end (driver and channel, ~0.3 ns) on the wave
    rec_ui = (periods - 1) * PERIOD - 2
    build(folder, header, leg_folder, drv_folder, chan_folder, chan_values, codes, lanes, n_ui, rec_ui,
          f"full width, codes PU {codes[0]} PD {codes[1]}, corner files {header}",
          extra=[("wr_eye_first_ui", 0, (periods - 1) * PERIOD), ("wr_eye_delay_ps", 0, EYE_DELAY_PS)])
    figures, cpu = run_model(exe, folder)
    figures["bits"] = len(lanes) * n_ui
    return figures, cpu


def full_width_eyes(folder, lanes=None):
    """{lane: (Eye, t0)} of every lane between two neighbours (1..14) of a full-width run in folder (its
    wr_model.txt and wr_far.txt), or of those of them in lanes: each lane's 127 bits from wr_eye_first_ui at
    VDDQ/4 (pad_eye(), its grid searched from wr_eye_delay_ps after their start). A lane asked for that is
    not on its PRBS7 (lane_burst other than 0) raises ModelError."""
    table = zq_model.read_parameters(Path(folder) / PARAM_NAME)
    try:
        n_lanes = int(table["wr_n_lanes"][0])
        n_ui = int(table["wr_n_ui"][0])
        first = int(table["wr_eye_first_ui"][0])
        delay = table["wr_eye_delay_ps"][0] * 1e-12
        vddq = table["vddq"][0]
        states = [int(table["lane_state"][k]) for k in range(n_lanes)]
        bursts = [int(table["lane_burst"][k]) for k in range(n_lanes)]
    except KeyError as missing:
        raise ModelError(f"{folder}/{PARAM_NAME}: no {missing}") from None
    if n_lanes < 3 or first + PERIOD > n_ui:
        raise ModelError(f"{folder}/{PARAM_NAME}: {n_lanes} lanes, eye from UI {first} of {n_ui}: no full-width run")
    inner = range(1, n_lanes - 1)
    wanted = inner if lanes is None else list(lanes)
    if bad := [k for k in wanted if k not in inner or bursts[k] != 0]:
        raise ModelError(f"{folder}/{PARAM_NAME}: lanes {bad} are not between two neighbours on their PRBS7")
    waves = read_far(folder, n_lanes)
    eyes = {}
    for k in wanted:
        bits = prbs7(n_ui, state=states[k])[first:first + PERIOD]
        eyes[k] = pad_eye(waves["time"], waves[f"far{k}"], bits, first * UI_PS * 1e-12 + delay, UI_PS * 1e-12,
                          vddq / 4)
    return eyes


def input_offset(time, wave, level, grid0, ui):
    """Where a wave's crossings of level sit on the UI grid grid0 + k ui: their circular mean, in
    -ui/2 .. ui/2 (s). MeasureError when the wave never crosses."""
    cross = crossings(np.asarray(time, dtype=float), np.asarray(wave, dtype=float), level)
    return float(np.angle(np.mean(np.exp(2j * np.pi * (cross - grid0) / ui))) / (2 * np.pi) * ui)


def lane_lanes(victim_state, neighbour_states, aggressor_state, aggressor_mult, nbits, start_ui, t0_victim_ps,
               t0_source_ps):
    """The lane bench's eye run as the model's lanes: the first neighbour, the victim and the second neighbour
    side by side on the coupled lines (chan3's lines 1, 2, 3), and the other lanes as one lane of
    aggressor_mult drivers on their plain load; every lane a burst of nbits from UI start_ui."""
    lanes = [{"state": s, "nbits": nbits, "start_ui": start_ui, "t0_ps": t0, "mult": 1, "line": 1}
             for s, t0 in ((neighbour_states[0], t0_source_ps), (victim_state, t0_victim_ps),
                           (neighbour_states[1], t0_source_ps))]
    lanes.append({"state": aggressor_state, "nbits": nbits, "start_ui": start_ui, "t0_ps": t0_source_ps,
                  "mult": aggressor_mult, "line": 0})
    return lanes


def lane_eye_model(prefix, codes, victim_state, neighbour_states, aggressor_state, aggressor_mult, nbits, start_ui,
                   grid0_s, victim_offset_s=None, expect_delay_s=0.257e-9):
    """Bench lane: the model's write eye on the lane's own eye run, at signoff's corner.

    Runs tb/blocks/drv_leg.sp (the legs' tables), tb/wrmodel_drv.sp at codes (the lane's (PU, PD)) and
    tb/wrmodel_chan.sp in folders named prefix + drv_leg, drv, chan under $SIGNOFF_DIR, then the model
    (lane_lanes()) in prefix + model. grid0_s: the start of UI 0 of the
    lane's slot grid (its bench sources' ramps are centred on grid0_s + k UI); victim_offset_s: where the
    victim's driver input crosses VDD/2 on that grid (from the lane's own wave), or None for the bench
    sources' place. The eye is pad_eye() of the victim's far end at VDDQ/4, its grid searched from the
    burst's start plus the driver's delay and expect_delay_s (the channel's).
    Returns {'model_eye_height_mv_lane', 'model_eye_width_ui_lane', 'model_lane_cpu_s'}.
    """
    from lofzq.run import RunError, corner_files, run_deck, work_dir   # noqa: PLC0415 (run.py needs signoff's env)
    header, _ = corner_files()
    codes = tuple(int(code) for code in codes)
    if len(codes) != 2 or not all(0 <= code <= 63 for code in codes):
        raise RunError(f"the write model's codes {codes} are not a (PU, PD) pair of 0..63")
    _, leg_folder, cpu = run_deck("tb/blocks/drv_leg.sp", prefix + "drv_leg")
    _, drv_folder, cpu_s = run_deck("tb/wrmodel_drv.sp", prefix + "drv", params={"pu": codes[0], "pd": codes[1]})
    cpu += cpu_s
    chan, chan_folder, cpu_s = run_deck("tb/wrmodel_chan.sp", prefix + "chan")
    cpu += cpu_s
    folder = work_dir(prefix + "model")
    # the driver's delay from its input's crossing: first the bench sources' (tb/wrmodel_drv.sp's own)
    corner = zq_model.corner_params(header)
    legs_t = zq_model.leg_tables(leg_folder, corner["vddq"])
    _, edges = driver_rows(drv_folder, legs_t, codes, corner["vddq"], corner["vdd"])
    ui = UI_PS * 1e-12
    t0_source = grid0_s + edges["in_delay"]
    t0_victim = grid0_s + (victim_offset_s if victim_offset_s is not None else edges["in_delay"])
    lanes = lane_lanes(victim_state, neighbour_states, aggressor_state, aggressor_mult, nbits, start_ui,
                       t0_victim * 1e12, t0_source * 1e12)
    n_ui = start_ui + nbits + 2 + int(math.ceil((expect_delay_s + 0.3e-9) / ui)) + 4
    build(folder, header, leg_folder, drv_folder, chan_folder, chan, codes, lanes, n_ui, max(0, start_ui - 4),
          f"the lane's eye run, codes PU {codes[0]} PD {codes[1]}, corner files {header}")
    exe, cpu_s = compile_model(folder)
    cpu += cpu_s
    _, cpu_s = run_model(exe, folder)
    cpu += cpu_s
    waves = read_far(folder, len(lanes))
    bits = prbs7(nbits, state=victim_state)
    delay = float(np.mean(_edge_delay(edges)))
    expect = t0_victim + start_ui * ui + delay + expect_delay_s
    result, _ = pad_eye(waves["time"], waves["far1"], bits, expect, ui, corner["vddq"] / 4)
    return {"model_eye_height_mv_lane": result.height_v * 1e3, "model_eye_width_ui_lane": result.width_ui,
            "model_lane_cpu_s": cpu}


def _edge_delay(edges, h=STEP_PS * 1e-12):
    """The driver's delay from its input's crossing to the middle of each edge table (s)."""
    return [h * float(np.argmax(np.asarray(edges[kind]) >= 0.5)) for kind in ("rise", "fall")]
