"""Generates doc/img/model_write_eye_ss_hot.png: the write model's eye at full width from a run of bench blocks.

    python3 tb/plot_model_eye.py build/signoff/make-model-eye-ss_hot/spec/blocks/ss_hot/wrmodel [--commit 3af6c1d]

reads the model's run folder (wr_model.txt, wr_far.txt: sixteen lanes side by side on the coupled lines,
PRBS7 on each from its own register state, three periods of 127 bits), finds the worst of the lanes
between two switching neighbours as the bench does (lofzq.wr_model.full_width_eyes, worst_lane), folds
that lane's DRAM pad over the third period's 127 bits on its bit grid, two UI wide, and draws how often
the traces pass each point (log scale), with the DRAM's reference VDDQ/4. The title names the model,
the lane, the bits, the eye and the run (bench, corner and the commit of this tree unless --commit names
another). MODEL figures: no noise or jitter beyond what the model's blocks give.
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

from lofzq import wr_model  # noqa: E402
from lofzq.run_name import RunNameError, commit_or_tree, folder_run_name  # noqa: E402
from lofzq.zq_model import read_parameters  # noqa: E402

UI = wr_model.UI_PS * 1e-12


def title(folder, commit, lane, worst):
    return (f"write eye, MODEL, 16 lanes switching\nworst lane {lane}: {worst.height_v * 1e3:.1f} mV, "
            f"{worst.width_ui:.2f} UI ({wr_model.PERIOD} bits)\n{folder_run_name(folder, commit)}")


def main(folder, commit, name="model_write_eye_ss_hot.png"):
    folder = Path(folder).resolve()
    eyes = wr_model.full_width_eyes(folder)
    lane, worst = wr_model.worst_lane({k: result for k, (result, _) in eyes.items()})
    t0 = eyes[lane][1]
    table = read_parameters(folder / wr_model.PARAM_NAME)
    vddq = table["vddq"][0]
    waves = wr_model.read_far(folder, int(table["wr_n_lanes"][0]))
    time, wave = waves["time"], waves[f"far{lane}"]

    fig, ax = plt.subplots(figsize=(5.5, 3.5), dpi=100)
    grid = np.arange(0, 2 * UI, 0.5e-12)
    phase, level = [], []
    for k in range(wr_model.PERIOD - 1):
        a = t0 + (k - 0.5) * UI
        phase.append(grid / UI)
        level.append(np.interp(a + grid, time, wave) * 1e3)
    phase, level = np.concatenate(phase), np.concatenate(level)
    counts, xe, ye = np.histogram2d(phase, level, bins=(200, 140), range=((0, 2), (-60, 320)))
    ax.imshow(np.log1p(counts.T), origin="lower", aspect="auto", cmap="Oranges",
              extent=(xe[0], xe[-1], ye[0], ye[-1]))
    ax.axhline(vddq / 4 * 1e3, color="k", lw=0.8, ls="--", label="DRAM reference VDDQ/4")
    ax.set_xlabel("time (UI of 125 ps)")
    ax.set_ylabel("DQ at the DRAM pad (mV)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="upper right")
    ax.set_title(title(folder, commit, lane, worst), fontsize=9)
    fig.tight_layout()
    out = ROOT / "doc" / "img"
    out.mkdir(parents=True, exist_ok=True)
    fig.savefig(out / name)
    plt.close(fig)
    print(f"{out / name}: lane {lane}, height {worst.height_v * 1e3:.1f} mV, width {worst.width_ui:.2f} UI")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="bench blocks' wrmodel folder")
    parser.add_argument("--commit", help="the commit the run was made on (default: this tree's)")
    args = parser.parse_args()
    try:
        main(args.folder, commit_or_tree(args.commit))
    except RunNameError as error:
        sys.exit(f"plot_model_eye: {error}")
