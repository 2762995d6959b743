"""Bench `logic`: the ZQ logic (rtl/zq_top.sv: zq_fsm, zq_cnt) in Icarus, self-checking, closed around the
real-number model of the ZQ analog side (model/zq_afe.sv) and around a bench-only ideal comparator; the
reset test; and the training logic (rtl/train.sv with deser, prbs7 and gate_edges) closed around the read
path's real-number model (model/rd_*.sv).

At signoff's corner (the rows are at tt only) this script
  1. runs the decks that the model's parameters come from, each in a folder of its own under $SIGNOFF_DIR
     (lofzq/run.py): tb/blocks/drv_leg.sp (the leg's conductance per code and its I-V), tb/blocks/tdcmp.sp
     (the comparator's decision time) and tb/zqmodel_path.sp (the comparator's input paths), and writes the
     model's parameter file, $SIGNOFF_DIR/logic/zq_model.txt, with lofzq/zq_model.py; and the decks that the
     read path's model comes from, tb/blocks/dly_table.sp (the delay line's delay at 20 codes, the others
     interpolated, lofzq/rd_model.py), tb/blocks/dqs_vdd.sp (the
     read-DQS path's delay at codes 0 and 63 and its VDD sensitivity) and tb/blocks/slicer.sp (offset,
     hysteresis, clock-to-q), into $SIGNOFF_DIR/logic/rd_model.txt with lofzq/rd_model.py;
  2. compiles three images into $SIGNOFF_DIR/logic with iverilog -g2012, the modules that each top uses found
     in rtl/ and model/ by name (-y): logic_ideal.vvp (tb/logic/logic_ideal.sv: zq_top on the ideal
     comparator tb/logic/ideal_cmp.sv; cases reset, thresholds, enable, timeout) and logic_model.vvp
     (tb/logic/logic_model.sv: zq_top on zq_afe; cases rzq240, open, short, rail, bounce, offset, reset_mid);
     both use tb/logic/zq_harness.sv (clock, checks, and the assertions that run through every case). The
     model's time step makes every simulated microsecond cost CPU, so the ideal comparator's cases run in an
     image without the model. logic_train.vvp (tb/logic/logic_train.sv: train, 8 deser, 8 prbs7 checkers and
     gate_edges on the read-path model; cases gate_p0 .. gate_p7, the strobe's arrival at 8 UI positions
     and 8 fractional phases across a whole 1 ns with per-bit skews, noisy released lines, VDD bounce and
     write offsets, each a whole training: gate, whole-UI offsets, centring and deskew, write DQS;
     whole_ui, per-bit skews from -1.0 to +1.2 UI; end_windows, bits that read only in the first or the
     last four codes and windows cut by code 0 or 63; last_word, reads back to back at offsets 0 to 4
     with every bit compared), self-checking against what the model's timing says is right, with its
     assertions;
  3. runs the three with vvp, and logic_train.vvp again on the read model of each other corner, case
     last_word, and at ff_cold also gate_p1, gate_p6 and no_skew, a byte with no skew between its bits,
     whose windows are all cut at code 0 there (the parameter files in tests/cases/rd_model/, each naming
     the run it was copied from), reads each run's summary (lofzq/logic_summary.py) and prints

    failures          failed checks, all runs (the cases' own checks and each case's four assertion checks)
    checks            checks made, all runs
    cases             named cases run, all runs
    reset_unknowns    output bits of zq_top that were X or Z after reset (the reset test, run logic_ideal)
    logic_spice_cpu_s ngspice's CPU seconds, the six decks
    logic_vvp_cpu_s   iverilog's and vvp's CPU seconds, the three images and the corner runs
    logic_cpu_s       the two together

The cases and what each checks are listed in the headers of tb/logic/logic_ideal.sv,
tb/logic/logic_model.sv and tb/logic/logic_train.sv. The training run also prints, for each case, its read
margin on the model (logic: train CASE: read_margin_ui = ...) in its log; the bench prints no figure of it.

A deck that fails, a missing tool, file or parameter, a compile error, a vvp run that stops early ($fatal,
the bench's own watchdog of 2 000 000 word clocks, a crash) or outlives its wall-clock limit, and a summary
that is missing, garbled or inconsistent all fail the bench (exit 1, no figure printed). Failed checks do
not: they are the figure `failures`, which the specification's row judges.

Each run's output is kept in $SIGNOFF_DIR/logic/logic_ideal.log, logic_model.log, logic_train.log and
logic_train_CORNER.log.
"""

