"""Bench blocks' part `ssn`: the write eye and the ZQ codes against the count and pattern of switching aggressors.

Run only when BLOCKS names it (make ssn AGGR=15), never in the sign-off run. At signoff's corner it
  1. runs the write model's three decks as part `wrmodel` does (tb/blocks.py write_model_decks()) and
     compiles the model once; each point is then bench blocks' full-width run (lofzq/wr_model.py
     full_width_run(): sixteen lanes, three periods of 127 UI) with the victim, lane 8, on its PRBS7 and
     the first k lanes of lofzq/ssn.py's aggressor_order() on the point's pattern, the other lanes held
     low; the victim's eye over the last period at the DRAM pad (full_width_eyes());
  2. runs the ZQ model's three decks as bench zq does (lofzq/zq_model.py measure()) and, at the ZQ points,
     the logic's calibrations on the model as bench zqmodel runs them (tb/zqmodel.py calibrations(), the
     first ZQ_RUNS of its phases with +6 and -6 mV of comparator offset), with aggr_n = k aggressors on
     the point's pattern (k = 0: its fifteen drivers held low); the codes' range and the largest spread
     of one offset sign and side (tb/zqmodel.py dither());
  3. writes the points to ssn_points.txt in $SIGNOFF_DIR/ssn/ (lofzq/ssn.py's format, with a line for
     each ZQ point that failed; tb/plot_ssn.py prints their table and draws them) and prints ssn_points,
     ssn_zq_points, ssn_bits_per_point, the worst eye (ssn_worst_eye_height_mv, its width, aggressors and
     burst), ssn_cpu_s, and at A = 15 the worst lane of its PRBS7 point, which is bench blocks' own run.

The grid, with A = SSN_AGGR (15 unless given, 1 to 15):
    PRBS7 at every count 0 .. A
    bursts of n ones and n zeros, n = 1 .. 60, at A
    the burst length of the lowest eye among those, at the counts of COUNTS below A
    ZQ: PRBS7 at 0 and A, and bursts of ZQ_BURSTS at A
The figures are the model's, with no noise or jitter beyond what its blocks give (as part wrmodel's).
A deck or a model run that fails stops the part; a ZQ point whose calibrations do not all end with codes
is written as such (its ZQ columns '-') and makes the part fail after the file is written.
"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import blocks  # noqa: E402
import zqmodel  # noqa: E402
from lofzq import ssn, wr_model, zq_model  # noqa: E402
from lofzq.run import RunError, corner_files, work_dir  # noqa: E402

BURSTS = range(1, 61)
COUNTS = (1, 2, 4, 8, 12)
ZQ_BURSTS = (1, 2, 4, 8, 16, 32, 50, 60)   # 1, 2, 4, 8: periods that divide the word clock's 2 ns
ZQ_RUNS = 4          # phases per offset sign
PARALLEL = 2         # model runs at once


def aggressor_limit():
    text = os.environ.get("SSN_AGGR", "15").strip()
    if not text.isdigit() or not 1 <= int(text) <= ssn.N_LANES - 1:
        raise RunError(f"SSN_AGGR={text!r}: give a count of aggressors from 1 to {ssn.N_LANES - 1}")
    return int(text)


def write_point(exe, inputs, aggressors, burst):
    """One full-width run; returns the point's write figures."""
    folder = work_dir(f"ssn/wr_a{aggressors:02d}_b{burst:02d}")
    lanes = ssn.sweep_lanes(aggressors, burst, wr_model.STATES)
    figures, cpu = wr_model.full_width_run(exe, folder, *inputs, lanes)
    (eye, _), = wr_model.full_width_eyes(folder, [ssn.VICTIM]).values()
    return {"aggressors": aggressors, "burst": burst, "eye_height_mv": eye.height_v * 1e3,
            "eye_width_ui": eye.width_ui, "bounce_mv": figures["bounce_mv"], "droop_mv": figures["droop_mv"],
            "bits": figures["bits"], "cpu_s": cpu, "folder": folder}


