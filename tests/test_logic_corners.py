"""Bench logic's read models at the other corners (tests/cases/rd_model/, tb/logic.py's corner runs)."""

import importlib.util
from pathlib import Path

import pytest

from lofzq.rd_model import CODES, read_parameters
from lofzq.run import RunError

ROOT = Path(__file__).resolve().parent.parent


def logic_bench():
    spec = importlib.util.spec_from_file_location("tb_logic_for_tests", ROOT / "tb" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_every_corner_has_a_read_model_that_names_its_run():
    logic = logic_bench()
    files = logic.corner_models()
    assert sorted(files) == sorted(logic.CORNERS)
    for corner, path in files.items():
        text = path.read_text()
        assert f"corner {corner}," in text
        assert "signoff sim signoff/lofzq.toml blocks --corner " + corner in text
        table = read_parameters(path)
        path_ps = [table["path_ps"][code] for code in range(CODES)]
        assert all(b > a for a, b in zip(path_ps, path_ps[1:]))
        assert 100.0 < path_ps[0] < 450.0          # 0.8 to 3.6 UI of strobe insertion at code 0 (3.3 at ss_wire2)
        assert sorted(table["vdd_ps_per_mv"]) == list(range(CODES))
        for name in ("slicer_offset_mv", "slicer_hyst_mv", "slicer_clk_q_ps"):
            assert 0 in table[name]


def test_insertion_spans_the_corners():
    files = logic_bench().corner_models()
    insertion = {corner: read_parameters(path)["path_ps"][0] for corner, path in files.items()}
    assert min(insertion, key=insertion.get) == "ff_cold"
    assert max(insertion, key=insertion.get) == "ss_wire2"


def test_a_missing_corner_fails(tmp_path, monkeypatch):
    logic = logic_bench()
    for corner in logic.CORNERS[1:]:
        (tmp_path / f"{corner}.txt").write_text("path_ps 0 1\n")
    monkeypatch.setattr(logic, "CORNER_MODELS", tmp_path)
    with pytest.raises(RunError, match=f"{logic.CORNERS[0]}.txt"):
        logic.corner_models()


def test_the_unskewed_case_follows_skewed_trainings_at_ff_cold():
    logic = logic_bench()
    assert set(logic.CORNER_CASES) <= set(logic.CORNERS)
    cases = logic.CORNER_CASES["ff_cold"].split(",")
    assert "no_skew" in cases
    assert any(case.startswith("gate_p") for case in cases[:cases.index("no_skew")])
    for corner in logic.CORNERS:
        assert "last_word" in logic.CORNER_CASES.get(corner, logic.CORNER_CASES_DEFAULT).split(",")