import os
import shutil
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lofzq.logic_summary import SummaryError, combine, read_run  # noqa: E402
from lofzq.run import RunError, corner_files, work_dir  # noqa: E402

TB = ROOT / "tb" / "logic"
# image: (top module, bench files, library folders, holds the reset test, its model: zq, rd or none)
IMAGES = {
    "logic_ideal": ("logic_ideal", ["zq_harness.sv", "ideal_cmp.sv", "logic_ideal.sv"], ["rtl"], True, None),
    "logic_model": ("logic_model", ["zq_harness.sv", "logic_model.sv"], ["rtl", "model"], False, "zq"),
    "logic_train": ("logic_train", ["logic_train.sv"], ["rtl", "model"], False, "rd"),
}
VVP_MINUTES = 20  # wall-clock limit of one vvp run (a hang guard); the runs' own limits are counts of word clocks
# the read model at the other corners, for case last_word (tests/cases/rd_model/CORNER.txt)
CORNER_MODELS = ROOT / "tests" / "cases" / "rd_model"
CORNERS = ("ss_hot", "ss_cold", "ff_cold", "ss_wire2")
# cases run on each corner's model: at ff_cold also an unskewed byte, whose windows are all cut at code 0
# there, against two of the skewed trainings
CORNER_CASES = {"ff_cold": "gate_p1,gate_p6,no_skew,last_word"}
CORNER_CASES_DEFAULT = "last_word"


