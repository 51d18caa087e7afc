"""The flow bench's readers of the final slack report and the detailed-route log."""

import importlib.util

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def figures(name):
    return flow_run.parse_figures((CASES / name).read_text())


def test_known_answer_in_ns():
    result = figures("flow_figures_known.rpt")
    assert result["setup"] == pytest.approx(0.0622222)
    assert result["hold"] == pytest.approx(0.01225)
    assert result["corners"][("setup", "fast")] == pytest.approx(0.280)
    assert result["corners"][("hold", "slow")] == pytest.approx(0.0225)
    assert result["cells"] == 3421
    assert result["flops"] == 501


def test_worst_corner_in_either_order():
    result = figures("flow_figures_swapped.rpt")
    assert result["setup"] == pytest.approx(-0.0455)
    assert result["hold"] == pytest.approx(-0.0035)
    assert result["corners"][("setup", "slow")] == pytest.approx(0.120)
    assert result["corners"][("hold", "fast")] == pytest.approx(0.035)


@pytest.mark.parametrize("name", ["flow_figures_missing.rpt", "flow_figures_truncated.rpt"])
def test_incomplete_report_fails(name):
    with pytest.raises(flow_run.FlowError):
        figures(name)


def test_report_without_unit_fails():
    text = (CASES / "flow_figures_known.rpt").read_text().replace("time_unit_s 1e-12\n", "")
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_figures(text)


def test_garbled_slack_fails():
    text = (CASES / "flow_figures_known.rpt").read_text().replace("310.0000   slack (MET)", "3l0.0O00   slack (MET)")
    text = text.replace("280.0000   slack (MET)", "slack (MET)")
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_figures(text)


def test_route_violations_from_the_last_iteration():
    log = (CASES / "flow_route.log").read_text()
    assert flow_run.parse_route_violations(log, "") == 0


def test_route_violations_agree_with_the_report():
    log = (CASES / "flow_route_left.log").read_text()
    report = (CASES / "flow_route_drc.rpt").read_text()
    assert flow_run.parse_route_violations(log, report) == 2
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_route_violations(log, "")


def test_unfinished_route_fails():
    log = (CASES / "flow_route.log").read_text()
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_route_violations(log.replace("Complete detail routing.", ""), "")
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n", "")


def test_hold_buffers_add_up():
    logs = ["[INFO RSZ-0032] Inserted 250 hold buffers.\n", "[INFO RSZ-0032] Inserted 30 hold buffers.\n", ""]
    assert flow_run.hold_buffers(logs) == 280
