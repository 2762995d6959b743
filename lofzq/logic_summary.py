"""The logic bench's summary: what a run of tb/logic/ (through tb/logic/zq_harness.sv) prints, read and
cross-checked.

A run prints, among its other lines:

    logic: FAIL [CASE] WHAT (t = ... ns)         one line for each failed check
    logic: case NAME: N checks, M failed         one line for each case, when it ends
    logic: run RUN: checks = N
    logic: run RUN: failures = N
    logic: run RUN: cases = N
    logic: run RUN: reset_unknowns = N           only in a run that held the reset test
    logic: run RUN: end

read_run() returns the run's totals and raises SummaryError when a total is missing, repeated, garbled
or negative, when the run's end line is missing, when another run's lines are there, or when the totals
disagree with the case lines (their count, their checks and failures summed) or with the FAIL lines.
combine() adds runs up.
"""

import re

_RUN = re.compile(r"^logic: run (\S+): (.*)$", re.M)
_TOTAL = re.compile(r"^(\w+) = (\d+)$")
_CASE = re.compile(r"^logic: case (\S+): (\d+) checks, (\d+) failed$", re.M)
_CASE_ANY = re.compile(r"^logic: case \S+: .*$", re.M)  # not 'logic: case NAME begins (t = ...)'
_FAIL = re.compile(r"^logic: FAIL \[", re.M)

TOTALS = ("checks", "failures", "cases")
RESET = "reset_unknowns"


class SummaryError(ValueError):
    """The logic bench's output does not hold a whole, consistent summary."""


def read_run(text, run, reset_test):
    """Totals of run `run` in `text`: {'checks', 'failures', 'cases'} and 'reset_unknowns' when reset_test.

    The text must hold exactly one run's output, that of `run`.
    """
    if not isinstance(text, str) or not text.strip():
        raise SummaryError(f"run {run}: no output")
    wanted = TOTALS + ((RESET,) if reset_test else ())
    totals, ends = {}, 0
    for name, rest in _RUN.findall(text):
        if name != run:
            raise SummaryError(f"run {run}: a line of run {name!r}")
        if rest == "end":
            ends += 1
            continue
        if ends:
            raise SummaryError(f"run {run}: a line after its end: {rest!r}")
        match = _TOTAL.match(rest)
        if not match:
            raise SummaryError(f"run {run}: garbled line {rest!r}")
        key, value = match.group(1), int(match.group(2))
        if key not in wanted:
            raise SummaryError(f"run {run}: unexpected total {key!r}")
        if key in totals:
            raise SummaryError(f"run {run}: {key} printed twice")
        totals[key] = value
    if ends != 1:
        raise SummaryError(f"run {run}: {'no end line' if not ends else 'more than one end line'}")
    if missing := [key for key in wanted if key not in totals]:
        raise SummaryError(f"run {run}: no {', '.join(missing)}")
    # the totals against the case lines and the failed checks
    case_lines = _CASE_ANY.findall(text)
    cases = _CASE.findall(text)
    if len(cases) != len(case_lines):
        raise SummaryError(f"run {run}: a case line does not parse")
    if len(cases) != totals["cases"]:
        raise SummaryError(f"run {run}: {totals['cases']} cases counted, {len(cases)} case lines")
    if len({name for name, _, _ in cases}) != len(cases):
        raise SummaryError(f"run {run}: a case name repeats")
    if sum(int(n) for _, n, _ in cases) != totals["checks"]:
        raise SummaryError(f"run {run}: {totals['checks']} checks counted, the cases hold "
                           f"{sum(int(n) for _, n, _ in cases)}")
    if sum(int(m) for _, _, m in cases) != totals["failures"]:
        raise SummaryError(f"run {run}: {totals['failures']} failures counted, the cases hold "
                           f"{sum(int(m) for _, _, m in cases)}")
    if len(_FAIL.findall(text)) != totals["failures"]:
        raise SummaryError(f"run {run}: {totals['failures']} failures counted, {len(_FAIL.findall(text))} FAIL lines")
    if totals["failures"] > totals["checks"]:
        raise SummaryError(f"run {run}: more failures than checks")
    return totals


def combine(runs):
    """The bench's totals from the runs' totals: sums; reset_unknowns from the one run that has it."""
    runs = list(runs)
    if not runs:
        raise SummaryError("no runs")
    with_reset = [totals for totals in runs if RESET in totals]
    if len(with_reset) != 1:
        raise SummaryError(f"{len(with_reset)} runs hold the reset test, not one")
    result = {key: sum(totals[key] for totals in runs) for key in TOTALS}
    result[RESET] = with_reset[0][RESET]
    return result
