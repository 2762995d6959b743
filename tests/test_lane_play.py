"""tb/lane.py's play(): a run that ngspice stops with 'Timestep too small' is played once more."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import lane  # noqa: E402

DECK = "title\nX1 a b c\n.tran 0.5p 19.582n 0 2.5p uic\n.end\n"


def fake_runs(monkeypatch, tmp_path, outcomes):
    """run_deck stand-in: each call takes the next outcome ('ok', 'step' or 'other') and records the text."""
    calls = []

    def work_dir(name):
        folder = tmp_path / name
        folder.mkdir(exist_ok=True)
        return folder

    def run_deck(deck, name, text=None, minutes=30):
        calls.append(text)
        folder = work_dir(name)
        outcome = outcomes[len(calls) - 1]
        if outcome == "ok":
            (folder / "run.log").write_text("deck_done = 1\n")
            return {"deck_done": 1.0}, folder, 100.0
        line = "doAnalyses: TRAN:  Timestep too small" if outcome == "step" else "Error: no such node"
        (folder / "run.log").write_text(line + "\n")
        error = lane.RunError(f"{folder}/run.log: failed")
        error.cpu_s = 40.0
        raise error

    monkeypatch.setattr(lane, "run_deck", run_deck)
    monkeypatch.setattr(lane, "work_dir", work_dir)
    return calls


def test_a_run_that_ends_is_played_once(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, tmp_path, ["ok"])
    values, _, cpu_s, retried = lane.play("read", DECK)
    assert (len(calls), cpu_s, retried) == (1, 100.0, 0)
    assert calls[0] == DECK


def test_timestep_too_small_is_played_again_at_the_shorter_step(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, tmp_path, ["step", "ok"])
    values, folder, cpu_s, retried = lane.play("read", DECK)
    assert len(calls) == 2 and retried == 1
    assert ".tran 0.5p 19.582n 0 2p uic" in calls[1]
    assert ".tran 0.5p 19.582n 0 2.5p uic" not in calls[1]
    assert cpu_s == pytest.approx(140.0)
    assert (folder / "run_first.log").read_text().startswith("doAnalyses")


def test_any_other_failure_stops(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, tmp_path, ["other", "ok"])
    with pytest.raises(lane.RunError):
        lane.play("read", DECK)
    assert len(calls) == 1


def test_a_second_failure_stops(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, ["step", "step"])
    with pytest.raises(lane.RunError):
        lane.play("read", DECK)


def test_a_deck_without_a_largest_step_stops(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, ["step", "ok"])
    with pytest.raises(lane.RunError):
        lane.play("read", "title\n.tran 0.5p 19.582n\n.end\n")


def test_a_run_played_again_drops_xtrtol(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, tmp_path, ["step", "ok"])
    deck = lane.set_xtrtol("title\n.tran 0.5p 18n 0 2.5p uic\n.control\nrun\n.endc\n.end\n", 7)
    lane.play("eye", deck)
    assert "set xtrtol=7\nrun" in calls[0]
    assert "xtrtol" not in calls[1] and ".control\nrun\n" in calls[1] and " 2p uic" in calls[1]
