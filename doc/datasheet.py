"""Generates doc/datasheet.md from a signoff run's folder, the make ssn and make wireload results and the docs."""

import argparse
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

from lofzq import ssn  # noqa: E402
from lofzq.edges import MeasureError  # noqa: E402
import wireload  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ss_wire2")
TYPICAL = "tt"
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# figures that a row takes from the real-number model or from the logic on it; the rest are the netlist's
MODEL = {"blocks.model_eye_height_mv", "blocks.model_eye_width_ui", "blocks.read_margin_ui",
         "zqmodel.zq_cal_us", "zqmodel.zq_dither_lsb"}
LOGIC = {"logic.failures", "logic.checks", "logic.cases", "logic.reset_unknowns"}
AGAINST_MODEL = {"zq.code_error_lsb": "schematic against model", "lane.eye_model_error_pct": "model against schematic"}
FLOW = "flow."
FLOW_SOURCE = "layout (routed, the stock flow)"

# bench flow: a command with no corners, its rows at tt
FLOW_BENCH = "flow"
FLOW_FIGURES = ["setup_slack_ns", "hold_slack_ns", "route_violations", "derate_pct", "word_clock_ns", "fast_clock_ns"]
LEVELS = [("dq_lane", 16), ("byte_ctl", 2), ("phy_slice", 1)]
LEVEL_HEADINGS = {"cells": "cells", "cpu_s": "CPU (s)"}
LAYOUT_PLOT = "img/phy_slice_layout.png"

ENERGY_PARTS = [
    ("energy_victim_pj_bit", "victim slice's write path (serializer, pre-driver, driver, its clock leaf's repeater) "
                             "on VDD and VDDQ"),
    ("energy_dqs_pj_bit", "a quarter of the write-DQS slice's path, with a quarter of its clock leaf"),
    ("energy_read_line_pj_bit", "the victim's idle read delay lines (strobe's and gate's)"),
]
ENERGY_TOTAL = "energy_pj_bit"

PLOTS = [
    ("img/floorplan.png", "The byte's floorplan and long nets (make floorplan, no run)."),
    ("img/write_eye_tt.png", "Write eye at the DRAM pad at tt, transistor lane, 128 bits, 15 aggressors (make plots)."),
    ("img/model_write_eye_ss_hot.png", "Write eye of the model at full width at ss_hot, sixteen lanes switching "
                                       "(make model-eye). Model."),
    ("img/zq_codes.png", "ZQ codes against comparator steps at tt, RZQ 240 ohm and open, transistor loop "
                         "(make plots)."),
    ("img/training_trace_tt.png", "Read training on the read path's model at tt: passing codes per bit and the "
                                  "trained code (make training-plot). Model."),
    ("img/ssn.png", "Write eye against switching aggressors at tt (make ssn). Model."),
]

PINS = [
    ("DQ0..DQ15", "inout", "VDDQ", "data pads: 40 ohm NMOS-over-NMOS driver of six 240 ohm legs, 40 ohm ODT to VSSQ on "
                                   "the pull-down code (spice/drv.sp)"),
    ("DQS0_t/c, DQS1_t/c", "inout", "VDDQ", "strobe pads of byte 0 (DQ0..DQ7) and byte 1 (DQ8..DQ15): the same driver "
                                          "on a clock pattern for writes, dqs_rx for reads (spice/dqs_rx.sp)"),
    ("ZQ", "analog", "VDDQ", "calibration pin, 240 ohm 1% to VDDQ (spice/zq_mux.sp)"),
    ("ck0..ck3", "input", "VDD", "four bench phases at 2 GHz into clkbuf (spice/clkbuf.sp)"),
    ("rstb", "input", "VDD", "divider reset, released on a 2 GHz edge (spice/div2.sp)"),
    ("PCLK, PRESETn, PSEL, PENABLE, PWRITE, PADDR[7:0], PWDATA[31:0]", "input", "VDD",
     "register bus, APB style, on the 500 MHz word clock (rtl/regs.sv)"),
    ("PRDATA[31:0], PREADY, PSLVERR", "output", "VDD", "register bus read data and response (rtl/regs.sv)"),
    ("word[15:0] per DQ", "input", "VDD", "write data on the 500 MHz word clock, bit 0 first on the wire "
                                          "(rtl/ser16to8.sv)"),
    ("rdata[15:0], rvalid, ovf per DQ", "output", "VDD", "read data from the deserializer's FIFO (rtl/deser.sv)"),
    ("VDD, VSS", "supply", "", "core, 0.7 V"),
    ("VDDQ, VSSQ", "supply", "", "I/O, 0.5 V"),
]


