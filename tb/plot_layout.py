"""Generates doc/img/phy_slice_layout.png: the routed phy_slice with its eighteen macros, from the flow's GDS.

    python3 tb/plot_layout.py WORK [--commit 3af6c1d] [--out doc/img/phy_slice_layout.png]

WORK is the flow's folder (build/flow after `make flow`). KLayout draws the top's final GDS in batch mode
($PYTHON_EXE with its klayout module, the same script run with --render): M1 to M5 dotted in blues
(the macros and the top's cells), M6 and M7 solid (the top's own routes over them). matplotlib adds the
title, which names the run by bench flow (its rows sit at tt) and the commit of this tree, unless
--commit names another, and the axes in um.
"""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lofzq.run_name import RunNameError, commit_or_tree, run_name  # noqa: E402

PIXELS = 1200


# GDS layer, colour and dither pattern (0 solid, 1 clear, 5 dense dots) of each metal drawn, bottom first
LAYERS = [(19, 0x9aa7b8, 5), (20, 0x7d8ea6, 5), (30, 0x6f8fb0, 5), (40, 0x5b86b8, 5), (50, 0x3f6fa8, 5),
          (60, 0xe08a2e, 0), (70, 0xc0392b, 0)]


def render(gds, png):
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.clear_layers()
    for layer, colour, pattern in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/0@{index + 1}"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = round(PIXELS * box.height() / box.width())
    view.save_image_with_options(png, PIXELS, height, 0, 1, 0, db.DBox(box), False)
    print(f"{box.left} {box.bottom} {box.right} {box.top}")


def title(commit):
    return f"phy_slice routed with its 16 dq_lane and 2 byte_ctl macros (layout)\n{run_name('flow', 'tt', commit)}"


def main(argv):
    if len(argv) == 4 and argv[1] == "--render":
        render(*argv[2:])
        return 0

    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("work", type=Path)
    parser.add_argument("--commit", help="the commit the run was made on (default: this tree's)")
    parser.add_argument("--out", type=Path, default=Path("doc/img/phy_slice_layout.png"))
    args = parser.parse_args(argv[1:])

    gds = args.work / "results" / "asap7" / "phy_slice" / "base" / "6_final.gds"
    python = os.environ.get("PYTHON_EXE")
    try:
        heading = title(commit_or_tree(args.commit))
    except RunNameError as error:
        sys.exit(f"plot_layout: {error}")
    if not gds.is_file():
        sys.exit(f"plot_layout: {gds}: missing")
    if not python:
        sys.exit("plot_layout: PYTHON_EXE (a Python with the klayout module) is not set")

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with tempfile.TemporaryDirectory() as folder:
        png = Path(folder) / "layout.png"
        run = subprocess.run([python, __file__, "--render", str(gds), str(png)],
                             capture_output=True, text=True)
        if run.returncode != 0 or not png.is_file():
            sys.exit(f"plot_layout: KLayout failed:\n{run.stdout}{run.stderr}")
        left, bottom, right, top = (float(v) for v in run.stdout.split()[-4:])
        image = plt.imread(png)

    figure, axes = plt.subplots(figsize=(5.2, 5.2 * (top - bottom) / (right - left) + 0.6))
    axes.imshow(image, extent=(left, right, bottom, top))
    axes.set_xlabel("um from the die edge")
    axes.set_ylabel("um along the edge")
    axes.set_title(heading, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=110)
    print(f"plot_layout: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
