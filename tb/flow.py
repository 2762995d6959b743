"""Bench `flow`: the slice's logic through the kit's stock flow, every level from a clean folder (flow/run.sh),
then its figures from the flow's own reports (lofzq/flow_report.py).

    python3 tb/flow.py [WORK]

WORK is $SIGNOFF_DIR/flow under signoff, build/flow from `make flow`. The script prints the worst setup
and hold slack over the levels and both corners, the summed route violations, the derate, the largest
period of the word clock and of ck1g at any level, and each level's slacks, cells and CPU seconds. It
exits non-zero when the flow fails or a report or section is missing.
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lofzq.flow_report import FlowReportError, read_flow  # noqa: E402


def main(argv):
    if len(argv) > 1:
        work = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        print("flow: give a folder, or run under signoff")
        return 2
    run = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT)
    if run.returncode != 0:
        print(f"flow: flow/run.sh failed with status {run.returncode}")
        return 1
    try:
        figures = read_flow(work)
    except FlowReportError as error:
        print(f"flow: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
