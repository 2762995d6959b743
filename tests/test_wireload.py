"""tb/wireload.py on the values.csv cases of tests/cases/wireload: wire_x = 1 against 2, and the inputs it
must refuse."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import wireload  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "wireload"
MARGINS, ENERGY = CASES / "margins", CASES / "energy"

EXPECTED = """\
| figure | wire_x = 1 | wire_x = 2 | change | unit | corner | bench | netlist |
|---|---|---|---|---|---|---|---|
| write eye height, transistors | 104.25 | 81.5 | -22.8 | mV | ss_hot | lane | schematic |
| write eye width, transistors | 0.61 | 0.53 | -0.08 | UI | ss_hot | lane | schematic |
| write eye height, model | 98.5 | 77.25 | -21.2 | mV | ss_hot | blocks | schematic |
| DQS delay step | 6.75 | 7.5 | +0.75 | ps | ss_hot | delay | schematic |
| DQS delay range | 361 | 324.5 | -36.5 | ps | ss_hot | delay | schematic |
| pull-up impedance after calibration | 39.5 | 40.25 | +0.75 | ohm | ss_hot | zqmodel | schematic |
| pull-down impedance after calibration | 41 | 38.75 | -2.25 | ohm | ss_hot | zqmodel | schematic |
| pull-up to pull-down mismatch | 3.5 | 4.25 | +0.75 | % | ss_hot | zqmodel | schematic |
| comparator offset | 4.5 | 4.25 | -0.25 | mV | ss_hot | offset | schematic |
| ZQ calibration time, model | 1.25 | 1.5 | +0.25 | us | ss_hot | zqmodel | schematic |
| write energy | 0.625 | 0.875 | +0.25 | pJ/bit | tt | lane | schematic |
"""


def run(capsys, *argv):
    code = wireload.main([str(word) for word in argv])
    out, err = capsys.readouterr()
    return code, out, err


def copy_case(tmp_path, edit):
    """The margins case in tmp_path with its values.csv passed through edit(lines) -> lines."""
    folder = tmp_path / "margins"
    shutil.copytree(MARGINS, folder)
    path = folder / "spec" / "values.csv"
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    return folder


def test_known_table(capsys):
    code, out, err = run(capsys, "--x", 2, MARGINS, ENERGY)
    assert (code, err) == (0, "")
    assert out == EXPECTED


def test_folder_order_does_not_matter(capsys):
    code, out, _ = run(capsys, "--x", 2, ENERGY, MARGINS)
    assert code == 0 and out == EXPECTED


def test_benches_pick_rows(capsys):
    code, out, _ = run(capsys, "--x", 2, "--benches", "delay", MARGINS)
    assert code == 0
    assert out.splitlines()[2:] == [line for line in EXPECTED.splitlines() if "| delay |" in line]


def test_energy_only_at_tt(capsys):
    # the margins run also holds write_energy at ss_hot; it must never stand in for tt's
    code, out, err = run(capsys, "--x", 2, MARGINS)
    assert code == 1 and out == ""
    assert "write_energy has no value at tt wire_x=1" in err


def test_missing_figure(tmp_path, capsys):
    folder = copy_case(tmp_path, lambda lines: [line for line in lines if not line.startswith("comparator_offset,ss_hot wire_x=2.0")])
    code, out, err = run(capsys, "--x", 2, folder, ENERGY)
    assert code == 1 and out == ""
    assert "comparator_offset has no value at ss_hot wire_x=2" in err


def test_other_x_missing(capsys):
    code, out, err = run(capsys, "--x", 3, MARGINS, ENERGY)
    assert code == 1 and out == "" and "wire_x=3" in err


@pytest.mark.parametrize("bad, message", [
    ("dqs_delay_step,ss_hot wire_x=2.0,7.5,ps", "4 fields"),
    ("dqs_delay_step,ss_hot wire_x=2.0,,ps,schematic", "not a number"),
    ("dqs_delay_step,ss_hot wire_x=2.0,nan,ps,schematic", "not finite"),
    ("dqs_delay_step,ss_hot wire_x=two,7.5,ps,schematic", "not NAME=NUMBER"),
    ("dqs_delay_step,,7.5,ps,schematic", "names no corner"),
])
def test_garbled_line(tmp_path, capsys, bad, message):
    folder = copy_case(tmp_path, lambda lines: [bad if line.startswith("dqs_delay_step,ss_hot wire_x=2.0") else line
                                                for line in lines])
    code, out, err = run(capsys, "--x", 2, folder, ENERGY)
    assert code == 1 and out == "" and message in err


def test_garbled_header(tmp_path, capsys):
    folder = copy_case(tmp_path, lambda lines: ["row;where;value;unit;netlist"] + lines[1:])
    code, out, err = run(capsys, "--x", 2, folder, ENERGY)
    assert code == 1 and out == "" and "first line" in err


def test_empty_file(tmp_path, capsys):
    folder = copy_case(tmp_path, lambda lines: [])
    code, out, _ = run(capsys, "--x", 2, folder, ENERGY)
    assert code == 1 and out == ""


def test_duplicate_value(tmp_path, capsys):
    folder = copy_case(tmp_path, lambda lines: lines + ["dqs_delay_step,ss_hot wire_x=1.0,6.5,ps,schematic"])
    code, out, err = run(capsys, "--x", 2, folder, ENERGY)
    assert code == 1 and out == "" and "2 values" in err


def test_missing_folder_and_file(tmp_path, capsys):
    code, out, err = run(capsys, "--x", 2, tmp_path / "nothing", ENERGY)
    assert code == 1 and out == "" and "no such run folder" in err
    (tmp_path / "empty").mkdir()
    code, out, err = run(capsys, "--x", 2, tmp_path / "empty", ENERGY)
    assert code == 1 and out == "" and "no such file" in err


def test_unit_changes(tmp_path, capsys):
    folder = copy_case(tmp_path, lambda lines: [line.replace(",7.5,ps,", ",7.5,ns,") for line in lines])
    code, out, err = run(capsys, "--x", 2, folder, ENERGY)
    assert code == 1 and out == "" and "dqs_delay_step" in err


def test_x_of_one_and_unknown_bench(capsys):
    code, out, err = run(capsys, "--x", 1, MARGINS, ENERGY)
    assert code == 1 and out == "" and "X is 1" in err
    code, out, err = run(capsys, "--x", 2, "--benches", "zq", MARGINS, ENERGY)
    assert code == 1 and out == "" and "bench zq" in err
