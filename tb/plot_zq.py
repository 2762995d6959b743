"""Generates doc/img/zq_codes.png: the ZQ loops' codes against comparator steps, from a zq bench run.

    python3 tb/plot_zq.py TRACE [TRACE_OPEN] [--out doc/img/zq_codes.png] [--label "tt, ..."]

TRACE is the zq_steps.txt that the zq bench writes in its run folder (build/signoff/zq/spec/zq/tt/zq/
zq_steps.txt after `signoff sim signoff/lofzq.toml zq --corner tt --out build/signoff/zq`): a header
line of figures, then one line 'step pd pu' per comparator step. TRACE_OPEN, if given, is the same
file from a run with ZQ_RZQ=open, drawn in a second panel.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_steps(path):
    """(figures, steps, pd, pu) of a zq_steps.txt; a missing or garbled file raises SystemExit."""
    path = Path(path)
    if not path.is_file():
        sys.exit(f"plot_zq: no such file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][0] != "#":
        sys.exit(f"plot_zq: {path} has no header line of figures")
    figures = dict(word.split("=", 1) for word in lines[0][1:] if "=" in word)
    try:
        rows = [tuple(int(word) for word in line) for line in lines[1:]]
    except ValueError:
        sys.exit(f"plot_zq: {path}: a step line does not read as three whole numbers")
    if not rows or any(len(row) != 3 for row in rows):
        sys.exit(f"plot_zq: {path}: no steps, or a line without step, pd and pu")
    steps, pd, pu = zip(*rows)
    return figures, steps, pd, pu


def panel(axis, figures, steps, pd, pu, title):
    axis.step(steps, pd, where="post", label="pull-down code", color="tab:blue")
    axis.step(steps, pu, where="post", label="pull-up code", color="tab:red")
    axis.set_xlabel("comparator step (8 to 14 ns each)")
    axis.set_ylabel("code")
    axis.set_ylim(-2, 65)
    axis.grid(alpha=0.3)
    lines = [", ".join(f"{key} {figures[key]}" for key in keys if key in figures)
             for keys in (("pd_code", "pu_code"), ("cal_us", "zq_open", "open_us"))]
    axis.set_title("\n".join([title] + [line for line in lines if line]), fontsize=9)
    axis.legend(loc="best", fontsize=8)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("trace")
    parser.add_argument("trace_open", nargs="?")
    parser.add_argument("--out", default="doc/img/zq_codes.png")
    parser.add_argument("--label", default="")
    args = parser.parse_args()
    traces = [(args.trace, "RZQ 240 ohm")] + ([(args.trace_open, "RZQ open")] if args.trace_open else [])
    fig, axes = plt.subplots(1, len(traces), figsize=(4.2 * len(traces), 3.6), squeeze=False)
    for axis, (path, title) in zip(axes[0], traces):
        panel(axis, *read_steps(path), f"{title}{', ' + args.label if args.label else ''}")
    fig.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(args.out, dpi=90)


if __name__ == "__main__":
    main()
