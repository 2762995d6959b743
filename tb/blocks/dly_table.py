"""Companion of tb/blocks/dly_table.sp: the delay line's table for the read path's model.

The deck steps c[5:2] through 0, 1, 2, 14, 15 with c[1:0] = 0..3 in each group, one 4 GHz pulse a code
after a warm-up pulse, and writes v(in) and v(out); lofzq.pulses pairs the edges by count. The 20
measured codes and the 44 between them, interpolated in c[5:2] (lofzq.rd_model.interpolate_table), go to
dly_table_codes.csv (code, rising and falling delay in ps) in the run's folder, which
lofzq/rd_model.py reads. Figures: the delay at code 0 and 63 (mean of both edges) and the measured
codes' largest step within a group (c[1:0] stepping), all in ps.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from lofzq.edges import MeasureError  # noqa: E402
from lofzq.pulses import paired_delays  # noqa: E402
from lofzq.rd_model import TABLE_GROUPS, interpolate_table  # noqa: E402
from lofzq.waves import read_wrdata  # noqa: E402

# one entry for each input pulse: -1 the warm-up pulse of a group, then its four codes
PULSES = [code for group in TABLE_GROUPS for code in (-1, 4 * group, 4 * group + 1, 4 * group + 2, 4 * group + 3)]


def measure(values, folder):
    waves = read_wrdata(Path(folder) / "dly_table.txt", needed=("v(in)", "v(out)"))
    if "dly_table_vdd_v" not in values:
        raise ValueError("the deck printed no dly_table_vdd_v")
    vdd = values["dly_table_vdd_v"]
    rise = paired_delays(waves["time"], waves["v(in)"], waves["v(out)"], vdd / 2, +1)
    fall = paired_delays(waves["time"], waves["v(in)"], waves["v(out)"], vdd / 2, -1)
    if rise.size != len(PULSES) or fall.size != len(PULSES):
        raise MeasureError(f"{rise.size} rising and {fall.size} falling pulses for {len(PULSES)} pulses sent")
    measured = {code: (r * 1e12, f * 1e12) for code, r, f in zip(PULSES, rise, fall) if code >= 0}
    table = interpolate_table(measured)
    rows = ["code,rise_ps,fall_ps"] + [f"{code},{r:.3f},{f:.3f}" for code, (r, f) in table.items()]
    (Path(folder) / "dly_table_codes.csv").write_text("\n".join(rows) + "\n")
    fine_step = max(abs(sum(table[4 * g + f + 1]) - sum(table[4 * g + f])) / 2
                    for g in TABLE_GROUPS for f in range(3))
    return {
        "dly_table_code0_ps": sum(table[0]) / 2,
        "dly_table_code63_ps": sum(table[63]) / 2,
        "dly_table_fine_step_ps": fine_step,
    }
