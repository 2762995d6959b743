"""Companion of tb/blocks/dly_line.sp: delay, step, range, swing and duty-cycle distortion.

The deck steps the code 0, 1, ..., 63 with one 4 GHz pulse a code, in 16 groups of a warm-up pulse
and four measured ones, and writes v(in) and v(out); lofzq.pulses pairs the edges by count and
reduces them. Also writes dly_line_codes.csv (code, rising and falling delay in ps) in the run's
folder.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from lofzq.pulses import delay_line  # noqa: E402
from lofzq.waves import read_wrdata  # noqa: E402

# one entry for each input pulse: -1 the warm-up pulse of a group, then its four codes
PULSES = [code for group in range(16) for code in (-1, 4 * group, 4 * group + 1, 4 * group + 2, 4 * group + 3)]


def measure(values, folder):
    waves = read_wrdata(Path(folder) / "dly_line.txt", needed=("v(in)", "v(out)"))
    if "dly_vdd_v" not in values:
        raise ValueError("the deck printed no dly_vdd_v")
    line = delay_line(waves["time"], waves["v(in)"], waves["v(out)"], values["dly_vdd_v"], PULSES)
    rows = ["code,rise_ps,fall_ps"] + [f"{code},{r * 1e12:.3f},{f * 1e12:.3f}"
                                       for code, r, f in zip(line["codes"].astype(int), line["rise_s"], line["fall_s"])]
    (Path(folder) / "dly_line_codes.csv").write_text("\n".join(rows) + "\n")
    return {
        "dqs_step_ps": line["step_s"] * 1e12,
        "dqs_range_ps": line["range_s"] * 1e12,
        "dly_min_swing_pct": line["min_swing"] * 100,
        "dly_max_dcd_ps": line["dcd_s"] * 1e12,
        "dly_code0_ps": line["code0_s"] * 1e12,
    }
