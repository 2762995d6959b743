"""Generates doc/img/channel_loss.png and doc/img/channel_pulse.png from a run of bench/check_chan3.sp.

    python3 tb/plot_channel.py build/signoff/make-lane-tt/spec/lane/tt/check_chan3 [--commit 3af6c1d]

reads the run's chan_ac.txt and chan_tran.txt (the lane bench runs the check at every corner) and
draws the victim's S21 with its near- and far-end crosstalk, and the pulse response of one 125 ps
bit from .tran beside the one from the FFT of the .ac S21 (lofzq.channel). Each title names the run
(bench, corner and the commit of this tree unless --commit names another).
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

from lofzq import channel  # noqa: E402
from lofzq.run_name import RunNameError, commit_or_tree, folder_run_name  # noqa: E402
from lofzq.waves import read_wrdata  # noqa: E402


def titles(folder, commit):
    """The loss plot's and the pulse plot's titles."""
    run = folder_run_name(folder, commit)
    return (f"chan3: 3 coupled 40 ohm lines, 250 ps\n{run}", f"chan3 pulse response, victim\n{run}")


def main(folder, commit):
    folder = Path(folder)
    loss_title, pulse_title = titles(folder, commit)
    ac = read_wrdata(folder / "chan_ac.txt", ["s21_re", "s21_im", "nextdb", "fextdb"])
    tran = read_wrdata(folder / "chan_tran.txt", ["v(src)", "v(f2)"])
    f = ac["time"]
    s21 = ac["s21_re"] + 1j * ac["s21_im"]
    out = ROOT / "doc" / "img"
    out.mkdir(parents=True, exist_ok=True)

    on = f <= 20e9
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    ax.plot(f[on] / 1e9, 20 * np.log10(np.abs(s21[on])), label="S21, victim")
    ax.plot(f[on] / 1e9, ac["fextdb"][on], label="far-end crosstalk, one neighbour")
    ax.plot(f[on] / 1e9, ac["nextdb"][on], label="near-end crosstalk, one neighbour")
    at4 = channel.s21_db(f, s21, 4e9)
    ax.plot([4], [at4], "o", color="k")
    ax.annotate(f"{at4:.2f} dB at 4 GHz", (4, at4), textcoords="offset points", xytext=(8, 6))
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB, 40 ohm system")
    ax.set_ylim(-60, 2)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="lower left")
    ax.set_title(loss_title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "channel_loss.png")
    plt.close(fig)

    t, y = channel.pulse_response(f, s21 / 2, tran["time"], tran["v(src)"])
    err = channel.peak_error_pct(tran["time"], tran["v(f2)"], t, y)
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    ax.plot(tran["time"] * 1e9, tran["v(src)"] / 2, color="0.6", label="input, 125 ps bit (at a matched load)")
    ax.plot(tran["time"] * 1e9, tran["v(f2)"], label=".tran at the far end")
    keep = t <= tran["time"][-1]
    ax.plot(t[keep] * 1e9, y[keep], "--", label=f"FFT of .ac S21 (peak difference {err:.2f}%)")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V, 1 V source")
    ax.set_xlim(0, 2)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    ax.set_title(pulse_title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "channel_pulse.png")
    plt.close(fig)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="the run folder of check_chan3")
    parser.add_argument("--commit", help="the commit the run was made on (default: this tree's)")
    args = parser.parse_args()
    try:
        main(args.folder, commit_or_tree(args.commit))
    except RunNameError as error:
        sys.exit(f"plot_channel: {error}")
