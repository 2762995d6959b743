"""The flow bench's figures, read from the stock flow's own reports of each level.

A level's run leaves, under the flow's WORK folder, logs/asap7/NICK/base/ with 6_report.json (final
slacks over both corners, cells), 5_2_route.json (detailed-route violations) and a log for each step
ending in the time command's CPU line, and results/asap7/NICK/base/6_final.sdc (clocks and derate as the
flow wrote them). The time unit is the one a block's own Liberty view declares. Anything missing,
repeated or unreadable raises FlowReportError.
"""

import json
import re
from pathlib import Path

LEVELS = {"dq_lane": "phy_slice_dq_lane", "byte_ctl": "phy_slice_byte_ctl", "phy_slice": "phy_slice"}
WORD_CLOCKS = ("clk_w", "clk_word")  # the blocks' port clock, the top's generated one
FAST_CLOCK = "ck1g"

_CPU = re.compile(r"^Elapsed time: .*CPU time: user ([\d.]+) sys ([\d.]+) ", re.M)
_TIME_UNIT = re.compile(r'^\s*time_unit\s*:\s*"1(ps|ns)"\s*;', re.M)
_NAME = re.compile(r"-name\s+(\S+)")
_PERIOD = re.compile(r"-period\s+([\d.]+)")
_MASTER = re.compile(r"-master_clock\s+\[get_clocks\s+\{?([^}\]\s]+)\}?\]")
_SOURCE_PORT = re.compile(r"-source\s+\[get_ports\s+\{?([^}\]\s]+)\}?\]")
_DIVIDE = re.compile(r"-divide_by\s+(\d+)")
_MULTIPLY = re.compile(r"-multiply_by\s+(\d+)")
_CLOCK_PORT = re.compile(r"\[get_ports\s+\{?([^}\]\s]+)\}?\]\s*$")
_DERATE = re.compile(r"^set_timing_derate\s+(-early|-late)\s+([\d.]+)\s*$", re.M)


class FlowReportError(ValueError):
    """A level's report is missing, incomplete or unreadable."""


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise FlowReportError(f"{path}: not a table of metrics")
    return data


def metric(data, key, where):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowReportError(f"{where}: no number under {key}")
    return value


def time_unit_ns(lib_text, where="view"):
    """Nanoseconds per time unit of a Liberty view (1ps or 1ns)."""
    units = _TIME_UNIT.findall(lib_text)
    if len(units) != 1:
        raise FlowReportError(f"{where}: {len(units)} time_unit lines, not one")
    return {"ps": 1e-3, "ns": 1.0}[units[0]]


def cpu_seconds(log_text, where="log"):
    """User and system CPU seconds of one step's log, from the time command's line."""
    lines = _CPU.findall(log_text)
    if not lines:
        raise FlowReportError(f"{where}: no CPU time line")
    return sum(float(user) + float(system) for user, system in lines)


def sdc_clocks(text, where="sdc"):
    """Period of every clock in a written SDC, in its own unit: {name: period}."""
    periods, ports, generated = {}, {}, {}
    for line in _joined(text):
        if line.startswith("create_clock "):
            name, period = _NAME.search(line), _PERIOD.search(line)
            if not name or not period:
                raise FlowReportError(f"{where}: unreadable clock: {line}")
            periods[name.group(1)] = float(period.group(1))
            port = _CLOCK_PORT.search(line)
            if port:
                ports[port.group(1)] = name.group(1)
        elif line.startswith("create_generated_clock "):
            name = _NAME.search(line)
            master = _MASTER.search(line) or _SOURCE_PORT.search(line)
            divide, multiply = _DIVIDE.search(line), _MULTIPLY.search(line)
            if not name or not master or bool(divide) == bool(multiply):
                raise FlowReportError(f"{where}: unreadable generated clock: {line}")
            ratio = int(divide.group(1)) if divide else 1 / int(multiply.group(1))
            generated[name.group(1)] = (master, ratio)
    for name, (master, ratio) in generated.items():
        source = master.group(1)
        if master.re is _SOURCE_PORT:
            source = ports.get(source)
        if source not in periods:
            raise FlowReportError(f"{where}: generated clock {name} has no master clock")
        periods[name] = periods[source] * ratio
    if not periods:
        raise FlowReportError(f"{where}: no clock")
    return periods


