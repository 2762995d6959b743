"""Generates doc/img/ssn.png and prints the table of make ssn: the write eye and ZQ codes against switching aggressors.

    python3 tb/plot_ssn.py build/ssn/tt/spec/blocks/tt/ssn [--out doc/img/ssn.png] [--commit 3af6c1d]

reads ssn_points.txt in the folder of bench blocks' part ssn (tb/blocks/ssn.py), prints every point as one
Markdown table (lofzq.ssn.table) and the worst of them, and draws the victim's eye height at the DRAM pad
against the count of switching aggressors (PRBS7, and the burst length of the lowest eye) and against the
burst length at the largest count, with the die's VDDQ - VSSQ bounce beside it. The title names the run
(bench, corner and the commit of this tree unless --commit names another). MODEL figures: no noise or
jitter beyond what the model's blocks give. A missing or garbled results file fails, and so does one that
records a failed ZQ point (after its table and plot).
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lofzq import ssn  # noqa: E402
from lofzq.edges import MeasureError  # noqa: E402
from lofzq.run_name import RunNameError, commit_or_tree, folder_run_name  # noqa: E402

UI_PS = 125.0
PEAK_BURSTS = (32, 40, 50)   # 125 and 99 MHz, check_pkg's impedance peak at ss and tt; 80 MHz, the LC resonance


def series(points, key, **match):
    chosen = [p for p in points if all(p[k] == v for k, v in match.items())]
    chosen.sort(key=lambda p: p[key])
    return [p[key] for p in chosen], chosen


def title(folder, commit):
    return (f"Write model at full width: eye against switching aggressors (model)\n"
            f"{folder_run_name(folder, commit)}")


def plot(points, heading, out):
    limit = max(p["aggressors"] for p in points)
    bursts = sorted({p["burst"] for p in points if p["burst"] and p["aggressors"] < limit and p["aggressors"]})
    fig, (by_count, by_burst) = plt.subplots(1, 2, figsize=(10, 3.8), dpi=90)

    for burst, style in [(0, "o-")] + [(n, "s--") for n in bursts]:
        chosen = [p for p in points if p["aggressors"] == 0 or p["burst"] == burst]
        chosen.sort(key=lambda p: p["aggressors"])
        by_count.plot([p["aggressors"] for p in chosen], [p["eye_height_mv"] for p in chosen], style, ms=4,
                      label=ssn.pattern_name(burst))
    by_count.set_xlabel("switching aggressors")
    by_count.set_ylabel("eye height at the DRAM pad (mV)")
    by_count.set_title(f"victim lane {ssn.VICTIM} on PRBS7", fontsize=10)
    by_count.grid(alpha=0.3)
    by_count.legend(fontsize=8)

    lengths, chosen = series([p for p in points if p["burst"]], "burst", aggressors=limit)
    by_burst.plot(lengths, [p["eye_height_mv"] for p in chosen], "o-", ms=3, label="eye height")
    prbs = [p for p in points if p["aggressors"] == limit and p["burst"] == 0]
    if prbs:
        by_burst.axhline(prbs[0]["eye_height_mv"], color="grey", ls=":", label=f"{limit} on PRBS7")
    by_burst.set_xlabel(f"burst length n (n ones, n zeros), {limit} aggressors in phase")
    by_burst.set_ylabel("eye height (mV)")
    by_burst.grid(alpha=0.3)
    bounce = by_burst.twinx()
    bounce.plot(lengths, [p["bounce_mv"] for p in chosen], "^-", color="tab:red", ms=3, lw=0.8)
    bounce.set_ylabel("die VDDQ - VSSQ pk-pk (mV)", color="tab:red")
    # the burst's fundamental, 1 / (2 n UI), on the package's impedance peak and its resonance
    for n in PEAK_BURSTS:
        by_burst.axvline(n, color="grey", lw=0.6)
        by_burst.text(n, by_burst.get_ylim()[1], f" {1e6 / (2 * UI_PS * n):.0f} MHz", fontsize=7, va="top")
    by_burst.legend(fontsize=8, loc="lower right")

    fig.suptitle(heading, fontsize=10)
    fig.tight_layout(rect=(0, 0, 1, 0.92))
    fig.savefig(out)
    plt.close(fig)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "img" / "ssn.png")
    parser.add_argument("--commit", help="the commit the run was made on (default: this tree's)")
    args = parser.parse_args(argv)
    heading = title(args.folder, commit_or_tree(args.commit))
    path = args.folder / "ssn_points.txt"
    points = ssn.read_points(path)
    failed = ssn.failures(path)
    notes = [line[2:] for line in path.read_text().splitlines() if line.startswith("# ") and not line.startswith("# failed")]
    print(ssn.table(points))
    worst = ssn.worst_point(points)
    print(f"\n{'; '.join(notes)}")
    print(f"worst eye: {worst['eye_height_mv']:.1f} mV, {worst['eye_width_ui']:.2f} UI at {worst['aggressors']} "
          f"aggressors, {ssn.pattern_name(worst['burst'])}; {points[0]['bits']} bits simulated a point (MODEL)")
    plot(points, heading, args.out)
    print(f"wrote {args.out}")
    if failed:
        raise MeasureError("the ZQ model failed at:\n  " + "\n  ".join(failed))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, RunNameError) as error:
        print(f"plot_ssn: {error}", file=sys.stderr)
        sys.exit(1)
