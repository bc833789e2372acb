import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_flow", ROOT / "benches" / "logic_flow.py")
logic_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_flow)
FlowError = logic_flow.FlowError

DRC_REPORT = """violation type: Short
	srcs: net12 net13
	bbox = ( 40.1, 52.3 ) - ( 40.3, 52.5 ) on Layer Metal2
violation type: Metal Spacing
	srcs: net7 PIN/VDD
	bbox = ( 61.0, 30.2 ) - ( 61.2, 30.4 ) on Layer Metal3
"""

TIMING = """[INFO ODB-0227] LEF file: sg13g2_stdcell.lef
corner = slow
setup_ns = 299.1445
hold_ns = 0.7472
setup_endpoints_failing = 0
hold_endpoints_failing = 0
slew_violations = 0
cap_violations = 2
fanout_violations = 0
"""


def test_make_variables_reads_print_lines_only():
    text = "make: Entering directory '/flow'\nRESULTS_DIR: /w/results\nSLOW_LIB_FILES: /a.lib /b.lib \n"
    assert logic_flow.make_variables(text) == {"RESULTS_DIR": "/w/results", "SLOW_LIB_FILES": "/a.lib /b.lib"}


def test_drc_report_counts_each_violation(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text(DRC_REPORT)
    assert logic_flow.drc_count(report) == 2
    report.write_text("")
    assert logic_flow.drc_count(report) == 0


def test_missing_or_garbled_drc_report_fails(tmp_path):
    with pytest.raises(FlowError):
        logic_flow.drc_count(tmp_path / "5_route_drc.rpt")
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("Short between net12 and net13\n")
    with pytest.raises(FlowError):
        logic_flow.drc_count(report)


@pytest.mark.parametrize("value", [None, "0", -1, 1.5, True, float("nan")])
def test_metric_must_be_a_count(value):
    metrics = {"detailedroute__route__drc_errors": value}
    with pytest.raises(FlowError):
        logic_flow.metric(metrics, "detailedroute__route__drc_errors", "5_2_route.json")


def test_metric_missing_fails():
    with pytest.raises(FlowError):
        logic_flow.metric({}, "finish__timing__drv__max_slew", "6_report.json")
    assert logic_flow.metric({"finish__timing__drv__max_slew": 3}, "finish__timing__drv__max_slew", "6_report.json") == 3


def test_stage_counts_need_every_stage(tmp_path):
    every = {name: 0 for names in logic_flow.FLOW_COUNTS.values() for name in names}
    for stage in logic_flow.FLOW_COUNTS:
        (tmp_path / f"{stage}.json").write_text(json.dumps(every))
    assert sum(logic_flow.stage_counts(tmp_path).values()) == 0

    (tmp_path / "6_report.json").write_text("{\"finish__timing")
    with pytest.raises(FlowError):
        logic_flow.stage_counts(tmp_path)
    (tmp_path / "6_report.json").unlink()
    with pytest.raises(FlowError):
        logic_flow.stage_counts(tmp_path)


def test_corner_figures_read_every_figure():
    figures = logic_flow.corner_figures(TIMING, "slow")
    assert figures["hold_ns"] == 0.7472
    assert figures["cap_violations"] == 2


@pytest.mark.parametrize("text", [
    TIMING.replace("hold_ns = 0.7472\n", ""),
    TIMING.replace("0.7472", "nan"),
    TIMING.replace("0.7472", "0.7472ns"),
    TIMING + "setup_ns = 1.0\n",
])
def test_missing_or_garbled_corner_figures_fail(text):
    with pytest.raises(FlowError):
        logic_flow.corner_figures(text, "slow")


def test_corner_figures_of_another_corner_fail():
    with pytest.raises(FlowError):
        logic_flow.corner_figures(TIMING, "fast")


def test_worst_slack_is_the_smaller_in_either_order():
    assert logic_flow.worst_slack({"setup_ns": 299.1, "hold_ns": 0.25}) == 0.25
    assert logic_flow.worst_slack({"setup_ns": -0.3, "hold_ns": 0.25}) == -0.3
    assert logic_flow.worst_slack({"setup_ns": 0.25, "hold_ns": -0.05}) == -0.05