class SheetError(Exception):
    pass


# ---- inputs ----

def read_report(folder):
    """report.json of a signoff run folder: verdict, checks and inputs, each as signoff wrote them."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise SheetError(f"{path}: no report (run signoff run signoff/lofzq.toml first)")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SheetError(f"{path}: not JSON: {error}") from None
    if not isinstance(report, dict):
        raise SheetError(f"{path}: not a report")
    for key, kind in (("verdict", str), ("checks", dict), ("inputs", dict), ("not_run", list), ("name", str)):
        if not isinstance(report.get(key), kind):
            raise SheetError(f"{path}: no {key}")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise SheetError(f"{path}: no spec check with items (the run left it out)")
    for item in spec["items"]:
        if not isinstance(item, dict) or not all(isinstance(item.get(k), str) for k in ("name", "status", "text")):
            raise SheetError(f"{path}: a spec item without name, status and text: {item!r}")
    return report


def read_values(folder):
    """spec/values.csv of a run folder: {row: {corner: (value, unit, netlist)}}, plain corners only."""
    try:
        found = wireload.read_values(folder)
    except wireload.TableError as error:
        raise SheetError(str(error)) from None
    values = {}
    for row, corner, settings, value, unit, netlist, place in found:
        if corner not in CORNERS or settings:
            raise SheetError(f"{place}: {corner!r} with {settings or 'nothing'} is not one of the locked corners")
        if corner in values.setdefault(row, {}):
            raise SheetError(f"{place}: row {row} at {corner} twice")
        values[row][corner] = (value, unit, netlist)
    return values


def read_table(folder):
    """spec/table.md of a run folder: its rows as {column: text}, in order."""
    path = Path(folder) / "spec" / "table.md"
    if not path.is_file():
        raise SheetError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    # a cell may hold an escaped bar (\|)
    cells = [[cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
             for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or set("".join(cells[1])) - set("-:"):
        raise SheetError(f"{path}: the header is not | {' | '.join(TABLE_HEADER)} |")
    rows = []
    for number, row in enumerate(cells[2:], start=3):
        if len(row) != len(TABLE_HEADER):
            raise SheetError(f"{path}:{number}: {len(row)} cells, not {len(TABLE_HEADER)}")
        rows.append(dict(zip(TABLE_HEADER, row)))
    return rows


def read_printed(folder, bench, corner):
    """The figures a bench printed at a corner ('name = number' lines of spec/BENCH/CORNER/command.log)."""
    path = Path(folder) / "spec" / bench / corner / "command.log"
    if not path.is_file():
        raise SheetError(f"{path}: no such file")
    figures = {}
    for line in path.read_text().splitlines():
        if match := re.fullmatch(r"(\w+) = (\S+)", line.strip()):
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise SheetError(f"{path}: {line.strip()!r}: not a number") from None
    return figures


def printed(folder, bench, corner, names):
    figures = read_printed(folder, bench, corner)
    if missing := [name for name in names if name not in figures]:
        raise SheetError(f"{Path(folder) / 'spec' / bench / corner / 'command.log'}: no {', '.join(missing)}")
    return [figures[name] for name in names]


def read_limits(path):
    data = tomllib.loads(Path(path).read_text())
    corners, rows = data.get("corner"), data.get("spec")
    if not corners or not rows:
        raise SheetError(f"{path}: no corners or no rows")
    return corners, rows


def read_pending(path):
    """signoff/pending as [(key, reason)]."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            if not reason.strip():
                raise SheetError(f"{path}: row {key} gives no reason")
            rows.append((key, reason.strip()))
    return rows


