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