def sdc_derate_pct(text, where="sdc"):
    """The derate of a written SDC in percent: the smaller of its early and late departures from 1."""
    found = {}
    for kind, value in _DERATE.findall(text):
        if kind in found:
            raise FlowReportError(f"{where}: two {kind} derates")
        found[kind] = float(value)
    if set(found) != {"-early", "-late"}:
        raise FlowReportError(f"{where}: no early and late derate")
    return 100 * min(1 - found["-early"], found["-late"] - 1)


def _joined(text):
    """SDC lines with their backslash continuations joined."""
    return [line.strip() for line in text.replace("\\\n", " ").splitlines()]


def read_level(work, nick, unit_ns):
    """One level's figures from its reports under WORK."""
    logs = Path(work) / "logs" / "asap7" / nick / "base"
    results = Path(work) / "results" / "asap7" / nick / "base"
    final = read_json(logs / "6_report.json")
    route = read_json(logs / "5_2_route.json")
    sdc_path = results / "6_final.sdc"
    if not sdc_path.is_file():
        raise FlowReportError(f"{sdc_path}: missing")
    sdc = sdc_path.read_text()
    step_logs = sorted(logs.glob("[1-6]_*.log"))
    if not any(path.name.startswith("5_2_route") for path in step_logs):
        raise FlowReportError(f"{logs}: no detailed-route log")
    where = str(logs / "6_report.json")
    clocks = sdc_clocks(sdc, str(sdc_path))
    return {
        "setup_slack_ns": metric(final, "finish__timing__setup__ws", where) * unit_ns,
        "hold_slack_ns": metric(final, "finish__timing__hold__ws", where) * unit_ns,
        "route_violations": int(metric(route, "detailedroute__route__drc_errors", str(logs / "5_2_route.json"))),
        "cells": int(metric(final, "finish__design__instance__count__stdcell", where)),
        "cpu_s": sum(cpu_seconds(path.read_text(), str(path)) for path in step_logs),
        "derate_pct": sdc_derate_pct(sdc, str(sdc_path)),
        "clocks_ns": {name: period * unit_ns for name, period in clocks.items()},
    }


def combine(levels):
    """The bench's figures from each level's: worst slacks, summed violations, smallest derate, and each
    clock's largest period over the levels."""
    if not levels:
        raise FlowReportError("no level")
    word, fast = [], []
    for level, figures in levels.items():
        clocks = figures["clocks_ns"]
        words = [clocks[name] for name in WORD_CLOCKS if name in clocks]
        if len(words) != 1:
            raise FlowReportError(f"{level}: {len(words)} word clocks, not one")
        if FAST_CLOCK not in clocks:
            raise FlowReportError(f"{level}: no {FAST_CLOCK}")
        word.append(words[0])
        fast.append(clocks[FAST_CLOCK])
    figures = {
        "setup_slack_ns": min(f["setup_slack_ns"] for f in levels.values()),
        "hold_slack_ns": min(f["hold_slack_ns"] for f in levels.values()),
        "route_violations": sum(f["route_violations"] for f in levels.values()),
        "derate_pct": min(f["derate_pct"] for f in levels.values()),
        "word_clock_ns": max(word),
        "fast_clock_ns": max(fast),
    }
    for level, level_figures in levels.items():
        for key in ("setup_slack_ns", "hold_slack_ns", "route_violations", "cells", "cpu_s"):
            figures[f"{level}_{key}"] = level_figures[key]
    figures["cpu_s"] = sum(f["cpu_s"] for f in levels.values())
    return figures


def read_flow(work):
    """The bench's figures from a whole run of flow/run.sh in WORK."""
    view = Path(work) / "results" / "asap7" / LEVELS["dq_lane"] / "base" / "dq_lane_slow.lib"
    if not view.is_file():
        raise FlowReportError(f"{view}: missing")
    unit_ns = time_unit_ns(view.read_text(), str(view))
    return combine({level: read_level(work, nick, unit_ns) for level, nick in LEVELS.items()})
