"""The `make wireload` table: figures of signoff sim runs at wire_x = 1 and at X, side by side.

    python3 tb/wireload.py --x 2 --benches lane,blocks,delay,zqmodel,offset OUT...

reads OUT/spec/values.csv of each signoff sim run folder and prints one Markdown table. It formats what
signoff printed and judges nothing; any folder, file, row or value missing, or a line it can't read,
stops it with no table.
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
MARGIN_CORNER = "ss_hot"
ENERGY_CORNER = "tt"

# figure, row of signoff/lofzq.limits.toml, bench, corner
ROWS = [
    ("write eye height, transistors", "write_eye_height", "lane", MARGIN_CORNER),
    ("write eye width, transistors", "write_eye_width", "lane", MARGIN_CORNER),
    ("write eye height, model", "write_eye_height_model", "blocks", MARGIN_CORNER),
    ("DQS delay step", "dqs_delay_step", "delay", MARGIN_CORNER),
    ("DQS delay range", "dqs_delay_range", "delay", MARGIN_CORNER),
    ("pull-up impedance after calibration", "impedance_pull_up", "zqmodel", MARGIN_CORNER),
    ("pull-down impedance after calibration", "impedance_pull_down", "zqmodel", MARGIN_CORNER),
    ("pull-up to pull-down mismatch", "pull_up_pull_down_mismatch", "zqmodel", MARGIN_CORNER),
    ("comparator offset", "comparator_offset", "offset", MARGIN_CORNER),
    ("ZQ calibration time, model", "zq_calibration_time", "zqmodel", MARGIN_CORNER),
    ("write energy", "write_energy", "lane", ENERGY_CORNER),
]
BENCHES = sorted({bench for _, _, bench, _ in ROWS})


class TableError(Exception):
    pass


def parse_where(text):
    """'ss_hot wire_x=2.0' -> ('ss_hot', {'wire_x': 2.0})."""
    words = text.split()
    if not words or "=" in words[0]:
        raise TableError(f"where {text!r} names no corner")
    settings = {}
    for word in words[1:]:
        name, _, value = word.partition("=")
        try:
            settings[name] = float(value)
        except ValueError:
            raise TableError(f"where {text!r}: {word!r} is not NAME=NUMBER") from None
    return words[0], settings


def read_values(folder):
    """[(row, corner, settings, value, unit, netlist, file)] of one run folder's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not Path(folder).is_dir():
        raise TableError(f"{folder}: no such run folder")
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}: the first line is not {','.join(HEADER)}")
    found = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise TableError(f"{path}:{number}: {len(line)} fields, not {len(HEADER)}")
        row, where, value, unit, netlist = line
        try:
            number_value = float(value)
        except ValueError:
            raise TableError(f"{path}:{number}: value {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise TableError(f"{path}:{number}: value {value!r} is not finite")
        corner, settings = parse_where(where)
        found.append((row, corner, settings, number_value, unit, netlist, f"{path}:{number}"))
    return found


def pick(values, row, corner, wire_x):
    """The one value of a row at a corner and wire_x: (value, unit, netlist)."""
    hits = [entry for entry in values if entry[0] == row and entry[1] == corner
            and "wire_x" in entry[2] and math.isclose(entry[2]["wire_x"], wire_x, rel_tol=1e-9)]
    if not hits:
        raise TableError(f"row {row} has no value at {corner} wire_x={wire_x:g}")
    if len(hits) > 1:
        raise TableError(f"row {row} has {len(hits)} values at {corner} wire_x={wire_x:g}: "
                         + ", ".join(hit[6] for hit in hits))
    return hits[0][3:6]


def table(values, x, benches):
    """The Markdown table's lines for the rows of the given benches."""
    if math.isclose(x, 1.0):
        raise TableError("X is 1: nothing to set against wire_x = 1")
    lines = [f"| figure | wire_x = 1 | wire_x = {x:g} | change | unit | corner | bench | netlist |",
             "|---|---|---|---|---|---|---|---|"]
    for label, row, bench, corner in ROWS:
        if bench not in benches:
            continue
        one, unit, netlist = pick(values, row, corner, 1.0)
        other, unit_x, netlist_x = pick(values, row, corner, x)
        if unit_x != unit or netlist_x != netlist:
            raise TableError(f"row {row}: {unit}, {netlist} at wire_x=1 against {unit_x}, {netlist_x} at {x:g}")
        lines.append(f"| {label} | {one:.5g} | {other:.5g} | {other - one:+.3g} | {unit} | {corner} | {bench} "
                     f"| {netlist} |")
    if len(lines) == 2:
        raise TableError("no row of the table belongs to the benches " + ", ".join(sorted(benches)))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="wire_x = 1 against X from signoff sim run folders")
    parser.add_argument("--x", type=float, required=True, help="the other wire_x")
    parser.add_argument("--benches", default=",".join(BENCHES), help="the benches whose rows are printed")
    parser.add_argument("folders", nargs="+", help="signoff sim --out folders")
    args = parser.parse_args(argv)
    benches = {name for name in re.split(r"[,\s]+", args.benches) if name}
    try:
        if unknown := benches - set(BENCHES):
            raise TableError(f"no row of the table comes from bench {', '.join(sorted(unknown))}")
        values = [entry for folder in args.folders for entry in read_values(folder)]
        lines = table(values, args.x, benches)
    except TableError as error:
        print(f"wireload table: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
