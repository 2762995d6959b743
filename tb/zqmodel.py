"""Bench `zqmodel`: ZQ calibration closed by the logic on the real-number model at signoff's corner,
and the transistor driver checked at the codes it found.

1. Measured at the corner, in transistors: the driver leg's conductance per code and its code-24 I-V
   (tb/blocks/drv_leg.sp), the comparator's decision time (tb/blocks/tdcmp.sp), the time constant of
   each comparator input path through zq_mux's gate, tdcmp's chop switch and tdc_vco's filter
   (tb/zqmodel_path.sp). Their figures are printed as the decks give them.
2. The model's parameter file from those figures and the corner's parameters (lofzq/zq_model.py), in this
   run's folder; the logic (rtl/zq_cnt.sv, zq_fsm.sv, zq_top.sv), the model (model/*.sv) and
   tb/zqmodel_top.sv compiled with iverilog; calibrations in vvp, each from reset with the 15 aggressors
   switching: 16 with +6 mV of comparator offset and 16 with -6 mV, at 16 start phases of the
   aggressors' PRBS7 drawn from a fixed seed (the same 16 for both signs); and two for reference, at
   0 mV with the aggressors at phase 0 and with them quiet. A calibration that does not end with its
   codes (no done, a time-out, an open or short flag with RZQ fitted) fails the bench.
3. The transistor driver (spice/drv.sp, tb/zqmodel_drv.sp) at every distinct code pair of the 32, the
   bump at VDDQ/2 behind the pad strap and its via arrays (spice/pad_strap.sp).

Figures (printed 'name = number', one a line), besides the decks' own:
    zq_cal_us            MODEL: the longest enable-to-done of the 32 calibrations
    zq_dither_lsb        MODEL: the largest max - min of the final code over one offset sign's 16
                         calibrations, PD or PU
    zq_pd_code_pos_min, zq_pd_code_pos_max, zq_pu_code_pos_min, zq_pu_code_pos_max, and _neg_ for -6 mV:
                         MODEL: the final codes' range for each sign
    zq_pd_code_0mv, zq_pu_code_0mv, zq_cal_us_0mv    MODEL: at 0 mV, aggressors at phase 0
    zq_quiet_pd_code, zq_quiet_pu_code               MODEL: at 0 mV, aggressors quiet
    zq_model_bounce_mv   MODEL: peak-to-peak of the die's VDDQ - VSSQ under the 15 aggressors (their
                         periodic steady state, 5 ps steps)
    zq_model_droop_mv    MODEL: the same of the die's VDDQ against the board's ground
    zq_pairs             distinct (PU, PD) code pairs among the 32
    drv_r_pu_ohm_pPU_dPD, drv_r_pd_ohm_pPU_dPD       TRANSISTORS: the driver at each pair, at the bump
    r_pu_ohm, r_pd_ohm   TRANSISTORS at the model's codes: of the pairs' impedances, the one farthest
                         from 40 ohm
    pu_pd_mismatch_pct   TRANSISTORS at the model's codes: the largest 100 |R_pu - R_pd| / R_pd
    zqmodel_cpu_s        CPU seconds of every deck, the compile and every calibration
The calibrations' codes, times and flags are also written to zqmodel_runs.txt in the run's folder.
"""

import random
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

import blocks  # noqa: E402
from lofzq import zq_model  # noqa: E402
from lofzq.edges import MeasureError  # noqa: E402
from lofzq.run import RunError, corner_files, run_deck, work_dir  # noqa: E402

SEED = 1729          # the aggressors' start phases
RUNS = 16            # calibrations per offset sign
OFFSET_MV = 6.0      # comparator offset, injected with each sign
TARGET_OHM = 40.0
PARALLEL = 2         # vvp runs at once


def calibrations(vvp, params, folder, runs=RUNS, references=True, aggressors=True):
    """The 2 x runs calibrations (the first runs phases of the seed's, each with both offsets) and the two
    references, unless references is False; returns (runs, references, CPU seconds). aggressors False
    holds the aggressors low in every calibration."""
    rng = random.Random(SEED)
    phases = [rng.uniform(0.0, 127.0) for _ in range(RUNS)][:runs]
    cases = [(sign, k, sign * OFFSET_MV, phase) for sign in (1, -1) for k, phase in enumerate(phases)]

    def one(case):
        sign, k, offset, phase = case
        name = f"cal_{'pos' if sign > 0 else 'neg'}_{k:02d}.log"
        return case, zq_model.calibrate(vvp, params, folder, offset_mv=offset, phase_ui=phase, aggressors=aggressors,
                                        log_name=name)

    with ThreadPoolExecutor(PARALLEL) as pool:
        runs = list(pool.map(one, cases))
        refs = list(pool.map(lambda kw: zq_model.calibrate(vvp, params, folder, **kw),
                             [dict(offset_mv=0.0, phase_ui=0.0, log_name="cal_0mv.log"),
                              dict(offset_mv=0.0, aggressors=False, log_name="cal_quiet.log")] if references else []))
    cpu = sum(result["cpu_s"] for _, result in runs) + sum(result["cpu_s"] for result in refs)
    lines = ["# sign k offset_mv phase_ui pd_code pu_code cal_us steps zq_open zq_short zq_rail zq_timeout done_seen cpu_s"]
    for (sign, k, offset, phase), r in runs:
        lines.append(f"{sign:+d} {k} {offset:g} {phase:.4f} {r['pd_code']} {r['pu_code']} {r['cal_us']:.4f} {r['steps']} "
                     f"{r['zq_open']} {r['zq_short']} {r['zq_rail']} {r['zq_timeout']} {r['done_seen']} {r['cpu_s']:.2f}")
    (Path(folder) / "zqmodel_runs.txt").write_text("\n".join(lines) + "\n")
    bad = [f"offset {offset:+g} mV phase {phase:.2f} UI: done {r['done_seen']}, time-out {r['zq_timeout']}, "
           f"open {r['zq_open']}, short {r['zq_short']}"
           for (_, _, offset, phase), r in runs + [((0, 0, 0.0, 0.0), ref) for ref in refs]
           if not r["done_seen"] or r["zq_timeout"] or r["zq_open"] or r["zq_short"]]
    if bad:
        raise RunError(f"{folder}: calibrations on the model did not end with codes:\n  " + "\n  ".join(bad))
    return runs, refs, cpu


