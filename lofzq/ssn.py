"""Simultaneous switching on the write model at full width: which lanes switch, the sweep's points and its
results file, the worst point, and the table.

A point is a count of switching aggressors about the victim (lane VICTIM of sixteen, always on its own
PRBS7) and their pattern: 0 for PRBS7, each aggressor from its own register state, or n > 0 for n ones
then n zeros over and over, every aggressor in phase. The aggressors switch nearest first; the others hold
their pads low. The results file holds one point a line under a header line of COLUMNS, '-' in the ZQ
columns where the ZQ model did not run (it runs at a few points only).
"""

import math
from pathlib import Path

from lofzq.edges import MeasureError

N_LANES = 16
VICTIM = 8
COLUMNS = ("aggressors", "burst", "eye_height_mv", "eye_width_ui", "bounce_mv", "droop_mv", "bits",
           "zq_pd_min", "zq_pd_max", "zq_pu_min", "zq_pu_max", "zq_spread_lsb", "zq_calibrations", "cpu_s")
WHOLE = ("aggressors", "burst", "bits", "zq_pd_min", "zq_pd_max", "zq_pu_min", "zq_pu_max", "zq_spread_lsb",
         "zq_calibrations")


def aggressor_order(victim=VICTIM, n_lanes=N_LANES):
    """Every lane but the victim, nearest first (of two as near, the lower lane first)."""
    if not 0 <= victim < n_lanes:
        raise MeasureError(f"aggressor_order: victim {victim} of {n_lanes} lanes")
    return sorted((lane for lane in range(n_lanes) if lane != victim), key=lambda lane: (abs(lane - victim), lane))


def sweep_lanes(aggressors, burst, states, victim=VICTIM):
    """The model's lanes (lofzq.wr_model.lane_rows()) of one point: the victim on its PRBS7, the first
    `aggressors` of aggressor_order() on the pattern burst (0: each its own PRBS7), the rest held low."""
    n_lanes = len(states)
    if isinstance(aggressors, bool) or int(aggressors) != aggressors or not 0 <= aggressors < n_lanes:
        raise MeasureError(f"sweep_lanes: {aggressors!r} aggressors of {n_lanes} lanes")
    if isinstance(burst, bool) or int(burst) != burst or burst < 0:
        raise MeasureError(f"sweep_lanes: burst {burst!r} is not 0 (PRBS7) or a length")
    switching = set(aggressor_order(victim, n_lanes)[:int(aggressors)])
    return [{"state": state, "nbits": -1, "start_ui": 0, "t0_ps": 0.0, "mult": 1, "line": 1,
             "burst": 0 if lane == victim else int(burst) if lane in switching else -1}
            for lane, state in enumerate(states)]


def override_rows(table, overrides):
    """A model's parameter rows [(name, index, value)] from its table (lofzq.model_param.read_parameters())
    with the scalars named in overrides replaced; a name that the table does not hold, or holds as a
    list, raises MeasureError."""
    for name in overrides:
        if name not in table or set(table[name]) != {0}:
            raise MeasureError(f"override_rows: the parameters hold no scalar {name}")
    table = table | {name: {0: value} for name, value in overrides.items()}
    return [(name, index, value) for name, values in table.items() for index, value in sorted(values.items())]


def pattern_name(burst):
    return "PRBS7" if burst == 0 else f"burst {burst}"


def worst_point(points):
    """The point of lowest eye height; of equal heights the narrower eye, then the first listed."""
    points = list(points)
    if not points:
        raise MeasureError("worst_point: no points")
    for point in points:
        for key in ("eye_height_mv", "eye_width_ui"):
            if not isinstance(point.get(key), (int, float)) or not math.isfinite(point[key]):
                raise MeasureError(f"worst_point: a point has no {key}: {point}")
    return min(enumerate(points), key=lambda item: (item[1]["eye_height_mv"], item[1]["eye_width_ui"], item[0]))[1]


def write_points(path, points, note="", failures=()):
    """The results file, with a line '# failed: ...' for each of failures (points whose ZQ model failed);
    a point without one of COLUMNS raises MeasureError."""
    lines = ([f"# {note}"] if note else []) + [f"# failed: {' '.join(str(text).split())}" for text in failures]
    lines.append(" ".join(COLUMNS))
    for point in points:
        if missing := [key for key in COLUMNS if key not in point]:
            raise MeasureError(f"write_points: a point has no {', '.join(missing)}")
        lines.append(" ".join("-" if point[key] is None else f"{point[key]:.6g}" for key in COLUMNS))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def failures(path):
    """The '# failed: ' lines of a results file (read_points() reads its points)."""
    return [line[len("# failed: "):] for line in Path(path).read_text().splitlines() if line.startswith("# failed: ")]


def read_points(path):
    """The points of a results file, in its order: {column: number, or None for '-'}. A missing file, a
    header that is not COLUMNS, a line of the wrong length or a word that is not a number raises
    MeasureError; so does a file without points."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no results file")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise MeasureError(f"{path}: the header is not {' '.join(COLUMNS)}")
    points = []
    for count, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(COLUMNS):
            raise MeasureError(f"{path}: line {count} holds {len(words)} words, not {len(COLUMNS)}")
        point = {}
        for key, word in zip(COLUMNS, words):
            if word == "-" and key.startswith("zq_"):
                point[key] = None
                continue
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"{path}: line {count}: {key} = {word!r} is not a number") from None
            if not math.isfinite(value) or key in WHOLE and value != int(value):
                raise MeasureError(f"{path}: line {count}: {key} = {word}")
            point[key] = int(value) if key in WHOLE else value
        points.append(point)
    if not points:
        raise MeasureError(f"{path}: no points")
    return points


def _codes(low, high):
    return "-" if low is None or high is None else f"{low}" if low == high else f"{low}..{high}"


def table(points):
    """The points as one Markdown table, in their order."""
    lines = ["| aggressors | pattern | eye height (mV) | eye width (UI) | VDDQ-VSSQ pk-pk (mV) | ZQ PD codes "
             "| ZQ PU codes | ZQ spread (LSB) |",
             "|---|---|---|---|---|---|---|---|"]
    for p in points:
        spread = "-" if p["zq_spread_lsb"] is None else f"{p['zq_spread_lsb']} ({p['zq_calibrations']} runs)"
        lines.append(f"| {p['aggressors']} | {pattern_name(p['burst']) if p['aggressors'] else 'none'} "
                     f"| {p['eye_height_mv']:.1f} | {p['eye_width_ui']:.2f} | {p['bounce_mv']:.1f} "
                     f"| {_codes(p['zq_pd_min'], p['zq_pd_max'])} | {_codes(p['zq_pu_min'], p['zq_pu_max'])} | {spread} |")
    return "\n".join(lines)
