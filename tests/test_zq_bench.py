"""tb/zq.py: the bench's deck text and its CPU per simulated ns."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import zq  # noqa: E402


def test_cpu_per_ns_known_answers():
    assert zq.cpu_per_ns(1300.0, 650.0) == pytest.approx(2.0)
    assert zq.cpu_per_ns(650.0, 1300.0) == pytest.approx(0.5)
    assert zq.cpu_per_ns(0.0, 10.0) == 0.0


@pytest.mark.parametrize("cpu_s, sim_ns", [(100.0, 0.0), (100.0, -5.0), (100.0, None), (None, 100.0),
                                           (-1.0, 100.0), (100.0, float("nan")), ("100", 50.0)])
def test_cpu_per_ns_refuses_a_run_without_figures(cpu_s, sim_ns):
    with pytest.raises(zq.RunError):
        zq.cpu_per_ns(cpu_s, sim_ns)


def test_deck_without_aggressors_loses_their_section_only():
    whole, quiet = zq.deck_text(True), zq.deck_text(False)
    for line in ("Xagg ", "Fagg_q ", "Fagg_s ", ".include zq_aggr.sp"):
        assert line in whole and line not in quiet
    for line in ("Xcmp ", "Xrep ", "Alogic ", ".tran ", ".save "):
        assert line in whole and line in quiet
    assert quiet.count("\n") < whole.count("\n")


def test_deck_without_marks_fails(tmp_path, monkeypatch):
    deck = tmp_path / "zq.sp"
    deck.write_text(zq.DECK.read_text().replace(zq.AGGR_END, ""))
    monkeypatch.setattr(zq, "DECK", deck)
    assert "Xagg " in zq.deck_text(True)
    with pytest.raises(zq.RunError, match="not marked"):
        zq.deck_text(False)


def test_gate_drive_breaks_ahead_of_each_edge():
    bits = [0, 0, 1, 1, 1, 0, 1, 0]
    text = zq.gate_drive(bits)
    brk = next(line for line in text.splitlines() if line.startswith("Vbrk "))
    marks = brk.split("PWL(")[1].split(")")[0].split()
    times = [float(word[:-1]) for word in marks[2:-2:2]]
    edges = sorted(((k - 0.5) * zq.UI_NS + zq.EDGE_CENTRE_NS) % (len(bits) * zq.UI_NS)
                   for k in range(len(bits)) if bits[k] != bits[k - 1])
    assert times == pytest.approx([edge - zq.BREAK_AHEAD_NS for edge in edges], rel=0, abs=1e-5)
    assert brk.endswith("r=0 td=0.00000n")
    # a late start: the breakpoints begin a whole period before it
    late = zq.gate_drive(bits, on_ns=10.0)
    assert late.count("r=0 td=9.00000n") == 1


def test_play_tightens_trtol_after_timestep_too_small(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    texts = []

    def fake_run(deck, name, params=None, minutes=30, text=None):
        texts.append(text)
        if len(texts) == 1:
            (tmp_path / name).mkdir(exist_ok=True)
            (tmp_path / name / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 7e-08\n")
            error = zq.RunError("stopped")
            error.cpu_s = 100.0
            raise error
        return {"done": 1.0}, tmp_path / name, 40.0

    monkeypatch.setattr(zq, "run_deck", fake_run)
    deck = "x\nlet trtol_loose = 14\nlet trtol_tight = 3\n"
    values, _, cpu_s = zq.play("zq_pd", {}, deck)
    assert values == {"done": 1.0} and cpu_s == 140.0
    assert texts == [deck, "x\nlet trtol_loose = 1\nlet trtol_tight = 3\n"]
    assert (tmp_path / "zq_pd" / "run_first.log").is_file()


def test_play_passes_other_failures_on(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def fake_run(deck, name, params=None, minutes=30, text=None):
        (tmp_path / name).mkdir(exist_ok=True)
        (tmp_path / name / "run.log").write_text("Error: unknown subckt\n")
        error = zq.RunError("stopped")
        error.cpu_s = 5.0
        raise error

    monkeypatch.setattr(zq, "run_deck", fake_run)
    with pytest.raises(zq.RunError, match="stopped"):
        zq.play("zq_pd", {}, "let trtol_loose = 14\n")


def test_deck_holds_one_loose_trtol():
    assert zq.DECK.read_text().count("\nlet trtol_loose = ") == 1