def model_parameters(folder, header):
    """Run the model's decks at the corner and write its parameter file; returns (path, ngspice CPU s)."""
    try:
        from lofzq import zq_model
    except ImportError as error:
        raise RunError(f"lofzq/zq_model.py does not import: {error}") from None
    for deck in zq_model.DECKS.values():
        if not (ROOT / deck).is_file():
            raise RunError(f"{deck}: missing")
    try:
        path, cpu, _ = zq_model.measure(folder, header, "",
                                        note=f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, for bench logic")
    except (zq_model.ModelError, ValueError) as error:
        raise RunError(f"the model's parameters: {error}") from None
    return path, cpu


def rd_parameters(folder):
    """Run the read-path model's decks at the corner and write its parameter file; returns (path, CPU s)."""
    try:
        from lofzq import rd_model
    except ImportError as error:
        raise RunError(f"lofzq/rd_model.py does not import: {error}") from None
    for deck in rd_model.DECKS.values():
        if not (ROOT / deck).is_file():
            raise RunError(f"{deck}: missing")
    try:
        return rd_model.measure(folder, "rd_", note=f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
                                                     "for bench logic")
    except (ValueError, rd_model.ModelError) as error:
        raise RunError(f"the read-path model's parameters: {error}") from None


def _run(args, folder, minutes):
    """Run a command in folder; returns (exit code, output, its own CPU seconds from os.wait4)."""
    expired = threading.Event()
    out_path = folder / f".{Path(args[0]).name}_{threading.get_ident()}.out"
    with open(out_path, "w") as out:
        proc = subprocess.Popen(args, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        timer = threading.Timer(60 * minutes, lambda: (expired.set(), proc.kill()))
        timer.start()
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            timer.cancel()
    text = out_path.read_text(errors="replace")
    out_path.unlink()
    if expired.is_set():
        raise RunError(f"{' '.join(args[:3])}: no end after {minutes} minutes")
    return os.waitstatus_to_exitcode(status), text, usage.ru_utime + usage.ru_stime


def compile_image(folder, name):
    """iverilog one image into folder/NAME.vvp; returns its CPU seconds."""
    top, files, libraries, _, model = IMAGES[name]
    sources = [TB / file for file in files]
    # -y finds modules by name, not packages: the model's packages go first on the command line
    if model == "zq":
        from lofzq.zq_model import PACKAGES
        sources = PACKAGES + sources
    elif model == "rd":
        from lofzq.rd_model import PACKAGES
        sources = PACKAGES + sources
    for path in sources:
        if not path.is_file():
            raise RunError(f"{path}: missing")
    out = folder / f"{name}.vvp"
    if out.exists():
        out.unlink()
    args = ["iverilog", "-g2012", "-Y", ".sv", *[arg for lib in libraries for arg in ("-y", str(ROOT / lib))],
            "-s", top, "-o", str(out), *map(str, sources)]
    code, text, cpu_s = _run(args, folder, 5)
    if code != 0 or not out.is_file():
        raise RunError(f"iverilog failed on {name}:\n{text}")
    return cpu_s


def run_image(folder, name, params, log=None, extra=()):
    """vvp one image; returns (its totals, CPU seconds). Its output goes to folder/LOG.log (LOG: name).
    params: {model: parameter file}; extra: more plusargs."""
    _, _, _, reset_test, model = IMAGES[name]
    log = log or name
    args = ["vvp", "-n", f"{name}.vvp"]
    if model is not None:
        args.append(f"+{model}_model={params[model]}")
    args += list(extra)
    code, text, cpu_s = _run(args, folder, VVP_MINUTES)
    (folder / f"{log}.log").write_text(" ".join(args) + "\n" + text)
    if code != 0:
        raise RunError(f"{folder / log}.log: vvp exited with {code}:\n{text[-3000:]}")
    try:
        return read_run(text, name.removeprefix("logic_"), reset_test), cpu_s
    except SummaryError as error:
        raise RunError(f"{folder / log}.log: {error}") from None


def corner_models():
    """{corner: read model parameter file} of CORNERS from CORNER_MODELS; a missing one raises RunError."""
    files = {corner: CORNER_MODELS / f"{corner}.txt" for corner in CORNERS}
    if missing := [str(path) for path in files.values() if not path.is_file()]:
        raise RunError(f"no read model parameters: {', '.join(missing)}")
    return files


def main():
    for tool in ("iverilog", "vvp", "ngspice"):
        if shutil.which(tool) is None:
            raise RunError(f"{tool} is not installed")
    header, _ = corner_files()
    folder = work_dir("logic")
    param_path, spice_cpu = model_parameters(folder, header)
    rd_path, rd_cpu = rd_parameters(folder)
    spice_cpu += rd_cpu
    params = {"zq": param_path, "rd": rd_path}
    vvp_cpu = 0.0
    runs = []
    for name in IMAGES:
        vvp_cpu += compile_image(folder, name)
    for name in IMAGES:
        totals, cpu_s = run_image(folder, name, params)
        vvp_cpu += cpu_s
        runs.append(totals)
        print(f"{name}_cpu_s = {cpu_s:.1f}")
    for corner, path in corner_models().items():
        cases = CORNER_CASES.get(corner, CORNER_CASES_DEFAULT)
        totals, cpu_s = run_image(folder, "logic_train", {"rd": path}, f"logic_train_{corner}",
                                  [f"+cases={cases}"])
        if totals["cases"] != len(cases.split(",")):
            raise RunError(f"{folder}/logic_train_{corner}.log: {totals['cases']} cases ran")
        vvp_cpu += cpu_s
        runs.append(totals)
        print(f"logic_train_{corner}_cpu_s = {cpu_s:.1f}")
    try:
        totals = combine(runs)
    except SummaryError as error:
        raise RunError(str(error)) from None
    for key in ("failures", "checks", "cases", "reset_unknowns"):
        print(f"{key} = {totals[key]}")
    print(f"logic_spice_cpu_s = {spice_cpu:.1f}")
    print(f"logic_vvp_cpu_s = {vvp_cpu:.1f}")
    print(f"logic_cpu_s = {spice_cpu + vvp_cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
