import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# SLACK

def test_corner_slack_known_answer():
    corners = flow.parse_corner_slack(case("corner_slack.rpt"))
    assert corners["slow"] == {"setup": pytest.approx(5.0637, abs=1e-6),
                               "hold": pytest.approx(0.3115, abs=1e-6)}
    assert corners["fast"] == {"setup": pytest.approx(5.4890, abs=1e-6),
                               "hold": pytest.approx(0.1000, abs=1e-6)}


def test_worst_slow_setup_and_fast_hold():
    setup, hold = flow.worst_slack(flow.parse_corner_slack(case("corner_slack.rpt")))
    assert setup == pytest.approx(5.0637, abs=1e-6)
    assert hold == pytest.approx(0.1000, abs=1e-6)


def test_worst_fast_setup_and_slow_hold_keep_their_sign():
    setup, hold = flow.worst_slack(
        flow.parse_corner_slack(case("corner_slack_fast_setup_worse.rpt")))
    assert setup == pytest.approx(-0.25, abs=1e-6)
    assert hold == pytest.approx(-0.04, abs=1e-6)


def test_worst_does_not_depend_on_the_corner_order():
    corners = flow.parse_corner_slack(case("corner_slack_fast_setup_worse.rpt"))
    assert flow.worst_slack(corners, ("fast", "slow")) == flow.worst_slack(corners, ("slow", "fast"))


def test_missing_corner_fails():
    with pytest.raises(FlowError):
        flow.worst_slack(flow.parse_corner_slack(case("corner_slack_slow_only.rpt")))


@pytest.mark.parametrize("name", ["corner_slack_garbled.rpt", "corner_slack_untimed.rpt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(FlowError):
        flow.parse_corner_slack(case(name))


def test_empty_slack_report_fails():
    with pytest.raises(FlowError):
        flow.worst_slack(flow.parse_corner_slack(""))


# ROUTING

def test_route_violations_known_answer():
    assert flow.route_violations(case("route_two.json"), case("route_drc_two.rpt")) == 2
    assert flow.route_violations(case("route_clean.json"), case("route_drc_clean.rpt")) == 0


@pytest.mark.parametrize("metrics, drc", [("route_no_count.json", "route_drc_clean.rpt"),
                                          ("route_clean.json", "route_drc_two.rpt"),
                                          ("route_two.json", "route_drc_clean.rpt"),
                                          ("corner_slack.rpt", "route_drc_clean.rpt")])
def test_bad_route_reports_fail(metrics, drc):
    with pytest.raises(FlowError):
        flow.route_violations(case(metrics), case(drc))


# REPORT TREE

def report_tree(work, slack="corner_slack.rpt"):
    reports = work / "reports" / "ihp-sg13g2" / "nt_trimchain" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "nt_trimchain" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "route_two.json"), logs / "5_2_route.json")
    shutil.copy(os.path.join(CASES, "route_drc_two.rpt"), reports / "5_route_drc.rpt")
    shutil.copy(os.path.join(CASES, slack), reports / "6_corner_slack.rpt")
    return reports


def test_figures_from_a_report_tree(tmp_path):
    report_tree(tmp_path)
    violations, setup, hold = flow.figures(str(tmp_path))
    assert violations == 2
    assert setup == pytest.approx(5.0637, abs=1e-6)
    assert hold == pytest.approx(0.1000, abs=1e-6)


def test_missing_report_fails(tmp_path):
    reports = report_tree(tmp_path)
    os.remove(reports / "6_corner_slack.rpt")
    with pytest.raises(FlowError):
        flow.figures(str(tmp_path))


def test_flow_python_without_yaml_or_missing_fails(tmp_path):
    fake = os.path.join(os.path.dirname(__file__), "cases", "fake_python", "python")
    with pytest.raises(FlowError):
        flow.check_flow_python(fake)
    with pytest.raises(FlowError):
        flow.check_flow_python(str(tmp_path / "no_python"))


def test_flow_python_with_yaml_passes():
    python = sys.executable
    if subprocess.run([python, "-c", "import yaml"]).returncode != 0:
        python = "/usr/bin/python3"
    flow.check_flow_python(python)
