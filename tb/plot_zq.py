"""Draws doc/img/zq_codes.png: the ZQ codes step by step from zq bench runs (RZQ 240 and open), schematic
and model on the same axes.

    python3 tb/plot_zq.py RUN/zq/zq_steps.txt [RUN_OPEN/zq_open/zq_steps.txt] [--out doc/img/zq_codes.png]
        [--commit 3af6c1d]

Each panel names its run by the bench and corner of the files' run field and the commit of this tree,
unless --commit names another.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lofzq.run_name import RunNameError, bench_corner, commit_or_tree, run_name  # noqa: E402
from lofzq.zq_model import ModelError, read_steps  # noqa: E402


def model_beside(trace):
    """The model's zq_steps.txt that the zq bench writes beside a transistor loop's: FOLDER_model/."""
    folder = Path(trace).resolve().parent
    return folder.with_name(folder.name + "_model") / "zq_steps.txt"


def load(path, source):
    """read_steps() of a file that must come from `source` and name its corner, run and RZQ."""
    figures, rows = read_steps(path)
    if figures.get("source") != source:
        raise ModelError(f"{path}: source {figures.get('source')!r}, expected {source!r}")
    if missing := [key for key in ("corner", "run", "rzq", "pd_code", "pu_code") if key not in figures]:
        raise ModelError(f"{path}: the header names no {', '.join(missing)}")
    return figures, rows


def ends(figures):
    text = f"PD {figures['pd_code']}, PU {figures['pu_code']}"
    if "cal_us" in figures:
        text += f", {figures['cal_us']} us"
    flags = [key[3:] for key in ("zq_open", "zq_short", "zq_rail") if figures.get(key) == "1"]
    return text + (f" ({', '.join(flags)})" if flags else "")


def title(fig_s, fig_m, commit):
    """A panel's title. The files' run field is the run's folder, of which only the bench and corner are shown."""
    for key in ("corner", "run", "rzq"):
        if fig_s.get(key) != fig_m.get(key):
            raise ModelError(f"the schematic's and the model's files differ in {key}: {fig_s.get(key)} against "
                             f"{fig_m.get(key)}")
    if not fig_s.get("run"):
        raise RunNameError("the files name no run")
    bench, corner = bench_corner(fig_s["run"])
    if corner != fig_s["corner"]:
        raise RunNameError(f"run {fig_s['run']} is at {corner}, but the files name corner {fig_s['corner']}")
    rzq = "RZQ open" if fig_s["rzq"] == "open" else f"RZQ {fig_s['rzq']} ohm"
    return (f"ZQ codes, {rzq}\n{run_name(bench, corner, commit)}\n"
            f"schematic: {ends(fig_s)}\nmodel: {ends(fig_m)}")


def panel(axis, schematic, model, commit):
    (fig_s, rows_s), (fig_m, rows_m) = schematic, model
    heading = title(fig_s, fig_m, commit)
    # the schematic wide and pale, the model thin and dashed on top, so that both show where they agree
    for rows, style, width, alpha, source in ((rows_s, "-", 2.4, 0.45, "schematic"), (rows_m, "--", 1.1, 1.0, "model")):
        steps, pd, pu = zip(*rows)
        axis.step(steps, pd, where="post", ls=style, lw=width, alpha=alpha, color="tab:blue", label=f"PD, {source}")
        axis.step(steps, pu, where="post", ls=style, lw=width, alpha=alpha, color="tab:red", label=f"PU, {source}")
    axis.set_xlabel("comparator step (8 to 14 ns each)")
    axis.set_ylabel("code")
    codes = [code for rows in (rows_s, rows_m) for _, pd, pu in rows for code in (pd, pu)]
    axis.set_ylim(max(-1, min(codes) - 3), min(64, max(codes) + 5))
    axis.grid(alpha=0.3)
    axis.set_title(heading, fontsize=8)
    axis.legend(loc="best", fontsize=7, ncol=2)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("trace")
    parser.add_argument("trace_open", nargs="?")
    parser.add_argument("--model", help="the model's zq_steps.txt for TRACE (default: beside it, in FOLDER_model/)")
    parser.add_argument("--model-open", help="the model's zq_steps.txt for TRACE_OPEN (default: beside it)")
    parser.add_argument("--out", default="doc/img/zq_codes.png")
    parser.add_argument("--commit", help="the commit the runs were made on (default: this tree's)")
    args = parser.parse_args()
    pairs = [(args.trace, args.model or model_beside(args.trace))]
    if args.trace_open:
        pairs.append((args.trace_open, args.model_open or model_beside(args.trace_open)))
    try:
        commit = commit_or_tree(args.commit)
        panels = [(load(schematic, "schematic"), load(model, "model")) for schematic, model in pairs]
        fig, axes = plt.subplots(1, len(panels), figsize=(4.6 * len(panels), 4.2), squeeze=False)
        for axis, (schematic, model) in zip(axes[0], panels):
            panel(axis, schematic, model, commit)
    except (ModelError, RunNameError) as error:
        sys.exit(f"plot_zq: {error}")
    fig.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(args.out, dpi=90)


if __name__ == "__main__":
    main()
