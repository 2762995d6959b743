"""Bench `zq`: the ZQ calibration loop closed on the transistor comparator at signoff's corner.

tb/zq.sp holds the circuit: the package and decoupling (bench/pkg.sp), RZQ from the ZQ pin to the
board's VDDQ, the references (vref), the replicas (spice/zq_replica.sp on drv_leg), the input selects
(zq_mux), the comparator (spice/tdcmp.sp), one driver with m=15 switching a PRBS7 in phase into 40 ohm
each (15 aggressors), and the logic, rtl/zq_top.sv (zq_fsm and zq_cnt), in Icarus through d_cosim.
This script compiles the logic into the run's folder, runs the deck at the corner that signoff hands
it ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), and prints:

    pd_code, pu_code    the staged codes when the logic raised done
    cal_us              enable to done
    zq_open, zq_short, zq_rail, zq_timeout    the logic's flags (0 or 1)
    zq_steps            comparator steps taken
    vddq_bounce_mv      peak-to-peak of the die's VDDQ - VSSQ from enable to done
    zq_cpu_s            ngspice's CPU seconds

ZQ_RZQ=open replaces RZQ by an open pin (1 Gohm) and adds open_us, the time from enable to the
zq_open flag. ZQ_AGGR=0 keeps the aggressors off (a quiet supply), for a shorter run while designing. While spice/tdcmp.sp says 'not built yet' on its first line, the loop closes on the
bench-only stand-in tb/zq_standin.sp and the bench prints zq_standin = 1.

The lane bench uses calibrate() (from zq import calibrate, with tb/ on sys.path).
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lofzq.edges import MeasureError  # noqa: E402
from lofzq.run import RunError, corner_files, run_deck, work_dir  # noqa: E402
from lofzq.waves import WaveError, read_wrdata  # noqa: E402
from lofzq.zq_trace import step_trace  # noqa: E402

DECK = ROOT / "tb" / "zq.sp"
RTL = [ROOT / "rtl" / name for name in ("zq_cnt.sv", "zq_fsm.sv", "zq_top.sv")]
OPEN_OHM = 1e9      # an open ZQ pin
MINUTES = 44        # one calibration's wall-clock limit, inside the bench's 45 minutes


def tdcmp_built():
    """False while the comparator's file says on its first line that it is not built yet."""
    first = (ROOT / "spice" / "tdcmp.sp").read_text().splitlines()[0]
    return "not built yet" not in first


def deck_text(use_standin):
    text = DECK.read_text()
    if use_standin:
        text = text.replace(".include spice/tdcmp.sp", ".include tb/zq_standin.sp")
        text = text.replace(" vdd vss tdcmp\n", " vdd vss tdcmp_standin\n")
        if "tdcmp_standin" not in text:
            raise RunError("tb/zq.sp: could not put the comparator's stand-in in place")
    return text


def compile_logic(folder):
    """Icarus's image of the logic, as ./zq_top.vvp in the run's folder (ngspice lowers path case)."""
    if shutil.which("iverilog") is None:
        raise RunError("iverilog is not installed")
    out = folder / "zq_top.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "zq_top", "-o", str(out), *map(str, RTL)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not out.is_file():
        raise RunError(f"iverilog failed on the ZQ logic:\n{done.stdout}{done.stderr}")


def calibrate(name, aggressor=True, rzq=None):
    """One calibration at signoff's corner, in folder `name`; returns a dict of its results.

    aggressor: the 15 drivers switch (True) or stay off. rzq: ohms, or None for the corner's.
    Keys: pd_code, pu_code, cal_us, zq_open, zq_short, zq_rail, zq_timeout, open_us (None unless
    zq_open), vddq_bounce_mv, cpu_s, standin (True while the comparator is a stand-in), and
    trace = [(step, pd, pu), ...], the codes judged in each comparator step.
    """
    corner_files()
    folder = work_dir(name)
    compile_logic(folder)
    standin = not tdcmp_built()
    params = {"aggr": 1 if aggressor else 0}
    if rzq is not None:
        params["rzq"] = rzq
    values, folder, cpu_s = run_deck("tb/zq.sp", name, params=params, minutes=MINUTES, text=deck_text(standin))
    for key in ("pd_code", "pu_code", "cal_us", "zq_open", "zq_short", "zq_rail", "zq_timeout", "t_end"):
        if key not in values:
            raise RunError(f"{folder}/run.log: the deck printed no {key}")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        waves = read_wrdata(folder / "zq_trace.txt")
        ended = waves["time"] <= values["t_end"]
        if ended.sum() < 2:
            raise RunError(f"{folder}/zq_trace.txt: no samples before the run stopped")
        time = waves["time"][ended]
        pick = lambda name: waves[f"v({name})"][ended]  # noqa: E731
        trace = step_trace(time, pick("stepclk_q"), [pick(f"pd{k}") for k in range(6)],
                           [pick(f"pu{k}") for k in range(6)], vdd)
        open_us = None
        if values["zq_open"]:
            flag = pick("zq_open_a")
            raised = time[flag > vdd / 2]
            if raised.size == 0:
                raise RunError(f"{folder}: zq_open was printed but the flag never rose in the trace")
            open_us = (raised[0] - values["t_en"]) * 1e6
    except (WaveError, MeasureError, KeyError) as error:
        raise RunError(f"{folder}: the trace does not read: {error}") from None
    result = {
        "pd_code": int(values["pd_code"]), "pu_code": int(values["pu_code"]), "cal_us": values["cal_us"],
        "zq_open": int(values["zq_open"]), "zq_short": int(values["zq_short"]), "zq_rail": int(values["zq_rail"]),
        "zq_timeout": int(values["zq_timeout"]), "open_us": open_us, "vddq_bounce_mv": values["vddq_bounce_mv"],
        "cpu_s": cpu_s, "standin": standin, "trace": trace,
    }
    # the steps for tb/plot_zq.py: a header of figures, then 'step pd pu' a line
    header = " ".join(f"{key}={result[key]:.4g}" for key in ("pd_code", "pu_code", "cal_us", "zq_open", "zq_short", "zq_rail"))
    (folder / "zq_steps.txt").write_text(f"# {header} standin={int(standin)}\n" + "".join(f"{s} {pd} {pu}\n" for s, pd, pu in trace))
    return result


def main():
    pin = os.environ.get("ZQ_RZQ", "").strip().lower()
    if pin not in ("", "open"):
        try:
            rzq = float(pin)
        except ValueError:
            raise RunError(f"ZQ_RZQ={pin!r}: give 'open' or ohms") from None
    else:
        rzq = OPEN_OHM if pin == "open" else None
    aggressor = os.environ.get("ZQ_AGGR", "1").strip() != "0"
    result = calibrate("zq_open" if pin == "open" else "zq", aggressor=aggressor, rzq=rzq)
    for key in ("pd_code", "pu_code", "cal_us", "zq_open", "zq_short", "zq_rail", "zq_timeout", "vddq_bounce_mv"):
        print(f"{key} = {result[key]:.6g}")
    if result["open_us"] is not None:
        print(f"open_us = {result['open_us']:.6g}")
    print(f"zq_steps = {len(result['trace'])}")
    print(f"zq_standin = {int(result['standin'])}")
    print(f"zq_aggressors = {15 if aggressor else 0}")
    print(f"zq_cpu_s = {result['cpu_s']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"zq bench failed: {error}", file=sys.stderr)
        sys.exit(1)
