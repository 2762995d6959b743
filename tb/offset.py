"""Bench `offset`: input offset of the time-domain comparator tdcmp over fixed mismatch seeds.

At signoff's corner ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), with chop = 0 and no trim: for each seed
1..16, numpy's default_rng(seed) draws a threshold shift for every device of the comparator (sigma =
30 mV / sqrt(nfin x nf) of that device), written as delvtrand= on per-instance copies of its
subcircuits (lofzq.mismatch), so that the two rings, two instances of tdc_vco, differ. The input
offset is found by lofzq.offset.find_threshold to a bracket of 0.1 mV, each probe one run of
tb/offset.sp: the decision (outp after clk_cn) and the phase lead of the rings' counted edges.

Prints offset_seedN_mv for each seed, offset_nominal_mv (no mismatch: the systematic part, from the
inputs' unequal source impedances), worst_mv (largest |offset| of the seeds), seeds, offset_probes
and offset_cpu_s. A failed run or a search that cannot close exits non-zero.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lofzq.edges import MeasureError  # noqa: E402
from lofzq.mismatch import MismatchError, copies, parse  # noqa: E402
from lofzq.offset import OffsetError, decision_and_lead, find_threshold, worst  # noqa: E402
from lofzq.run import RunError, corner_files, run_deck  # noqa: E402
from lofzq.waves import WaveError, read_wrdata  # noqa: E402

SEEDS = range(1, 17)
TOL_MV = 0.1
DECK = ROOT / "tb" / "offset.sp"


class _NoShift:
    """A generator that draws zero: the nominal comparator."""

    @staticmethod
    def normal(mean, sigma):
        return 0.0


def _nodeset(folder):
    """.nodeset lines from the operating point that a dumpop run wrote (nodes only, not device internals)."""
    path = folder / "op.txt"
    if not path.is_file():
        raise RunError(f"{path}: no operating point written")
    rows = [line.split() for line in path.read_text().splitlines()[:2]]
    if len(rows) != 2 or len(rows[0]) != len(rows[1]) or len(rows[0]) < 2:
        raise RunError(f"{path}: garbled operating point")
    # written with wr_singlescale: the first column is the plot's scale, then one column per vector
    pairs = [(n, float(v)) for n, v in zip(rows[0][1:], rows[1][1:])
             if "#" not in n and not n.startswith("n.")]
    if not pairs:
        raise RunError(f"{path}: no node voltages")
    lines = [".nodeset"]
    for k in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(f"v({n})={v:.6g}" for n, v in pairs[k:k + 6]))
    return "\n".join(lines) + "\n"


class Bench:
    def __init__(self):
        header, netlist = corner_files()
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.library = parse(netlist.read_text())
        self.library.update(parse((ROOT / "spice" / "tdcmp.sp").read_text()))
        self.deck = DECK.read_text()
        self.cpu_s = 0.0
        self.runs = 0
        self.nodeset = ""

    def compose(self, rng):
        cells, draws = copies(self.library, "tdcmp", "tdcmp_mc", rng)
        title, _, body = self.deck.partition("\n")
        return f"{title}\n{cells}{self.nodeset}{body}", draws

    def comparison(self, text, name, vdiff, dumpop=0):
        values, folder, cpu_s = run_deck(None, name, params={"vdiff": f"{vdiff:.6f}", "dumpop": dumpop},
                                         minutes=5, text=text)
        self.cpu_s += cpu_s
        self.runs += 1
        waves = read_wrdata(folder / "cmp.txt", ("v(xc.xpd.ra)", "v(xc.xpd.rb)", "v(outp)", "v(xc.done)"))
        result = decision_and_lead(waves["time"], waves["v(xc.xpd.ra)"], waves["v(xc.xpd.rb)"],
                                   waves["v(outp)"], waves["v(xc.done)"], self.vdd)
        return result, folder

    def threshold(self, text, name, slope):
        count = iter(range(100))
        return find_threshold(lambda v: self.comparison(text, f"{name}/p{next(count)}", v)[0],
                              tol=TOL_MV, slope=slope)


def main():
    bench = Bench()
    # nominal comparator: its operating point seeds every later run's .nodeset; its threshold is the systematic offset
    nominal, _ = bench.compose(_NoShift())
    _, folder = bench.comparison(nominal, "nominal/op", 0.0, dumpop=1)
    bench.nodeset = _nodeset(folder)
    nominal, _ = bench.compose(_NoShift())
    found = bench.threshold(nominal, "nominal", slope=5.0)
    leads = [(v, lead) for v, _, lead in found.probes if lead is not None]
    slope = 5.0
    if len(leads) >= 2:
        (v0, l0), (v1, l1) = sorted(leads)[0], sorted(leads)[-1]
        if v1 > v0 and l1 > l0:
            slope = (l1 - l0) / (v1 - v0)
    print(f"offset_nominal_mv = {found.offset:.3f}")
    print(f"offset_slope_ps_per_mv = {slope:.3f}")
    offsets = []
    for seed in SEEDS:
        text, draws = bench.compose(np.random.default_rng(seed))
        found = bench.threshold(text, f"seed{seed}", slope=slope)
        offsets.append(found.offset)
        print(f"offset_seed{seed}_mv = {found.offset:.3f}")
    print(f"worst_mv = {abs(worst(offsets)):.3f}")
    print(f"offset_sigma_mv = {float(np.std(offsets, ddof=1)):.3f}")
    print(f"seeds = {len(offsets)}")
    print(f"offset_devices = {len(draws)}")
    print(f"offset_probes = {bench.runs}")
    print(f"offset_cpu_s = {bench.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, OffsetError, MeasureError, WaveError, MismatchError, KeyError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
