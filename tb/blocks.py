"""Benches `blocks` and `delay`, and the decks of bench `zqmodel`: leaf blocks' decks in tb/blocks/ at signoff's corner.

Each tb/blocks/BLOCK.sp loads its block with the next stage and echoes its figures as
'BLOCK_NAME = number' and 'deck_done = 1' at its end. A companion tb/blocks/BLOCK.py, where
there is one, has measure(values, folder) -> {figure: value}, which reads what the deck wrote
in its folder with the measurement code of lofzq/. Every figure is printed as 'name = number';
the rows of signoff/lofzq.toml judge those that the specification names.

    python3 tb/blocks.py            bench blocks: every deck that no other bench owns
    python3 tb/blocks.py delay      bench delay: the delay line's deck alone (dqs_step_ps, dqs_range_ps)
    python3 tb/blocks.py zqmodel    the decks of bench zqmodel alone: the driver leg's conductance per
                                    code and the comparator (bench zqmodel itself is tb/zqmodel.py,
                                    which runs them through run() and then the model)

Bench blocks also runs the write path's real-number model at full width (model/wr_*.sv through
lofzq/wr_model.py, part `wrmodel`): tb/blocks/drv_leg.sp (the codes nearest 240 ohm a leg, as the lane
takes them, and the legs' tables), tb/wrmodel_drv.sp (the transistor driver's edges at those codes) and
tb/wrmodel_chan.sp (the channel's step responses) at the corner, each in a folder of its own; then sixteen
lanes side by side on the coupled lines, PRBS7 on each from its own register state, three periods of 127
bits. Its figures are the MODEL's, with no noise or jitter beyond what its blocks give (the bits' edges on
an ideal grid): the eye at VDDQ/4 at the DRAM pad of every lane between two switching neighbours over the
third period, the worst of them reported:
    model_eye_height_mv, model_eye_width_ui   that eye (mV, UI)
    model_eye_lane       its lane (1..14)
    model_eye_bits       bits in that eye (127); model_bits: bits simulated, all lanes
    model_pu_code, model_pd_code               the codes the model ran at
    model_bounce_mv, model_droop_mv            the die's VDDQ - VSSQ and its VDDQ against the board's ground,
                                               peak-to-peak over the last period
    model_eye_cpu_s      CPU seconds of the three decks, Verilator's compile and the run
BLOCKS=wrmodel runs that part alone.

BLOCKS=ssn runs the switching sweep (part `ssn`, tb/blocks/ssn.py, which says what it prints): the same
model and decks at every count of switching aggressors and burst length, and the ZQ model at a few of
them. It runs only when BLOCKS names it.

Bench blocks also trains the read path's model (part `rdmargin`, tb/blocks/read_margin.py, which says what it
prints): read_margin_ui and its companions, from the bench's own runs of tb/blocks/dly_table.sp, dqs_vdd.sp
and slicer.sp. BLOCKS=rdmargin runs that part alone (with those three decks).

A planted fault reruns its bench at every corner, so the decks that a fault or a model row sits on
are benches of their own and short. BLOCKS=dly_line,slicer runs only those decks of the bench (while
designing). A deck that fails stops the bench with a non-zero exit: no figure of a failed run is printed.
"""

import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lofzq import wr_model  # noqa: E402
from lofzq.edges import MeasureError  # noqa: E402
from lofzq.run import RunError, corner_files, run_deck, work_dir  # noqa: E402

MODEL_PART = "wrmodel"   # BLOCKS' name for the write model's part of bench blocks
READ_PART = "rdmargin"   # and for the read margin's (tb/blocks/read_margin.py)
SSN_PART = "ssn"         # and for the switching sweep's (tb/blocks/ssn.py), which runs only when named
PARTS = (MODEL_PART, READ_PART, SSN_PART)

# Decks that belong to a bench other than `blocks`.
OWNED = {"delay": ["dly_line"], "zqmodel": ["drv_leg", "tdcmp"]}


def decks(bench):
    every = {deck.stem: deck for deck in sorted((ROOT / "tb" / "blocks").glob("*.sp"))}
    if bench == "blocks":
        owned = {name for names in OWNED.values() for name in names}
        mine = [name for name in every if name not in owned]
    elif bench in OWNED:
        mine = OWNED[bench]
    else:
        raise RunError(f"no bench {bench!r}: give blocks, {', '.join(OWNED)}")
    if missing := [name for name in mine if name not in every]:
        raise RunError(f"tb/blocks/ has no deck {', '.join(missing)}")
    wanted = [name for name in os.environ.get("BLOCKS", "").split(",") if name and name not in PARTS]
    if unknown := set(wanted) - set(mine):
        raise RunError(f"BLOCKS names no deck of bench {bench}: {', '.join(sorted(unknown))}")
    if not wanted and os.environ.get("BLOCKS", "").strip():
        return []   # BLOCKS names parts only
    return [every[name] for name in mine if not wanted or name in wanted]


