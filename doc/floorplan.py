"""Generates doc/img/floorplan.png: the byte's column of slices, its centre block and its long nets."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

PITCH = 40        # um, slice pitch along the die edge
DEPTH = 80        # um, slice depth from the die edge
CENTRE = (360, 480)

# blocks: name, top, bottom (um from the top of the column)
BLOCKS = ([(f"DQ{k}", PITCH * k, PITCH * (k + 1)) for k in range(4)]
          + [("DQS0", 160, 200)]
          + [(f"DQ{k}", 200 + PITCH * (k - 4), 200 + PITCH * (k - 3)) for k in range(4, 8)]
          + [(f"DQ{k}", 480 + PITCH * (k - 8), 480 + PITCH * (k - 7)) for k in range(8, 12)]
          + [("DQS1", 640, 680)]
          + [(f"DQ{k}", 680 + PITCH * (k - 12), 680 + PITCH * (k - 11)) for k in range(12, 16)])

# long nets: x of the drawn line, from y, to y, taps, colour, label
NETS = [
    (100, 420, 20, [], "tab:red", "ck0..ck3, rstb: balanced tree from the clock entry, 100 um M7 leaf a slice"),
    (100, 420, 820, [], "tab:red", None),
    (118, 420, 20, [], "tab:green", "w0..w7 from the 16:8 stage, 100 um M5 leaf a slice"),
    (118, 420, 820, [], "tab:green", None),
    (136, 420, 20, [20], "tab:blue", "pc0..pc5, dc0..dc5 from the code register, M5, 400 um to DQ0"),
    (136, 420, 820, [820], "tab:blue", None),
    (154, 180, 20, [140, 100, 60, 20], "tab:purple", "read DQS spines: 160 um M7, taps every 40 um"),
    (154, 180, 340, [220, 260, 300, 340], "tab:purple", None),
    (154, 660, 500, [620, 580, 540, 500], "tab:purple", None),
    (154, 660, 820, [700, 740, 780, 820], "tab:purple", None),
]


def main():
    figure, axes = plt.subplots(figsize=(5.6, 8.2), dpi=100)
    for name, top, bottom in BLOCKS:
        fill = "#f2d7a6" if name.startswith("DQS") else "#dde6f0"
        axes.add_patch(Rectangle((0, top), DEPTH, bottom - top, facecolor=fill, edgecolor="black", lw=0.6))
        axes.text(DEPTH / 2 + 6, (top + bottom) / 2, name, ha="center", va="center", fontsize=7)
        axes.plot([10], [(top + bottom) / 2], marker="o", color="goldenrod", ms=5)
    axes.add_patch(Rectangle((0, CENTRE[0]), DEPTH, CENTRE[1] - CENTRE[0], facecolor="#e4e4e4",
                             edgecolor="black", lw=0.6))
    axes.text(DEPTH / 2, 420, "centre\nclock entry\ncode register\nZQ logic\nZQ block\nZQ pin",
              ha="center", va="center", fontsize=6)

    for x, start, end, taps, colour, label in NETS:
        axes.plot([DEPTH, x, x], [start, start, end], color=colour, lw=1.4)
        for tap in taps:
            axes.plot([DEPTH, x], [tap, tap], color=colour, lw=0.6, ls=":")
            axes.plot([x], [tap], marker=".", color=colour, ms=5)
        if label:
            axes.plot([], [], color=colour, lw=1.4, label=label)

    axes.plot([], [], marker="o", color="goldenrod", ls="", ms=4, label="bump over each driver (5 um strap of M6 and M7)")
    axes.set_xlim(-20, 170)
    axes.set_ylim(850, -10)
    axes.set_aspect("equal")
    axes.set_xlabel("um from the die edge")
    axes.set_ylabel("um along the edge")
    axes.set_title("Byte floorplan: 18 slices at 40 um pitch, 840 um", fontsize=9)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.07), fontsize=7, frameon=False)
    figure.tight_layout()
    out = Path(__file__).resolve().parent / "img" / "floorplan.png"
    figure.savefig(out, dpi=100)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
