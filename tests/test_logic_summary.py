"""The logic bench's summary reader against run outputs written out by hand."""

import pytest

from lofzq.logic_summary import SummaryError, combine, read_run

# Two cases, 7 checks of which 2 failed, the reset test held.
GOOD = """logic: case reset begins (t = 0.0 ns)
logic: case reset: 3 checks, 0 failed
logic: case thresholds begins (t = 426.0 ns)
logic: FAIL [thresholds] PD threshold 20.25: code 19 (t = 900.0 ns)
logic: ASSERT [thresholds] PD code 20 -> 21 with the pad below its reference (t = 880.051 ns)
logic: FAIL [thresholds] each step follows its own decision (1 steps against it) (t = 990.0 ns)
logic: case thresholds: 4 checks, 2 failed
logic: run ideal: checks = 7
logic: run ideal: failures = 2
logic: run ideal: cases = 2
logic: run ideal: reset_unknowns = 0
logic: run ideal: end
tb/logic/zq_harness.sv:145: $finish called at 990000 (1ps)
"""

MODEL = """logic: case rzq240: 5 checks, 1 failed
logic: FAIL [rzq240] PU code 27, ideal 24.68
logic: run model: checks = 5
logic: run model: failures = 1
logic: run model: cases = 1
logic: run model: end
"""


def test_known_answer():
    assert read_run(GOOD, "ideal", reset_test=True) == {"checks": 7, "failures": 2, "cases": 2, "reset_unknowns": 0}
    assert read_run(MODEL, "model", reset_test=False) == {"checks": 5, "failures": 1, "cases": 1}


def test_combine_sums_and_takes_the_reset_test_once():
    ideal = read_run(GOOD, "ideal", reset_test=True)
    model = read_run(MODEL, "model", reset_test=False)
    for runs in ([ideal, model], [model, ideal]):
        assert combine(runs) == {"checks": 12, "failures": 3, "cases": 3, "reset_unknowns": 0}
    with pytest.raises(SummaryError):
        combine([model])
    with pytest.raises(SummaryError):
        combine([ideal, ideal])
    with pytest.raises(SummaryError):
        combine([])


def test_reset_unknowns_is_read_not_assumed():
    text = GOOD.replace("reset_unknowns = 0", "reset_unknowns = 3")
    assert read_run(text, "ideal", reset_test=True)["reset_unknowns"] == 3
    with pytest.raises(SummaryError):  # the reset test's run without its figure
        read_run(GOOD.replace("logic: run ideal: reset_unknowns = 0\n", ""), "ideal", reset_test=True)
    with pytest.raises(SummaryError):  # a run that held no reset test printing one
        read_run(GOOD, "ideal", reset_test=False)


@pytest.mark.parametrize("line", ["logic: run ideal: checks = 7\n", "logic: run ideal: failures = 2\n",
                                  "logic: run ideal: cases = 2\n", "logic: run ideal: end\n"])
def test_a_missing_line_fails(line):
    assert line in GOOD
    with pytest.raises(SummaryError):
        read_run(GOOD.replace(line, ""), "ideal", reset_test=True)


@pytest.mark.parametrize("old, new", [
    ("checks = 7", "checks = seven"),
    ("checks = 7", "checks=7"),
    ("failures = 2", "failures = -2"),
    ("cases = 2\n", "cases = 2\nlogic: run ideal: cases = 2\n"),       # printed twice
    ("logic: run ideal: end\n", "logic: run ideal: end\nlogic: run ideal: end\n"),
    ("logic: run ideal: end\n", "logic: run ideal: end\nlogic: run ideal: checks = 7\n"),
    ("logic: run ideal: end", "logic: run model: end"),                # another run's line
    ("case reset: 3 checks, 0 failed", "case reset: 3 checks 0 failed"),
])
def test_a_garbled_line_fails(old, new):
    assert old in GOOD
    with pytest.raises(SummaryError):
        read_run(GOOD.replace(old, new, 1), "ideal", reset_test=True)


@pytest.mark.parametrize("old, new", [
    ("checks = 7", "checks = 8"),                                      # totals against the case lines
    ("failures = 2", "failures = 1"),
    ("cases = 2", "cases = 3"),
    ("logic: FAIL [thresholds] PD", "logic: FAILED [thresholds] PD"),  # a FAIL line lost
    ("case thresholds: 4 checks", "case reset: 4 checks"),             # a case counted twice
])
def test_totals_that_disagree_fail(old, new):
    assert old in GOOD
    with pytest.raises(SummaryError):
        read_run(GOOD.replace(old, new, 1), "ideal", reset_test=True)


@pytest.mark.parametrize("text", ["", "   \n", "logic: case reset begins (t = 0.0 ns)\n"])
def test_no_summary_fails(text):
    with pytest.raises(SummaryError):
        read_run(text, "ideal", reset_test=True)