def model_wanted(bench, part=MODEL_PART):
    """Whether the bench runs a part: bench blocks, unless BLOCKS names decks or parts and not this one."""
    named = [name for name in os.environ.get("BLOCKS", "").split(",") if name]
    return bench == "blocks" and (not named or part in named)


def part_module(name):
    spec = importlib.util.spec_from_file_location(f"tb_blocks_{name}", ROOT / "tb" / "blocks" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_margin(results):
    """The read margin's part (tb/blocks/read_margin.py) on the bench's deck runs; returns its CPU seconds."""
    return part_module("read_margin").run(results)


def write_model_decks():
    """The write model's three decks at signoff's corner: (the model's inputs as wr_model.full_width() takes
    them after its folder, CPU seconds)."""
    header, _ = corner_files()
    legs, leg_folder, cpu = run_deck("tb/blocks/drv_leg.sp", "wrmodel_drv_leg")
    for key in ("leg_pu_code240", "leg_pd_code240"):
        if key not in legs or not 0 <= legs[key] <= 63:
            raise RunError(f"{leg_folder}/run.log: no {key} in 0..63: no codes for the write model")
    pu, pd = (int(np.floor(legs[key] + 0.5)) for key in ("leg_pu_code240", "leg_pd_code240"))  # as tb/lane.py
    _, drv_folder, cpu_s = run_deck("tb/wrmodel_drv.sp", "wrmodel_drv", params={"pu": pu, "pd": pd})
    cpu += cpu_s
    chan, chan_folder, cpu_s = run_deck("tb/wrmodel_chan.sp", "wrmodel_chan")
    cpu += cpu_s
    return (header, leg_folder, drv_folder, chan_folder, chan, (pu, pd)), cpu


def write_model():
    """The write model at full width at signoff's corner; prints its figures, returns its CPU seconds."""
    inputs, cpu = write_model_decks()
    figures = wr_model.full_width(work_dir("wrmodel"), *inputs)
    figures["model_eye_cpu_s"] += cpu
    pu, pd = inputs[-1]
    figures |= {"model_pu_code": pu, "model_pd_code": pd}
    for key in ("model_eye_height_mv", "model_eye_width_ui", "model_eye_lane", "model_eye_bits", "model_bits",
                "model_pu_code", "model_pd_code", "model_bounce_mv", "model_droop_mv", "model_eye_cpu_s"):
        print(f"{key} = {figures[key]:.6g}")
    return figures["model_eye_cpu_s"]


def companion(deck):
    path = deck.with_suffix(".py")
    if not path.is_file():
        return None
    spec = importlib.util.spec_from_file_location(f"tb_blocks_{deck.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.measure


def run(bench):
    """Run the bench's decks at signoff's corner, printing each deck's figures and CPU seconds.

    Returns ({deck name: (figures, folder)}, total CPU seconds of the decks).
    """
    total, results = 0.0, {}
    for deck in decks(bench):
        values, folder, cpu_s = run_deck(deck.relative_to(ROOT), deck.stem)
        total += cpu_s
        figures = {key: value for key, value in values.items() if key != "deck_done"}
        if measure := companion(deck):
            figures |= measure(values, folder)
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")
        print(f"{deck.stem}_cpu_s = {cpu_s:.1f}")
        results[deck.stem] = (figures, folder)
    return results, total


def main(argv):
    # Below the transistor zq runs, which set CI's wall time on the same cores (as the lane).
    os.nice(5)
    if len(argv) > 1:
        raise RunError("give at most one bench name")
    bench = argv[0] if argv else "blocks"
    results, total = run(bench)
    if model_wanted(bench):
        total += write_model()
    if model_wanted(bench, READ_PART):
        total += read_margin(results)
    if bench == "blocks" and SSN_PART in os.environ.get("BLOCKS", "").split(","):
        total += part_module("ssn").run()
    print(f"{bench}_cpu_s = {total:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RunError, wr_model.ModelError, MeasureError) as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        sys.exit(1)
