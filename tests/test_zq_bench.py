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


def _loop(pd=23, pu=27, zq_open=0, zq_short=0, zq_rail=0, zq_timeout=0):
    return {"pd_code": pd, "pu_code": pu, "zq_open": zq_open, "zq_short": zq_short, "zq_rail": zq_rail,
            "zq_timeout": zq_timeout}


def test_compare_loops_known_answers_both_orders():
    assert zq.compare_loops(_loop(23, 27), _loop(23, 26)) == 1
    assert zq.compare_loops(_loop(23, 26), _loop(23, 27)) == 1
    assert zq.compare_loops(_loop(21, 27), _loop(23, 26)) == 2
    assert zq.compare_loops(_loop(23, 26), _loop(21, 27)) == 2
    assert zq.compare_loops(_loop(23, 27), _loop(23, 27)) == 0


def test_compare_loops_with_the_pin_open():
    # both loops keep the staged codes (011111) and raise the open flag
    assert zq.compare_loops(_loop(31, 31, zq_open=1), _loop(31, 31, zq_open=1)) == 0
    assert zq.compare_loops(_loop(31, 31, zq_open=1), _loop(29, 31, zq_open=1)) == 2
    assert zq.compare_loops(_loop(29, 31, zq_open=1), _loop(31, 31, zq_open=1)) == 2
    assert zq.compare_loops(_loop(0, 63, zq_short=1), _loop(0, 63, zq_short=1)) == 0


@pytest.mark.parametrize("flag", ["zq_open", "zq_short", "zq_rail", "zq_timeout"])
def test_compare_loops_fails_on_a_flag_either_side_alone(flag):
    # equal codes: a differing flag is never folded into the code error
    with pytest.raises(zq.RunError, match=rf"{flag} 1 \(transistors\) against 0 \(model\)"):
        zq.compare_loops(_loop(31, 31, **{flag: 1}), _loop(31, 31))
    with pytest.raises(zq.RunError, match=rf"{flag} 0 \(transistors\) against 1 \(model\)"):
        zq.compare_loops(_loop(31, 31), _loop(31, 31, **{flag: 1}))


@pytest.mark.parametrize("bad", [{"pd_code": 64}, {"pu_code": -1}, {"pd_code": 22.5}, {"pu_code": None},
                                 {"zq_open": 2}, {"zq_short": "0"}, {"zq_timeout": None}])
def test_compare_loops_refuses_garbled_figures(bad):
    with pytest.raises(zq.RunError, match="do not compare"):
        zq.compare_loops(dict(_loop(), **bad), _loop())
    with pytest.raises(zq.RunError, match="do not compare"):
        zq.compare_loops(_loop(), dict(_loop(), **bad))


@pytest.mark.parametrize("key", ["pd_code", "pu_code", "zq_open", "zq_rail"])
def test_compare_loops_refuses_a_missing_figure(key):
    short = {name: value for name, value in _loop().items() if name != key}
    with pytest.raises(zq.RunError, match=f"no {key}"):
        zq.compare_loops(short, _loop())
    with pytest.raises(zq.RunError, match=f"no {key}"):
        zq.compare_loops(_loop(), short)