def zq_point(vvp, table, aggressors, burst):
    """The ZQ model's calibrations at one point; returns its ZQ figures and CPU seconds (the ZQ columns None
    and a message when a calibration did not end with codes)."""
    folder = work_dir(f"ssn/zq_a{aggressors:02d}_b{burst:02d}").resolve()
    overrides = {"aggr_burst": burst} | ({"aggr_n": aggressors} if aggressors else {})
    params = zq_model.write_parameters(folder / zq_model.PARAM_NAME, ssn.override_rows(table, overrides),
                                       f"{ssn.pattern_name(burst)}, {aggressors} aggressors")
    try:
        runs, _, cpu = zqmodel.calibrations(vvp, params.name, folder, runs=ZQ_RUNS, references=False,
                                            aggressors=aggressors > 0)
    except (RunError, zq_model.ModelError) as error:
        return {"zq_failed": " ".join(str(error).split())[:400]}, 0.0
    ranges, spread = zqmodel.dither(runs)
    pd = [code for key, pair in ranges.items() if key.startswith("pd") for code in pair]
    pu = [code for key, pair in ranges.items() if key.startswith("pu") for code in pair]
    return {"zq_pd_min": min(pd), "zq_pd_max": max(pd), "zq_pu_min": min(pu), "zq_pu_max": max(pu),
            "zq_spread_lsb": spread, "zq_calibrations": len(runs)}, cpu


def run():
    """The sweep; returns its CPU seconds (decks, compiles, model runs)."""
    started = time.process_time()
    limit = aggressor_limit()
    header, _ = corner_files()
    folder = work_dir("ssn")

    # 1. the write model: decks, compile, the first points
    inputs, cpu = blocks.write_model_decks()
    exe, cpu_s = wr_model.compile_model(folder)
    cpu += cpu_s
    grid = [(k, 0) for k in range(limit + 1)] + [(limit, n) for n in BURSTS]
    with ThreadPoolExecutor(PARALLEL) as pool:
        points = list(pool.map(lambda point: write_point(exe, inputs, *point), grid))
        worst_burst = ssn.worst_point([p for p in points if p["burst"]])["burst"]
        grid = [(k, worst_burst) for k in COUNTS if k < limit]
        points += list(pool.map(lambda point: write_point(exe, inputs, *point), grid))
    cpu += sum(p["cpu_s"] for p in points)

    # the PRBS7 point at A = 15 is bench blocks' own full-width run: its worst lane too
    full = next((p for p in points if p["aggressors"] == ssn.N_LANES - 1 and p["burst"] == 0), None)
    if full is not None:
        lane, eye = wr_model.worst_lane({k: e for k, (e, _) in wr_model.full_width_eyes(full["folder"]).items()})
        print(f"ssn_full_width_worst_lane = {lane}")
        print(f"ssn_full_width_worst_height_mv = {eye.height_v * 1e3:.6g}")

    # 2. the ZQ model at its points
    params, cpu_s, _ = zq_model.measure(folder, header, "ssn_zq_")
    cpu += cpu_s
    table = zq_model.read_parameters(params)
    vvp, cpu_s = zq_model.compile_model(folder)
    cpu += cpu_s
    failures = []
    for point in points:
        point.update(dict.fromkeys(c for c in ssn.COLUMNS if c.startswith("zq_")))
    zq_grid = [(0, 0), (limit, 0)] + [(limit, n) for n in ZQ_BURSTS]
    for k, n in zq_grid:
        point = next(p for p in points if p["aggressors"] == k and p["burst"] == n)
        figures, cpu_s = zq_point(vvp.resolve(), table, k, n)
        cpu += cpu_s
        if "zq_failed" in figures:
            failures.append(f"{k} aggressors, {ssn.pattern_name(n)}: {figures['zq_failed']}")
        else:
            point.update(figures)

    # 3. the results
    total = cpu + time.process_time() - started
    ssn.write_points(folder / "ssn_points.txt", points,
                     f"make ssn at {Path(header).parent.name}: victim lane {ssn.VICTIM}, SSN_AGGR {limit}, "
                     f"the worst burst {worst_burst}; ZQ {2 * ZQ_RUNS} calibrations a point",
                     failures=failures)
    worst = ssn.worst_point(points)
    print(f"ssn_points = {len(points)}")
    print(f"ssn_zq_points = {len(zq_grid) - len(failures)}")
    print(f"ssn_bits_per_point = {points[0]['bits']}")
    print(f"ssn_worst_eye_height_mv = {worst['eye_height_mv']:.6g}")
    print(f"ssn_worst_eye_width_ui = {worst['eye_width_ui']:.6g}")
    print(f"ssn_worst_aggressors = {worst['aggressors']}")
    print(f"ssn_worst_burst = {worst['burst']}")
    print(f"ssn_cpu_s = {total:.1f}")
    if failures:
        raise RunError("ZQ calibrations on the model did not end with codes at:\n  " + "\n  ".join(failures))
    return total
