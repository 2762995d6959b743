"""Generates doc/img/write_eye_tt.png: the victim's write eye at the DRAM pad from a run of the lane bench.

    python3 tb/plot_eye.py build/signoff/make-lane-tt/spec/lane/tt/lane_eye [--commit 3af6c1d]

reads the eye run's lane.txt (the lane bench writes it at every corner), folds the victim's DQ at the
DRAM pad over that run's burst (128 bits at the driver codes of the run, both neighbours and the
mult=13 aggressor switching) on the bit grid that tb/lane.py measures its eye on, two UI wide, and draws how
often the traces pass each point (log scale), with the DRAM's reference VDDQ/4 and the eye's height
and width (lofzq.eye) in the title, which names the run (bench, corner and the commit of this tree unless
--commit names another). The file is named for tt, the corner it is committed from.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

from lane import EYE_RUN, RUNS, UI, Plan, victim_eye  # noqa: E402
from lofzq.run_name import RunNameError, commit_or_tree, folder_run_name  # noqa: E402
from lofzq.waves import read_wrdata  # noqa: E402


def title(folder, commit, height, width, bits):
    return (f"write eye, transistor victim, 15 aggressors: {height * 1e3:.1f} mV, {width:.2f} UI ({bits} bits)\n"
            f"{folder_run_name(folder, commit)}")


def main(folder, commit, name="write_eye_tt.png"):
    folder = Path(folder)
    w = read_wrdata(folder / "lane.txt", ["v(dq_far)", "v(vddq_d,vssq_d)"])
    time, wave = w["time"], w["v(dq_far)"]
    # the burst timing does not depend on the codes; the codes given here only fill the plan
    spec = RUNS[EYE_RUN]
    codes = {"pu": 24, "pd": 24, "wdqs": 0, "wdqs_late": 0, "wdqs_delay": 0.0, "rdqs": 0, "rdqs_late": 0,
             "rdqs_delay": 0.0}
    burst = Plan(codes, spec).writes[0]
    vddq = float(np.median(w["v(vddq_d,vssq_d)"]))
    threshold = vddq / 4
    height, width, t0 = victim_eye(time, wave, burst, threshold)

    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    n = burst["bits"].size
    grid = np.arange(0, 2 * UI, 0.5e-12)               # each trace: from half a UI before bit k, 2 UI long
    phase, level = [], []
    for k in range(n - 1):
        a = t0 + (k - 0.5) * UI
        phase.append(grid / UI)
        level.append(np.interp(a + grid, time, wave) * 1e3)
    phase, level = np.concatenate(phase), np.concatenate(level)
    counts, xe, ye = np.histogram2d(phase, level, bins=(200, 140), range=((0, 2), (-60, 320)))
    ax.imshow(np.log1p(counts.T), origin="lower", aspect="auto", cmap="Blues",
              extent=(xe[0], xe[-1], ye[0], ye[-1]))
    ax.axhline(threshold * 1e3, color="k", lw=0.8, ls="--", label="DRAM reference VDDQ/4")
    ax.set_xlabel("time (UI of 125 ps)")
    ax.set_ylabel("DQ at the DRAM pad (mV)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="upper right")
    ax.set_title(title(folder, commit, height, width, n), fontsize=9)
    fig.tight_layout()
    out = ROOT / "doc" / "img"
    out.mkdir(parents=True, exist_ok=True)
    fig.savefig(out / name)
    plt.close(fig)
    print(f"{out / name}: height {height * 1e3:.1f} mV, width {width:.2f} UI")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="the lane bench's eye run folder")
    parser.add_argument("--commit", help="the commit the run was made on (default: this tree's)")
    args = parser.parse_args()
    try:
        main(args.folder, commit_or_tree(args.commit))
    except RunNameError as error:
        sys.exit(f"plot_eye: {error}")