def check_run(report, run):
    """The commit RUN must hold every input that the run hashed, as it was hashed."""
    if not run:
        raise SheetError("no run named: give RUN=<commit the signoff run was made on>")
    if not report["inputs"]:
        raise SheetError("the report hashes no input, so its commit can't be confirmed")
    commit = git("rev-parse", "--verify", "--short", f"{run}^{{commit}}")
    for path, digest in sorted(report["inputs"].items()):
        data = git_bytes("show", f"{commit}:{path}")
        if hashlib.sha256(data).hexdigest() != digest:
            raise SheetError(f"{path} at commit {commit} is not the file the run read: RUN names another tree")
    return commit


def git_bytes(*args):
    result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True)
    if result.returncode:
        raise SheetError(f"git {' '.join(args)}: {result.stderr.decode().strip()}")
    return result.stdout


def git(*args):
    return git_bytes(*args).decode().strip()


def split_input(text, what):
    """'FOLDER@COMMIT' -> (Path, short commit)."""
    folder, at, commit = text.partition("@")
    if not at or not folder or not commit:
        raise SheetError(f"{what} {text!r}: give FOLDER@COMMIT, the commit its run was made on")
    if not Path(folder).is_dir():
        raise SheetError(f"{what}: {folder}: no such folder (its make target has not run here)")
    return Path(folder), git("rev-parse", "--verify", "--short", f"{commit}^{{commit}}")


# ---- figures ----

def spread(by_corner):
    """(least, typical, greatest) over the corners measured; typical is tt's value."""
    if TYPICAL not in by_corner:
        raise SheetError(f"no value at {TYPICAL}")
    numbers = list(by_corner.values())
    return min(numbers), by_corner[TYPICAL], max(numbers)


def kind(figure, netlists):
    if figure in MODEL:
        return "model"
    if figure in LOGIC:
        return "logic on the model"
    if figure in AGAINST_MODEL:
        return AGAINST_MODEL[figure]
    if figure.startswith(FLOW):
        return FLOW_SOURCE
    if len(netlists) != 1:
        raise SheetError(f"{figure}: the corners' values come from {', '.join(sorted(netlists))} netlists")
    return netlists.pop()


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def number(value):
    return f"{value:.4g}"


