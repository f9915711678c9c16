"""Report readers of the flow script, on hand-written report excerpts."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from flow.run import FlowError, check_constraints, metric, route_violations, total_power_uw, worst_slack_ns

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_slacks_of_a_met_report():
    text = case("timing_met.rpt")
    check_constraints(text)
    assert worst_slack_ns(text, "max") == pytest.approx(3.8406)
    assert worst_slack_ns(text, "min") == pytest.approx(0.3529)


def test_negative_slacks_stay_negative():
    text = case("timing_missed.rpt")
    assert worst_slack_ns(text, "max") == pytest.approx(-0.25)
    assert worst_slack_ns(text, "min") == pytest.approx(-0.031)


def test_power_in_microwatts():
    assert total_power_uw(case("timing_met.rpt")) == pytest.approx(43.0324)
    assert total_power_uw(case("timing_missed.rpt")) == pytest.approx(10.0)


def test_route_violation_count():
    assert route_violations(case("route_three.json")) == 3


def test_a_second_slack_line_fails():
    text = case("timing_met.rpt") + "worst slack max -1.0000\n"
    with pytest.raises(FlowError, match="found 2"):
        worst_slack_ns(text, "max")


def test_unconstrained_report_fails():
    text = case("timing_unconstrained.rpt")
    with pytest.raises(FlowError, match="missing set_input_delay"):
        check_constraints(text)
    with pytest.raises(FlowError, match="INF"):
        worst_slack_ns(text, "max")


@pytest.mark.parametrize("read", [
    lambda text: worst_slack_ns(text, "max"),
    lambda text: worst_slack_ns(text, "min"),
    total_power_uw,
])
@pytest.mark.parametrize("text", [case("timing_garbled.rpt"), ""], ids=["garbled", "empty"])
def test_garbled_or_empty_timing_report_fails(read, text):
    with pytest.raises(FlowError):
        read(text)


@pytest.mark.parametrize("name", ["route_no_count.json", "route_truncated.json"])
def test_route_metrics_without_a_count_fail(name):
    with pytest.raises(FlowError):
        route_violations(case(name))


def test_repeated_metric_fails():
    text = case("finish_repeated.json")
    assert metric(text, "finish__design__instance__count__stdcell") == 60
    with pytest.raises(FlowError, match="found 2"):
        metric(text, "finish__design__instance__count")


def run_flow(tmp_path, **changes):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), **changes)
    return subprocess.run([sys.executable, "-m", "flow.run"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_missing_flow_fails(tmp_path):
    result = run_flow(tmp_path, FLOW_HOME=str(tmp_path / "absent"))
    assert result.returncode != 0
    assert "no OpenROAD-flow-scripts" in result.stderr
    assert result.stdout == ""


def test_missing_tool_fails(tmp_path):
    result = run_flow(tmp_path, PATH=str(Path(sys.executable).parent))
    assert result.returncode != 0
    assert "missing tool" in result.stderr
    assert result.stdout == ""
