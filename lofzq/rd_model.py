"""The read path's real-number model (model/rd_*.sv): its parameter file from the decks run at the corner.

Parameter file (model/model_param.sv reads it): one 'name index value' a line, '#' lines are comments.

    path_ps          0..63   ps      read-DQS path delay, DQS pads to the slicers' clocks, at each delay code:
                                     dqs_vdd_delay_c0_ps (tb/blocks/dqs_vdd.sp: dqs_rx and the delay line at
                                     code 0 into the slicers and demuxes) plus the delay line's own delay at
                                     the code less that at code 0 (the mean of the rising and falling edge):
                                     tb/blocks/dly_table.sp measures codes 0-11 and 56-63 (c[5:2] = 0, 1, 2,
                                     14, 15) and interpolate_table() fills codes 12-55 linearly in c[5:2]
                                     at each c[1:0]
    vdd_ps_per_mv    0..63   ps/mV   the path's delay against VDD at each code: dqs_vdd's slopes at codes 0
                                     and 63 (mean of the even and odd clocks, with their sign), linear in
                                     the code between them (the delay line is 15 equal cells and a fine cell)
    slicer_offset_mv 0       mV      tb/blocks/slicer.sp: input offset
    slicer_hyst_mv   0       mV      its hysteresis (the band in which the decision follows the last one)
    slicer_clk_q_ps  0       ps      its clock-to-q

Cross-check: the path at code 63 so built must agree with dqs_vdd's own figure at code 63 within
AGREE_PS; the delay table must hold codes 0..63 once each and rise with the code (each step above 0).
Anything missing, garbled, non-monotonic or out of agreement raises ModelError: the model is not built
from figures that do not hold together.
"""

import csv
from pathlib import Path

from lofzq import model_param
from lofzq.edges import MeasureError, number
from lofzq.model_param import ModelError, read_parameters  # noqa: F401 (read_parameters: for the benches)
from lofzq.run import run_deck

ROOT = Path(__file__).resolve().parent.parent
DECKS = {"dly_table": "tb/blocks/dly_table.sp", "dqs_vdd": "tb/blocks/dqs_vdd.sp", "slicer": "tb/blocks/slicer.sp"}
PARAM_NAME = "rd_model.txt"
CODES = 64
TABLE_GROUPS = (0, 1, 2, 14, 15)   # values of c[5:2] that tb/blocks/dly_table.sp measures, c[1:0] = 0..3 each
AGREE_PS = 10.0   # path at code 63 from the table against dqs_vdd's own code-63 figure
PACKAGES = [ROOT / "model" / "model_param.sv"]
BLOCKS = [ROOT / "model" / name for name in ("rd_gate.sv", "rd_dram.sv", "rd_dqs.sv", "rd_slicer.sv",
                                              "rd_demux.sv")]


# ModelError, read_parameters: the models' parameter files (lofzq/model_param.py)


