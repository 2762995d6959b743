"""The flow bench's reader against report snippets in tests/cases/flow, laid out as the stock flow writes them."""

import json
import shutil
from pathlib import Path

import pytest

from lofzq.flow_report import (LEVELS, FlowReportError, cpu_seconds, read_flow, sdc_clocks, sdc_derate_pct,
                               time_unit_ns)

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def lay_out(work, slacks=None, periods=None):
    """A run's tree under WORK, each level from the snippets; slacks {level: (setup, hold)} in ps and
    periods {level: ck1g period in ps} change the numbers."""
    slacks = slacks or {}
    periods = periods or {}
    for level, nick in LEVELS.items():
        logs = work / "logs" / "asap7" / nick / "base"
        results = work / "results" / "asap7" / nick / "base"
        logs.mkdir(parents=True)
        results.mkdir(parents=True)
        report = json.loads(text("report.json"))
        setup, hold = slacks.get(level, (41.2, 22.8557))
        report["finish__timing__setup__ws"] = setup
        report["finish__timing__hold__ws"] = hold
        (logs / "6_report.json").write_text(json.dumps(report))
        shutil.copy(CASES / "route.json", logs / "5_2_route.json")
        shutil.copy(CASES / "step.log", logs / "5_2_route.log")
        shutil.copy(CASES / "step.log", logs / "4_1_cts.log")
        sdc = text("top_final.sdc" if level == "phy_slice" else "block_final.sdc")
        if level in periods:
            sdc = sdc.replace("-name ck1g -period 1000.0000", f"-name ck1g -period {periods[level]:.4f}")
        (results / "6_final.sdc").write_text(sdc)
    shutil.copy(CASES / "view.lib", work / "results" / "asap7" / LEVELS["dq_lane"] / "base" / "dq_lane_slow.lib")
    return work


def test_known_run(tmp_path):
    figures = read_flow(lay_out(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(0.0412)
    assert figures["hold_slack_ns"] == pytest.approx(0.0228557)
    assert figures["route_violations"] == 0
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["word_clock_ns"] == pytest.approx(2.0)
    assert figures["fast_clock_ns"] == pytest.approx(1.0)
    assert figures["dq_lane_cells"] == 1879
    assert figures["byte_ctl_cpu_s"] == pytest.approx(2 * (279.14 + 4.91))
    assert figures["cpu_s"] == pytest.approx(6 * (279.14 + 4.91))


@pytest.mark.parametrize("worst", ["dq_lane", "phy_slice"])
def test_worst_slack_of_any_level(tmp_path, worst):
    others = {level: (80.0, 30.0) for level in LEVELS}
    others[worst] = (-12.5, 4.0)
    figures = read_flow(lay_out(tmp_path, slacks=others))
    assert figures["setup_slack_ns"] == pytest.approx(-0.0125)
    assert figures["hold_slack_ns"] == pytest.approx(0.004)
    assert figures[f"{worst}_setup_slack_ns"] == pytest.approx(-0.0125)


@pytest.mark.parametrize("slipped", ["dq_lane", "byte_ctl", "phy_slice"])
def test_largest_period_of_any_level(tmp_path, slipped):
    figures = read_flow(lay_out(tmp_path, periods={slipped: 2000}))
    assert figures["fast_clock_ns"] == pytest.approx(2.0)
    # the top's word clock follows ck1g, the blocks' is their own port clock
    assert figures["word_clock_ns"] == pytest.approx(4.0 if slipped == "phy_slice" else 2.0)


def test_generated_clock_from_its_master():
    clocks = sdc_clocks(text("top_final.sdc"))
    assert clocks == {"ck1g": 1000.0, "clk_cn": 8000.0, "dqs": 250.0, "clk_word": 2000.0}
    multiplied = text("top_final.sdc").replace("-divide_by 2", "-multiply_by 2")
    assert sdc_clocks(multiplied)["clk_word"] == pytest.approx(500.0)


def test_derate_takes_the_smaller_side():
    assert sdc_derate_pct(text("block_final.sdc")) == pytest.approx(5.0)
    assert sdc_derate_pct(text("top_final.sdc")) == pytest.approx(5.0)
    early = text("block_final.sdc").replace("-early 0.9500", "-early 0.9700")
    late = text("block_final.sdc").replace("-late 1.0500", "-late 1.0300")
    assert sdc_derate_pct(early) == pytest.approx(3.0)
    assert sdc_derate_pct(late) == pytest.approx(3.0)


def test_time_unit_of_the_view():
    assert time_unit_ns(text("view.lib")) == pytest.approx(1e-3)
    assert time_unit_ns(text("view.lib").replace('"1ps"', '"1ns"')) == pytest.approx(1.0)
    with pytest.raises(FlowReportError):
        time_unit_ns(text("view.lib").replace('"1ps"', '"10ps"'))


def test_cpu_seconds():
    assert cpu_seconds(text("step.log")) == pytest.approx(284.05)
    with pytest.raises(FlowReportError):
        cpu_seconds(text("step.log").replace("CPU time", "CPU"))


@pytest.mark.parametrize("path", [
    "logs/asap7/phy_slice/base/6_report.json",
    "logs/asap7/phy_slice_byte_ctl/base/5_2_route.json",
    "logs/asap7/phy_slice_dq_lane/base/5_2_route.log",
    "results/asap7/phy_slice_byte_ctl/base/6_final.sdc",
    "results/asap7/phy_slice_dq_lane/base/dq_lane_slow.lib",
])
def test_missing_report_fails(tmp_path, path):
    work = lay_out(tmp_path)
    (work / path).unlink()
    with pytest.raises(FlowReportError):
        read_flow(work)


@pytest.mark.parametrize("path, old, new", [
    ("logs/asap7/phy_slice/base/6_report.json", "finish__timing__hold__ws", "finish__timing__hold"),
    ("logs/asap7/phy_slice/base/6_report.json", "{", "["),
    ("logs/asap7/phy_slice_dq_lane/base/5_2_route.json", '"detailedroute__route__drc_errors":',
     '"detailedroute__route__drc":'),
    ("logs/asap7/phy_slice_byte_ctl/base/4_1_cts.log", "CPU time: user 279.14", "CPU time: user ?"),
    ("results/asap7/phy_slice/base/6_final.sdc", "set_timing_derate -early 0.9500\n", ""),
    ("results/asap7/phy_slice/base/6_final.sdc", "-name clk_word", "-name clk_other"),
    ("results/asap7/phy_slice_byte_ctl/base/6_final.sdc", "-name ck1g", "-name ck1"),
    ("results/asap7/phy_slice/base/6_final.sdc", "-source [get_ports {ck1g}]", "-source [get_ports {ck2g}]"),
])
def test_garbled_report_fails(tmp_path, path, old, new):
    work = lay_out(tmp_path)
    target = work / path
    content = target.read_text()
    assert old in content
    target.write_text(content.replace(old, new, 1))
    with pytest.raises(FlowReportError):
        read_flow(work)


def test_layout_plot_names_its_run():
    import sys
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
    import plot_layout

    heading = plot_layout.title("3af6c1d+")
    assert "bench flow, corner tt, commit 3af6c1d+" in heading
    assert "/" not in heading