def dither(runs):
    """The final codes' range of calibrations() runs for each offset sign and side, and the largest
    max - min among them: ({'pd_pos': (min, max), ..., 'pu_neg': (min, max)}, spread in LSB)."""
    ranges, spreads = {}, []
    for sign, tag in ((1, "pos"), (-1, "neg")):
        mine = [r for (s, _, _, _), r in runs if s == sign]
        for side in ("pd", "pu"):
            codes = [r[f"{side}_code"] for r in mine]
            spreads.append(zq_model.code_spread(codes))
            ranges[f"{side}_{tag}"] = (min(codes), max(codes))
    return ranges, max(spreads)


def main():
    header, _ = corner_files()
    total = 0.0
    # 1. the corner's measurements
    decks, cpu = blocks.run("zqmodel")
    total += cpu
    if missing := {"drv_leg", "tdcmp"} - set(decks):
        raise RunError(f"bench zqmodel needs the decks {', '.join(sorted(missing))} (BLOCKS left them out)")
    path, _, cpu = run_deck("tb/zqmodel_path.sp", "zqmodel_path")
    total += cpu
    for key in ("path_tau_p_ns", "path_tau_n_ns", "path_t90_p_ns", "path_t90_n_ns"):
        if key not in path:
            raise RunError(f"tb/zqmodel_path.sp printed no {key}")
        print(f"{key} = {path[key]:.6g}")
    print(f"zqmodel_path_cpu_s = {cpu:.1f}")

    # 2. the model (its comparator entries refuse a transistor comparator that decided wrongly)
    folder = work_dir("zqmodel_model")
    params = zq_model.model_parameters(folder, header, decks["drv_leg"][1], decks["tdcmp"][0], path,
                                       f"corner files {header}; decks in {decks['drv_leg'][1].parent}")
    vvp, cpu = zq_model.compile_model(folder)
    total += cpu
    runs, (at_0mv, quiet), cpu = calibrations(vvp, params.name, folder)
    total += cpu
    print(f"zq_model_cpu_s = {cpu:.1f}")
    print(f"zq_cal_us = {max(r['cal_us'] for _, r in runs):.6g}")
    ranges, spread = dither(runs)
    for tag in ("pos", "neg"):
        for side in ("pd", "pu"):
            print(f"zq_{side}_code_{tag}_min = {ranges[f'{side}_{tag}'][0]}")
            print(f"zq_{side}_code_{tag}_max = {ranges[f'{side}_{tag}'][1]}")
    print(f"zq_dither_lsb = {spread}")
    print(f"zq_pd_code_0mv = {at_0mv['pd_code']}")
    print(f"zq_pu_code_0mv = {at_0mv['pu_code']}")
    print(f"zq_cal_us_0mv = {at_0mv['cal_us']:.6g}")
    print(f"zq_quiet_pd_code = {quiet['pd_code']}")
    print(f"zq_quiet_pu_code = {quiet['pu_code']}")
    print(f"zq_model_bounce_mv = {at_0mv['bounce_mv']:.6g}")
    print(f"zq_model_droop_mv = {at_0mv['droop_mv']:.6g}")

    # 3. the transistor driver at every code pair found
    pairs = sorted({(r["pu_code"], r["pd_code"]) for _, r in runs})
    print(f"zq_pairs = {len(pairs)}")
    impedances = []
    for pu, pd in pairs:
        values, drv_folder, cpu = run_deck("tb/zqmodel_drv.sp", f"zqmodel_drv_p{pu}_d{pd}", params={"pu": pu, "pd": pd})
        total += cpu
        for key in ("drv_r_pu_ohm", "drv_r_pd_ohm", "code_pu", "code_pd"):
            if key not in values:
                raise RunError(f"{drv_folder}/run.log: the deck printed no {key}")
        if (values["code_pu"], values["code_pd"]) != (pu, pd):
            raise RunError(f"{drv_folder}/run.log: the deck drove codes PU {values['code_pu']:g} PD {values['code_pd']:g}, "
                           f"not {pu} and {pd}")
        impedances.append((values["drv_r_pu_ohm"], values["drv_r_pd_ohm"]))
        print(f"drv_r_pu_ohm_p{pu}_d{pd} = {values['drv_r_pu_ohm']:.6g}")
        print(f"drv_r_pd_ohm_p{pu}_d{pd} = {values['drv_r_pd_ohm']:.6g}")
    print(f"r_pu_ohm = {zq_model.farthest([r_pu for r_pu, _ in impedances], TARGET_OHM):.6g}")
    print(f"r_pd_ohm = {zq_model.farthest([r_pd for _, r_pd in impedances], TARGET_OHM):.6g}")
    print(f"pu_pd_mismatch_pct = {zq_model.worst_mismatch_pct(impedances):.6g}")
    print(f"zqmodel_cpu_s = {total:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, zq_model.ModelError, MeasureError) as error:
        print(f"zqmodel bench failed: {error}", file=sys.stderr)
        sys.exit(1)