def read_delay_table(path):
    """{code: mean of rising and falling delay, ps} from a table code,rise_ps,fall_ps (dly_line_codes.csv,
    dly_table_codes.csv)."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no delay table")
    table = {}
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [word.strip() for word in rows[0]] != ["code", "rise_ps", "fall_ps"]:
        raise ModelError(f"{path}: the first line is not 'code,rise_ps,fall_ps'")
    for count, row in enumerate(rows[1:], 2):
        try:
            if len(row) != 3:
                raise ValueError
            code, rise, fall = int(row[0]), float(row[1]), float(row[2])
        except ValueError:
            raise ModelError(f"{path}:{count}: not 'code,rise_ps,fall_ps': {row!r}") from None
        if code in table:
            raise ModelError(f"{path}:{count}: code {code} twice")
        table[code] = (rise + fall) / 2
    return table


def interpolate_table(measured):
    """The delay line's table at codes 0..63 {code: (rise, fall)} from the codes that tb/blocks/dly_table.sp
    measured {code: (rise, fall)}: those of c[5:2] in TABLE_GROUPS, c[1:0] = 0..3 each. A code between two
    measured groups is interpolated linearly in c[5:2] at its own c[1:0], each edge on its own; measured
    codes are kept as they are. Codes missing from or extra to the measured groups raise ModelError."""
    want = sorted(4 * group + fine for group in TABLE_GROUPS for fine in range(4))
    if sorted(measured) != want:
        raise ModelError(f"the measured table holds codes {sorted(measured)}, not {want}")
    table = {}
    for code in range(CODES):
        group, fine = divmod(code, 4)
        if group in TABLE_GROUPS:
            table[code] = tuple(measured[code])
            continue
        below = max(g for g in TABLE_GROUPS if g < group)
        above = min(g for g in TABLE_GROUPS if g > group)
        share = (group - below) / (above - below)
        low, high = measured[4 * below + fine], measured[4 * above + fine]
        table[code] = tuple(a + (b - a) * share for a, b in zip(low, high))
    return table


def parameters(delays, dqs_vdd, slicer):
    """The parameter file's rows [(name, index, value)] from the delay line's table {code: ps} and the
    figures that tb/blocks/dqs_vdd.sp (with its companion) and tb/blocks/slicer.sp gave."""
    if sorted(delays) != list(range(CODES)):
        raise ModelError(f"the delay table holds codes {sorted(delays)[:3]}..., not 0..{CODES - 1} once each")
    try:
        table = [number(delays[code], f"delay at code {code}") for code in range(CODES)]
        need = ("dqs_vdd_delay_c0_ps", "dqs_vdd_delay_c63_ps", "dqs_vdd_c0_even_ps_per_mv",
                "dqs_vdd_c0_odd_ps_per_mv", "dqs_vdd_c63_even_ps_per_mv", "dqs_vdd_c63_odd_ps_per_mv")
        if missing := [key for key in need if key not in dqs_vdd]:
            raise ModelError(f"dqs_vdd gave no {', '.join(missing)}")
        fig = {key: number(dqs_vdd[key], key) for key in need}
        if missing := [key for key in ("slicer_offset_mv", "slicer_hyst_mv", "slicer_clk_q_ps") if key not in slicer]:
            raise ModelError(f"slicer gave no {', '.join(missing)}")
        sl = {key: number(slicer[key], key) for key in ("slicer_offset_mv", "slicer_hyst_mv", "slicer_clk_q_ps")}
    except MeasureError as error:
        raise ModelError(str(error)) from None
    for code in range(1, CODES):
        if not table[code] > table[code - 1]:
            raise ModelError(f"the delay line's delay does not rise from code {code - 1} to {code} "
                             f"({table[code - 1]:.3f} to {table[code]:.3f} ps)")
    path = [fig["dqs_vdd_delay_c0_ps"] + table[code] - table[0] for code in range(CODES)]
    if abs(path[-1] - fig["dqs_vdd_delay_c63_ps"]) > AGREE_PS:
        raise ModelError(f"the path at code 63 from the delay table, {path[-1]:.1f} ps, and dqs_vdd's own, "
                         f"{fig['dqs_vdd_delay_c63_ps']:.1f} ps, differ by more than {AGREE_PS} ps")
    if sl["slicer_hyst_mv"] < 0 or sl["slicer_clk_q_ps"] <= 0:
        raise ModelError(f"slicer: hysteresis {sl['slicer_hyst_mv']} mV, clock-to-q {sl['slicer_clk_q_ps']} ps")
    s0 = (fig["dqs_vdd_c0_even_ps_per_mv"] + fig["dqs_vdd_c0_odd_ps_per_mv"]) / 2
    s63 = (fig["dqs_vdd_c63_even_ps_per_mv"] + fig["dqs_vdd_c63_odd_ps_per_mv"]) / 2
    rows = [("path_ps", code, path[code]) for code in range(CODES)]
    rows += [("vdd_ps_per_mv", code, s0 + (s63 - s0) * code / (CODES - 1)) for code in range(CODES)]
    rows += [(key, 0, value) for key, value in sl.items()]
    return rows


def write_parameters(path, rows, note=""):
    """Write the rows as the read path's parameter file (lofzq.model_param); returns its path."""
    return model_param.write_parameters(path, rows, "rd_model.txt: parameters of the read path's real-number "
                                        "model (model/rd_*.sv), written by lofzq/rd_model.py", note)


def measure(folder, prefix, note=""):
    """Run DECKS at signoff's corner, each in a folder of its own under $SIGNOFF_DIR (prefix + its key), with
    their companions, and write the parameter file into folder.

    Returns (its path, the decks' ngspice CPU seconds). A deck that fails raises lofzq.run.RunError; the
    companions' MeasureError and missing or wrong figures raise ModelError.
    """
    import importlib.util

    figures, folders, cpu = {}, {}, 0.0
    for key, deck in DECKS.items():
        values, folders[key], cpu_s = run_deck(deck, prefix + key)
        cpu += cpu_s
        companion = ROOT / Path(deck).with_suffix(".py")
        if companion.is_file():
            spec = importlib.util.spec_from_file_location(f"rd_model_{key}", companion)
            module = importlib.util.module_from_spec(spec)
            spec.loader.exec_module(module)
            try:
                values = values | module.measure(values, folders[key])
            except (MeasureError, ValueError) as error:
                raise ModelError(f"{deck}: {error}") from None
        figures[key] = values
    return from_runs(folder, figures, folders, note), cpu


def from_runs(folder, figures, folders, note=""):
    """Write the parameter file into folder from runs of DECKS already made at the corner (bench blocks runs
    them among its own decks): figures {key: the deck's figures with its companion's}, folders {key: its run
    folder}, keys as DECKS'. Returns its path; a missing run or figure raises ModelError."""
    if missing := [key for key in DECKS if key not in figures or key not in folders]:
        raise ModelError(f"no run of {', '.join(DECKS[key] for key in missing)}")
    rows = parameters(read_delay_table(Path(folders["dly_table"]) / "dly_table_codes.csv"), figures["dqs_vdd"],
                      figures["slicer"])
    return write_parameters(Path(folder) / PARAM_NAME, rows, note)
