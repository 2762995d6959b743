"""Run one ngspice deck at the corner that signoff hands to a command bench.

A bench command gets $SIGNOFF_HEADER (models, temperature and corner parameters) and
$SIGNOFF_NETLIST (the leaf blocks); each deck of tb/ is a plain ngspice deck without them,
whose `.include` paths count from the project's root (signoff's start-up file puts the root on
ngspice's sourcepath). run_deck() writes TITLE + header + netlist + deck into a folder of its
own, runs ngspice there, and raises RunError unless the log shows the run reached its end: a
deck ends its .control block with `echo deck_done = 1`, and ngspice can stop early with exit 0.
"""

import os
import re
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ngspice lines that void a run (the same kinds of line that signoff rejects in a log).
_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|Unable to open input file|"
                    r"^Undefined parameter|Too (few|many) parameters for subcircuit", re.M)
_FAILED = re.compile(r"^\s*(error: measure\s+\S+|\.?meas(ure)?\s+\w+\s+\S+.*failed!)", re.M | re.I)
# A figure is a line 'name = number' with one space each side, as `echo "name = $&vec"` prints it;
# ngspice's own measure lines pad the '=' with several spaces and are not taken.
_VALUE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$", re.M)


class RunError(RuntimeError):
    """A simulation failed, stopped early or printed an error."""


def corner_files():
    """The header and netlist that signoff gave this command; a missing one is an error."""
    try:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise RunError(f"{missing} is not set: run the bench through signoff (signoff sim signoff/lofzq.toml BENCH)") from None
    for path in (header, netlist):
        if not path.is_file():
            raise RunError(f"{path} does not exist")
    return header, netlist


def work_dir(name):
    """A folder of its own for one deck, under $SIGNOFF_DIR."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run")) / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def compose(deck_text, header, netlist, params=None):
    """The deck with the corner's header and the blocks put after its title line."""
    title, _, body = deck_text.partition("\n")
    extra = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    return f"{title}\n.include {header}\n.include {netlist}\n{extra}{body}"


def run_deck(deck, name, params=None, minutes=30, text=None):
    """Run tb deck `deck` (a path from the root, or text=) in folder `name`; return (values, folder, cpu_s).

    values: every 'name = number' that the deck echoed. params override the deck's .param lines
    (they follow the header, so they win over the corner's own for the same name).
    """
    header, netlist = corner_files()
    folder = work_dir(name)
    source = text if text is not None else (ROOT / deck).read_text()
    (folder / "run.sp").write_text(compose(source, header, netlist, params))
    # ngspice's own CPU time from its wait status (os.wait4), so that decks run in parallel threads of
    # one bench each count only their own
    expired = threading.Event()
    with open(folder / "run.log", "w") as log_file:
        proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log_file,
                                stderr=subprocess.STDOUT)
        timer = threading.Timer(60 * minutes, lambda: (expired.set(), proc.kill()))
        timer.start()
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            timer.cancel()
        proc.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise RunError(f"{folder}/run.sp: no end after {minutes} minutes")
    cpu_s = usage.ru_utime + usage.ru_stime
    log = (folder / "run.log").read_text(errors="replace")
    if proc.returncode != 0:
        raise _failed(f"{folder}/run.log: ngspice exited with {proc.returncode}", cpu_s)
    if bad := _ERROR.search(log):
        raise _failed(f"{folder}/run.log: {bad.group(0).strip()}", cpu_s)
    if failed := _FAILED.search(log):
        raise _failed(f"{folder}/run.log: a measure failed: {failed.group(0).strip()}", cpu_s)
    try:
        values = {key: float(value) for key, value in _VALUE.findall(log)}
    except ValueError as error:
        raise _failed(f"{folder}/run.log: a figure is not a number: {error}", cpu_s) from None
    if values.get("deck_done") != 1:
        raise _failed(f"{folder}/run.log: the deck did not reach its end (no 'deck_done = 1')", cpu_s)
    return values, folder, cpu_s


def _failed(message, cpu_s):
    """A RunError for a run that ended, carrying its CPU seconds (cpu_s) for a bench that counts them."""
    error = RunError(message)
    error.cpu_s = cpu_s
    return error
