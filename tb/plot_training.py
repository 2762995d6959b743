"""Generates doc/img/training_trace_tt.png: the read training trace of one case on the read path's model.

    python3 tb/plot_training.py FOLDER [--case gate_p1] [--out doc/img/training_trace_tt.png] [--commit 3af6c1d]

FOLDER is bench blocks' part rdmargin's folder of one run (build/signoff/make-training-plot/spec/blocks/tt/
rdmargin after `make training-plot`): it holds logic_train.log (tb/logic/logic_train.sv's output, with
the trace of step 3 of rtl/train.sv) and rd_model.txt (the model's parameters at the run's corner). For
each DQ bit of the byte the figure draws, over the delay codes 0..63,
  - the codes that passed in the training's sweep (16 PRBS7 words compared at each code), as bars;
  - the model's window: the codes whose sampling point lies within the bit's pass window on the model
    ([m, 1 - m] of the bit at the trained whole-UI offset, lofzq/read_margin.py), as an outline;
  - the trained code, as a marker, with the bit's margin (UI) at the right.
The title names the source (the model, not transistors), the case and the run (bench and corner from the
folder, which must be the corner of rd_model.txt's note, and the commit of this tree unless --commit names
another). The log and the parameters are read with lofzq/read_margin.py, whose checks apply:
a missing, garbled or inconsistent file stops the plot with an error.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lofzq.rd_model import CODES, read_parameters  # noqa: E402
from lofzq.read_margin import MarginError, case_margin, closure_ui, model_tables, stated_values  # noqa: E402
from lofzq.run_name import RunNameError, bench_corner, commit_or_tree, run_name  # noqa: E402


def corner_of(param_path):
    """The corner named in the parameter file's note ('# corner NAME, ...')."""
    for line in Path(param_path).read_text().splitlines():
        if match := re.match(r"^# corner (\S+?),", line):
            return match.group(1)
    raise MarginError(f"{param_path}: no '# corner NAME,' note")


def title(folder, commit, corner, case, margin_ui):
    """The title; the folder's corner must be the one the model's parameters were measured at."""
    bench, folder_corner = bench_corner(folder)
    if folder_corner != corner:
        raise RunNameError(f"{folder}: a run at {folder_corner}, but rd_model.txt names corner {corner}")
    return (f"Read training on the read path's model, case {case}: margin {margin_ui:.3f} UI\n"
            f"{run_name(bench, corner, commit)}")


def runs(codes):
    """[(first, last)] of the runs of True in a list indexed by code."""
    out, start = [], None
    for code, flag in enumerate(list(codes) + [False]):
        if flag and start is None:
            start = code
        if not flag and start is not None:
            out.append((start, code - 1))
            start = None
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("--case", default="gate_p1")
    parser.add_argument("--out", default=str(ROOT / "doc" / "img" / "training_trace_tt.png"))
    parser.add_argument("--commit", help="the commit the run was made on (default: this tree's)")
    args = parser.parse_args()
    commit = commit_or_tree(args.commit)
    folder = Path(args.folder)
    log, param = folder / "logic_train.log", folder / "rd_model.txt"
    if not log.is_file():
        raise MarginError(f"{log}: missing")
    text = log.read_text()
    result = case_margin(text, args.case, param)
    stated = stated_values(text)
    path, sens, offset, hyst = model_tables(read_parameters(param))
    corner = corner_of(param)
    nbits = len(result["settings"])

    fig, ax = plt.subplots(figsize=(7.0, 3.8), dpi=100)
    for bit, (skew, off, code, flagged) in enumerate(result["settings"]):
        passes = [result["trace"][c][bit] for c in range(CODES)]
        for lo, hi in runs(passes):
            ax.add_patch(Rectangle((lo - 0.5, bit - 0.3), hi - lo + 1, 0.6, color="tab:blue", alpha=0.55, lw=0))
        inside = []
        for c in range(CODES):
            x = off + path[c] / stated["ui_ps"] - stated["pre_tog"] - skew
            m = closure_ui(c, sens, offset, hyst, stated)
            inside.append(m <= x <= 1 - m)
        for lo, hi in runs(inside):
            ax.add_patch(Rectangle((lo - 0.5, bit - 0.38), hi - lo + 1, 0.76, fill=False, ec="black", lw=0.9,
                                   ls="--"))
        ax.plot([code], [bit], marker="v" if not flagged else "x", color="tab:red", ms=7, zorder=5)
        ax.text(CODES + 0.5, bit, f"{result['bits'][bit][2]:+.3f}", va="center", fontsize=7)
    ax.set_xlim(-1, CODES + 6)
    ax.set_ylim(-0.7, nbits - 0.3)
    ax.set_yticks(range(nbits))
    ax.set_yticklabels([f"DQ{bit} ({s[0]:+.2f} UI)" for bit, s in enumerate(result["settings"])], fontsize=7)
    ax.set_xlabel("read delay code", fontsize=8, labelpad=2)
    ax.tick_params(axis="x", labelsize=8)
    ax.set_title(title(folder, commit, corner, args.case, result["margin_ui"]), fontsize=8)
    ax.text(-0.2, -0.2, "bars: codes that passed in train's sweep (16 PRBS7 words a code); dashed: the model's "
            "window (3-sigma jitter, DQ spread,\naperture, VDD bounce); v: trained code; right: the bit's margin, "
            "UI.", transform=ax.transAxes, fontsize=6, va="top")
    fig.subplots_adjust(left=0.17, right=0.97, top=0.90, bottom=0.25)
    fig.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (MarginError, RunNameError) as error:
        print(f"plot_training: {error}", file=sys.stderr)
        sys.exit(1)