def spec_rows(rows, table, values):
    """The specification's table: one line a row of the limits, its values over the corners measured."""
    if len(table) != len(rows):
        raise SheetError(f"spec/table.md holds {len(table)} rows, the limits {len(rows)}")
    lines = ["| row | limit | min | typ (tt) | max | unit | corners | from | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row, printed_row in zip(rows, table):
        if printed_row["Row"] != row.get("about", row["name"]):
            raise SheetError(f"spec/table.md row {printed_row['Row']!r} is not row {row['name']} of the limits")
        status = printed_row["Status"]
        measured = values.get(row["name"], {})
        if status.startswith("not measured") != (not measured):
            raise SheetError(f"row {row['name']}: status {status!r} with {len(measured)} values in values.csv")
        name = f"{row['name']} (stretch)" if row.get("stretch") else row["name"]
        unit = row.get("unit", "")
        if not measured:
            cells = ["not measured"] * 3 + [unit, "none"]
            source = FLOW_SOURCE if row["figure"].startswith(FLOW) else "not measured"
        else:
            least, typical, greatest = spread({corner: entry[0] for corner, entry in measured.items()})
            cells = [number(least), number(typical), number(greatest), unit,
                     "all five" if len(measured) == len(CORNERS) else ", ".join(measured)]
            source = kind(row["figure"], {entry[2] for entry in measured.values()})
        about = row.get("about", "").replace("|", "\\|")
        lines.append(f"| {name}: {about} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {source} | {status} |")
    return lines


def stretch_misses(rows, table):
    """A line for each stretch row that signoff printed as missed, with its worst figure and corner."""
    lines = []
    for row, printed_row in zip(rows, table):
        if row.get("stretch") and printed_row["Status"].startswith("missed"):
            lines.append(f"- {row['name']}: {printed_row['Worst']} {row.get('unit', '')} at "
                         f"{printed_row['Where']} ({limit_text(row)})")
    return lines or ["- none"]


def corner_rows(corners):
    lines = ["| corner | process | VDD (V) | VDDQ (V) | temperature (C) | R spread | C spread | wire load "
             "| RZQ (ohm) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        params = corner.get("params", {})
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {params['vddq']:g} | "
                     f"{corner['temp']:g} | {params['rfac']:g} | {params['cfac']:g} | {params['wire_x']:g} x | "
                     f"{params['rzq']:g} |")
    return lines


def bits_rows(folder, values):
    """Bits simulated a corner: the transistor lane's compared bits and eye burst, the model's at full width."""
    lines = ["| corner | lane: bits compared, both directions | lane: bit errors | lane: eye burst bits | "
             "model: bits simulated, 16 lanes | model: bits in the eye |",
             "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        bits, errors = values.get("prbs_corners_bits", {}).get(corner), values.get("prbs_corners", {}).get(corner)
        if bits is None or errors is None:
            raise SheetError(f"{Path(folder) / 'spec' / 'values.csv'}: no lane bits or errors at {corner}")
        eye_bits, = printed(folder, "lane", corner, ["eye_bits"])
        model_bits, model_eye_bits = printed(folder, "blocks", corner, ["model_bits", "model_eye_bits"])
        lines.append(f"| {corner} | {bits[0]:.0f} | {errors[0]:.0f} | {eye_bits:.0f} | {model_bits:.0f} | "
                     f"{model_eye_bits:.0f} |")
    return lines


def energy_rows(folder):
    """The write energy a bit and its parts at each corner; the parts must add up to the total."""
    names = [ENERGY_TOTAL] + [name for name, _ in ENERGY_PARTS]
    lines = ["| part (pJ/bit) | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    table = {}
    for corner in CORNERS:
        total, *parts = printed(folder, "lane", corner, names)
        if not math.isclose(sum(parts), total, rel_tol=1e-4, abs_tol=1e-6):
            raise SheetError(f"lane at {corner}: the energy's parts add up to {sum(parts):.6g}, not {total:.6g}")
        table[corner] = [total, *parts]
    for index, (name, text) in enumerate([(ENERGY_TOTAL, "total, the row's figure")] + ENERGY_PARTS):
        lines.append(f"| {text} | " + " | ".join(f"{table[c][index]:.3g}" for c in CORNERS) + " |")
    return lines


def level_figures(figures):
    """{level: {name: value}} of the figures printed per level, as NAME_LEVEL or LEVEL_NAME."""
    found = {level: {} for level, _ in LEVELS}
    for figure, value in figures.items():
        for level, _ in LEVELS:
            if figure.endswith(f"_{level}"):
                found[level][figure[:-len(level) - 1]] = value
            elif figure.startswith(f"{level}_"):
                found[level][figure[len(level) + 1:]] = value
    return found


def flow_rows(folder, rows, values):
    """The levels' table of bench flow. Its six row figures must be printed, and be the run's row values."""
    printed_figures = dict(zip(FLOW_FIGURES, printed(folder, FLOW_BENCH, TYPICAL, FLOW_FIGURES)))
    for row in rows:
        figure = row["figure"]
        if not figure.startswith(FLOW):
            continue
        name = figure[len(FLOW):]
        value = values.get(row["name"], {}).get(TYPICAL)
        if value is None:
            raise SheetError(f"row {row['name']}: no value at {TYPICAL} in spec/values.csv, so bench flow did not run")
        if name not in printed_figures or not math.isclose(value[0], printed_figures[name], rel_tol=1e-4,
                                                            abs_tol=1e-9):
            raise SheetError(f"row {row['name']}: {value[0]:g} in spec/values.csv, but bench flow printed "
                             f"{name} = {printed_figures.get(name)}")
    by_level = level_figures(read_printed(folder, FLOW_BENCH, TYPICAL))
    found = {name for figures in by_level.values() for name in figures}
    names = [name for name in LEVEL_HEADINGS if name in found] + sorted(found - set(LEVEL_HEADINGS))
    if not names:
        return ["Bench flow printed no figures for its levels."]
    lines = ["| level | instances | " + " | ".join(LEVEL_HEADINGS.get(name, f"`{name}`") for name in names) + " |",
             "|---" * (len(names) + 2) + "|"]
    for level, instances in LEVELS:
        cells = [f"{by_level[level][name]:.6g}" if name in by_level[level] else "not printed" for name in names]
        lines.append(f"| `{level}` | {instances} | " + " | ".join(cells) + " |")
    return lines


def ssn_rows(inputs):
    lines = ["| corner (run) | points | bits a point | quiet victim (mV / UI) | lowest eye (mV / UI), at | "
             "largest VDDQ-VSSQ pk-pk (mV) | largest ZQ spread (LSB), at |",
             "|---|---|---|---|---|---|---|"]
    for folder, commit in inputs:
        corner = folder.name
        path = folder / "spec" / "blocks" / corner / "ssn" / "ssn_points.txt"
        try:
            points = ssn.read_points(path)
            failed = ssn.failures(path)
            worst = ssn.worst_point(points)
        except MeasureError as error:
            raise SheetError(f"make ssn results: {error}") from None
        if failed:
            raise SheetError(f"{path}: the ZQ model failed at {'; '.join(failed)}")
        quiet = [p for p in points if p["aggressors"] == 0]
        zq = [p for p in points if p["zq_spread_lsb"] is not None]
        if not quiet or not zq:
            raise SheetError(f"{path}: no point without aggressors, or no ZQ point")
        bits = {p["bits"] for p in points}
        widest = max(zq, key=lambda p: p["zq_spread_lsb"])
        loudest = max(points, key=lambda p: p["bounce_mv"])
        lines.append(f"| {corner} ({commit}) | {len(points)} | {'/'.join(map(str, sorted(bits)))} | "
                     f"{quiet[0]['eye_height_mv']:.1f} / {quiet[0]['eye_width_ui']:.2f} | "
                     f"{worst['eye_height_mv']:.1f} / {worst['eye_width_ui']:.2f}, {point_name(worst)} | "
                     f"{loudest['bounce_mv']:.1f}, {point_name(loudest)} | "
                     f"{widest['zq_spread_lsb']}, {point_name(widest)} |")
    return lines


def point_name(point):
    return f"{point['aggressors']} aggressors, {ssn.pattern_name(point['burst'])}"


def wireload_rows(folder):
    """tb/wireload.py's table of whichever benches the make wireload run holds."""
    match = re.fullmatch(r"X(\d+(?:\.\d+)?)", folder.name)
    if not match:
        raise SheetError(f"{folder}: not a make wireload folder (build/wireload/X<X>)")
    parts = [folder / part for part in ("ss_hot", "blocks", "tt") if (folder / part).is_dir()]
    if not parts:
        raise SheetError(f"{folder}: holds no run (ss_hot, blocks or tt)")
    try:
        values = [entry for part in parts for entry in wireload.read_values(part)]
        rows = {entry[0] for entry in values}
        benches = {bench for _, row, bench, _ in wireload.ROWS if row in rows}
        return wireload.table(values, float(match[1]), benches), sorted(benches)
    except wireload.TableError as error:
        raise SheetError(f"make wireload results: {error}") from None


def regs_rows(path):
    """doc/regs.md's register table (address, name, access, contents, reset) as the sheet's."""
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("| 0x")]
    if not lines:
        raise SheetError(f"{path}: no register table")
    rows = ["| address | register | access | contents | reset |", "|---|---|---|---|---|"]
    for line in lines:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 5 or not all(cells):
            raise SheetError(f"{path}: {line!r}: not five cells")
        rows.append("| " + " | ".join(cells) + " |")
    return rows


def block_diagram(readme):
    match = re.search(r"^## Block diagram\n+(```\n.*?\n```)", Path(readme).read_text(), re.S | re.M)
    if not match:
        raise SheetError(f"{readme}: no block diagram")
    return match[1]


def open_rows(report, pending):
    """What is not met: every failed item of the run and every row of signoff/pending, with its reason."""
    reasons = dict(pending)
    lines = ["| item | this run | reason |", "|---|---|---|"]
    listed = set()
    for check, result in report["checks"].items():
        for item in result.get("items", []):
            if item.get("status") != "fail":
                continue
            key = f"{report['name']}:{check}:{item['name']}"
            listed.add(key)
            text = re.sub(r"\s*\[open: .*\]$", "", item["text"])
            lines.append(f"| {check} {item['name']} | failed: {text} | {reasons.get(key, 'not in signoff/pending')} |")
    for key, reason in pending:
        if key not in listed:
            lines.append(f"| {key} | {'not failed in this run' if ':' in key else 'open'} | {reason} |")
    return lines


# ---- the sheet ----

def render(run_folder, run, ssn_inputs, wireload_input, root=ROOT):
    report = read_report(run_folder)
    commit = check_run(report, run)
    corners, rows = read_limits(root / "signoff" / "lofzq.limits.toml")
    values = read_values(run_folder)
    table = read_table(run_folder)
    partial = ", a partial run and not a sign-off" if report["not_run"] else ""
    verdict = f"SIGNOFF {report['verdict']}" + (f", not run: {', '.join(report['not_run'])}"
                                                 if report["not_run"] else "")
    for plot in [plot for plot, _ in PLOTS] + [LAYOUT_PLOT]:
        if not (root / "doc" / plot).is_file():
            raise SheetError(f"doc/{plot}: no such plot")

    out = [f"*Generated by `doc/datasheet.py` (`make datasheet`) from the signoff run of commit {commit} "
           f"({run_folder}, {verdict}){partial}; do not edit.*",
           "", "# Lofzq datasheet", ""]
    out += ["Lofzq is the DQ/DQS slice of an LPDDR5-style memory-controller PHY at 8 Gb/s per pin on ASAP7's "
            "predictive 0.7 V FinFET models: a transistor-level write path, read path and ZQ calibration, and the "
            "controller's logic in SystemVerilog. ZQ calibration runs on a VCO-based time-domain comparator, "
            "simulated in transistors under the VDDQ bounce of sixteen switching bits. The analog blocks are "
            "pre-layout, the logic is placed and routed with the kit's stock flow, the channels are the project's "
            "own models, and no compliance with any standard is claimed.", ""]
    out += [f"Figures come from the schematic (transistors with estimated wire loads) unless marked model "
            f"(the real-number SystemVerilog model, its parameters measured at the same corner in the same run), "
            f"logic (the SystemVerilog logic in Icarus around the model) or layout (the logic routed by the stock "
            f"flow, bench `flow`). Every figure below is from the run of commit {commit} unless it names another "
            f"run.", ""]

    out += ["## Block diagram", "", block_diagram(root / "README.md"), ""]
    out += ["## Pins", "", "The byte's pins: sixteen DQ slices, two DQS slices and the centre block (`floorplan.md`). "
            "The logic of the slice, two bytes of eight DQ lanes, is the top `rtl/phy_slice.sv`.", "",
            "| pin | direction | domain | function |", "|---|---|---|---|"]
    out += [f"| {name} | {direction} | {domain} | {text} |" for name, direction, domain, text in PINS]
    out += ["", "## Registers", "", "The register block (`rtl/regs.sv`) sits in the slice's top `rtl/phy_slice.sv` "
            "and serves both bytes, on an APB-style bus at 500 MHz with 32-bit registers. WDQS0 and WDQS1, GATE0 and "
            "GATE1 and DQ0 to DQ15 hold each byte's trained settings (DQ0 to DQ7 are byte 0's, DQ8 to DQ15 byte "
            "1's). When a byte's training ends its results are loaded into its own fields in one clock, so the "
            "next read uses them, and software can override any of them afterwards. The bit fields are in "
            "[the register map](regs.md).", ""]
    out += regs_rows(root / "doc" / "regs.md")
    out += ["", "## Operating conditions", "", "VDD 0.7 V and VDDQ 0.5 V, each 5% either way, over 0 to 110 C. "
            "Every row is held at the five locked corners; R and C spread scale the ideal on-die resistors and "
            "capacitors, and the wire load multiplies every local net's 0.15 fF and every long net's R and C.", ""]
    out += corner_rows(corners)

    out += ["", "## Specification", "", "Least, typical (tt) and greatest value over the corners at which the row is "
            "measured, with the status that signoff printed. Stretch rows are printed and gate nothing.", ""]
    out += spec_rows(rows, table, values)
    out += ["", "## Bits simulated", "", "A lane run compares every bit it sends, first and last included. These are "
            "counts of simulated bits and prove no low error rate; ngspice's devices add no noise in a transient. "
            "The model's bits sit on an ideal grid with no noise or jitter beyond what its blocks give. The read "
            "margin (model) assumes 1.5 ps rms random jitter on the strobe and on DQ (at 3 sigma), 8 ps peak-to-peak "
            "DQ spread, a 6 ps slicer aperture and 30 mV peak-to-peak VDD bounce at 159 MHz.", ""]
    out += bits_rows(run_folder, values)
    out += ["", "## Write energy", "", "The lane's write energy a bit over its 128-bit eye burst, PRBS7, from the "
            "supplies' currents in the transistor deck. The byte's code register and its bus are static during a "
            "burst and are not counted. The row is held at tt.", ""]
    out += energy_rows(run_folder)

    out += ["", "## Logic placed and routed (layout)", "", "The slice's logic goes through the kit's stock flow in two "
            "levels. `dq_lane` and `byte_ctl` are placed and routed once each and instanced as macros, and the top, "
            "`phy_slice`, holds the register block, the ZQ logic and the word clock's gate beside the eighteen "
            "macros. Every level is timed at the slow and fast corners, and the flow rows above cover every level "
            "and both corners: the worst slack, the sum of the route violations and the largest clock period "
            "found. Bench `flow` of this run printed each level's own figures:", ""]
    out += flow_rows(run_folder, rows, values)
    out += ["", f"![phy_slice layout]({LAYOUT_PLOT})", "", "The routed top, `phy_slice`, with its macros (layout, "
            "bench `flow`; the plot's title names its run)."]

    out += ["", "## Switching aggressors (model)", ""]
    if ssn_inputs is None:
        out += ["The switching sweep (`make ssn`) is not part of this datasheet. Its earlier runs are in "
                "[ssn.md](ssn.md)."]
    else:
        out += ["`make ssn`: the write model at full width with the victim on PRBS7 and k of its 15 neighbours on "
                "PRBS7 or on in-phase bursts, and the ZQ model at some of the points. Model figures, counts of bits "
                "and not rates. The sweep's grid, its earlier runs and what they show are in [ssn.md](ssn.md).", ""]
        out += ssn_rows(ssn_inputs)
    out += ["", "## Wire load (schematic)", ""]
    if wireload_input is None:
        out += ["The wire-load sweep (`make wireload`) is not part of this datasheet. Its earlier runs are in "
                "[wireload.md](wireload.md)."]
    else:
        folder, wire_commit = wireload_input
        lines, benches = wireload_rows(folder)
        out += [f"`make wireload`: every local wire load and long net at wire_x = 1 and at "
                f"{folder.name[1:]} times its estimate, run {folder} of commit {wire_commit} (benches "
                f"{', '.join(benches)}). The netlist column is as signoff printed it; the model's rows are the "
                f"real-number model's, its parameters measured on the schematic. The sweep and its earlier runs "
                f"are in [wireload.md](wireload.md).", ""]
        out += lines

    out += ["", "## Plots", "", "The committed plots of `doc/img`, each made by its own make target. A plot's title "
            "names its run by bench, corner and commit.", ""]
    out += [f"![{Path(plot).stem}]({plot})\n\n{text}\n" for plot, text in PLOTS]
    out += ["## Not met", "", "Every item that failed in this run and every open item of `signoff/pending`.", ""]
    out += open_rows(report, read_pending(root / "signoff" / "pending"))
    out += ["", "Stretch rows missed in this run (printed, gating nothing):", ""]
    out += stretch_misses(rows, table)
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="", help="the commit that the signoff run was made on")
    parser.add_argument("--report", type=Path, default=ROOT / "build" / "signoff" / "lofzq")
    parser.add_argument("--ssn", default="", help="make ssn folders as FOLDER@COMMIT, or none")
    parser.add_argument("--wireload", default="", help="a make wireload folder as FOLDER@COMMIT, or none")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.md")
    args = parser.parse_args(argv)
    try:
        if not args.ssn.strip():
            raise SheetError("no make ssn results named: give SSN_RUNS='build/ssn/CORNER@COMMIT ...' or SSN_RUNS=none")
        if not args.wireload.strip():
            raise SheetError("no make wireload results named: give WIRELOAD_RUN=build/wireload/X2@COMMIT "
                             "or WIRELOAD_RUN=none")
        ssn_inputs = (None if args.ssn.strip() == "none"
                      else [split_input(text, "SSN_RUNS") for text in args.ssn.split()])
        wireload_input = None if args.wireload.strip() == "none" else split_input(args.wireload.strip(), "WIRELOAD_RUN")
        text = render(args.report, args.run.strip(), ssn_inputs, wireload_input)
    except SheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    partial = args.out.with_name(args.out.name + ".part")
    partial.write_text(text)
    partial.replace(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
