"""Bench blocks' part `rdmargin`: the read sampling margin after training, on the read path's model.

Not a deck's companion (there is no read_margin.sp): tb/blocks.py calls run() after its decks. At signoff's
corner it
  1. builds the read path's model parameters (lofzq/rd_model.py: $SIGNOFF_DIR/rdmargin/rd_model.txt) from
     the bench's own runs of tb/blocks/dly_table.sp, dqs_vdd.sp and slicer.sp (a deck that BLOCKS left
     out is run here, in a folder of its own);
  2. compiles tb/logic/logic_train.sv (rtl/train.sv with deser, prbs7 and gate_edges on model/rd_*.sv) with
     iverilog and runs the training cases CASES with vvp (+cases=...): each a whole training (gate,
     whole-UI offsets, read centring and per-bit deskew, write DQS) with per-bit skews of -0.3 .. +0.3 UI,
     self-checked against the model's timing; and case last_word, reads back to back at offsets 0 to 4
     with every bit compared (no training); output in rdmargin/logic_train.log;
  3. measures each trained byte with lofzq/read_margin.py and prints

    read_margin_ui        the least read margin over the cases' bytes, UI: for each bit the smaller distance
                          from its trained sampling point to the edges of its pass window on the model
                          (lofzq/read_margin.py defines both); a bit that training flagged counts as 0 or less
    read_margin_bit       the bit that sets it
    read_margin_cases     training cases run
    read_flagged_bits     bits flagged by the training, all cases
    read_train_failures   the training bench's failed checks (train against the model's timing, and
                          last_word's bit compares)
    read_margin_cpu_s     iverilog's and vvp's CPU seconds (the decks are counted with the bench's decks)

The figure is the model's, not the transistors': the sampling points come from the measured path delay
per code (dqs_vdd at code 0, the delay line's table) and the window from the model's stated noise and
jitter, which the bench prints as a comment: strobe and DQ random jitter 1.5 ps rms each (at 3 sigma),
DQ spread 8 ps peak to peak, slicer aperture 6 ps with its measured offset and hysteresis on a 60 mV,
50 ps crossing, and 30 mV peak-to-peak VDD bounce at 159 MHz through the path's measured ps/mV.

A deck that fails, a missing tool, a compile error, a vvp run that stops early or outlives its limit, and a
log that is missing, garbled or inconsistent raise RunError: no figure is printed.
"""

import importlib.util
import os
import shutil
from pathlib import Path

from lofzq import rd_model
from lofzq.edges import MeasureError
from lofzq.logic_summary import SummaryError, read_run
from lofzq.read_margin import MarginError, case_margin, stated_values
from lofzq.run import RunError, run_deck, work_dir

ROOT = Path(__file__).resolve().parent.parent.parent
PART = "rdmargin"            # BLOCKS' name for this part of bench blocks
CASES = ("gate_p1", "gate_p6")   # two of the logic bench's phase cases (e at 1/8 and 6/8 UI, noisy lines)
LAST_WORD = "last_word"          # reads back to back at this corner's timing, every bit compared
VVP_MINUTES = 10


def _logic_bench():
    """tb/logic.py as a module: its compile and run helpers (one way of building the training image)."""
    spec = importlib.util.spec_from_file_location("tb_logic_for_blocks", ROOT / "tb" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _deck_run(key):
    """Run one of rd_model.DECKS that the bench left out, with its companion; returns (figures, folder, cpu)."""
    deck = ROOT / rd_model.DECKS[key]
    values, folder, cpu_s = run_deck(deck.relative_to(ROOT), f"{PART}_{key}")
    figures = {name: value for name, value in values.items() if name != "deck_done"}
    companion = deck.with_suffix(".py")
    if companion.is_file():
        spec = importlib.util.spec_from_file_location(f"rdmargin_{key}", companion)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        try:
            figures |= module.measure(values, folder)
        except (MeasureError, ValueError) as error:
            raise RunError(f"{deck}: {error}") from None
    return figures, folder, cpu_s


def run(results):
    """The part at signoff's corner; results: {deck name: (figures, folder)} of the bench's decks this run.

    Prints the figures; returns the CPU seconds it spent (decks it ran itself included).
    """
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RunError(f"{tool} is not installed")
    folder = work_dir(PART)
    figures, folders, cpu = {}, {}, 0.0
    for key in rd_model.DECKS:
        if key in results:
            figures[key], folders[key] = results[key]
        else:
            figures[key], folders[key], cpu_s = _deck_run(key)
            cpu += cpu_s
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        param = rd_model.from_runs(folder, figures, folders, note=f"corner {corner}, for bench blocks' {PART}")
    except (ValueError, rd_model.ModelError) as error:
        raise RunError(f"the read-path model's parameters: {error}") from None

    logic = _logic_bench()
    cpu += logic.compile_image(folder, "logic_train")
    args = ["vvp", "-n", "logic_train.vvp", f"+rd_model={param}", f"+cases={','.join(CASES + (LAST_WORD,))}"]
    code, text, cpu_s = logic._run(args, folder, VVP_MINUTES)
    cpu += cpu_s
    log = folder / "logic_train.log"
    log.write_text(" ".join(args) + "\n" + text)
    if code != 0:
        raise RunError(f"{log}: vvp exited with {code}:\n{text[-3000:]}")
    try:
        totals = read_run(text, "train", False)
    except SummaryError as error:
        raise RunError(f"{log}: {error}") from None
    if totals["cases"] != len(CASES) + 1:
        raise RunError(f"{log}: {totals['cases']} cases ran, not {len(CASES) + 1}")
    try:
        measured = {case: case_margin(text, case, param) for case in CASES}
    except MarginError as error:
        raise RunError(f"{log}: {error}") from None
    worst = min(CASES, key=lambda case: measured[case]["margin_ui"])
    st = stated_values(text)
    print(f"# read_margin_ui: from the model (model/rd_*.sv trained by rtl/train.sv), not transistors, worst of "
          f"{', '.join(CASES)} ({worst}); its window assumes strobe and DQ random jitter {st['dqs_rj_ps']:g} and "
          f"{st['dq_rj_ps']:g} ps rms at 3 sigma, DQ spread {st['dq_dj_ps']:g} ps pk-pk, slicer aperture "
          f"{st['aper_ps']:g} ps with its measured offset and hysteresis on a {st['a_mv']:g} mV {st['t_tr_ps']:g} ps "
          f"crossing, {st['vdd_pp_mv']:g} mV pk-pk VDD bounce through the path's measured ps/mV")
    out = {
        "read_margin_ui": measured[worst]["margin_ui"],
        "read_margin_bit": measured[worst]["worst_bit"],
        "read_margin_cases": len(CASES),
        "read_flagged_bits": sum(measured[case]["flagged"] for case in CASES),
        "read_train_failures": totals["failures"],
        "read_margin_cpu_s": cpu,
    }
    for key, value in out.items():
        print(f"{key} = {value:.6g}")
    return cpu
