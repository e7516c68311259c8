"""Trim controller flow figures"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_figures
from flow_figures import FlowReportError


def case(name):
    return (CASES / name).read_text()


# route DRC report

def test_clean_report_has_no_violations():
    print("counting an empty DRC report")
    assert flow_figures.route_violations(case("flow_drc_clean.txt")) == 0


def test_violations_are_counted():
    print("counting three violations")
    assert flow_figures.route_violations(case("flow_drc_three.txt")) == 3


@pytest.mark.parametrize("name", ["flow_drc_no_box.txt", "flow_drc_garbled.txt"])
def test_broken_drc_report_fails(name):
    print(f"reading {name}")
    with pytest.raises(FlowReportError):
        flow_figures.route_violations(case(name))


# slack at both corners

def test_slacks_read_at_each_corner():
    print("reading four slacks")
    slacks = flow_figures.corner_slacks(case("flow_slack_good.txt"))
    assert slacks == {("slow", "setup"): 0.9202, ("slow", "hold"): 0.3835,
                      ("fast", "setup"): 2.1534, ("fast", "hold"): 0.1609}


def test_worst_setup_slow_and_hold_fast():
    print("picking setup from slow and hold from fast")
    assert flow_figures.worst_slacks(flow_figures.corner_slacks(case("flow_slack_good.txt"))) == (0.9202, 0.1609)


def test_worst_setup_fast_and_hold_slow():
    print("picking setup from fast and hold from slow, fast listed first")
    assert flow_figures.worst_slacks(flow_figures.corner_slacks(case("flow_slack_swapped.txt"))) == (0.41, 0.08)


def test_negative_slack_stays_negative():
    print("keeping negative slacks")
    assert flow_figures.worst_slacks(flow_figures.corner_slacks(case("flow_slack_negative.txt"))) == (-0.25, -0.012)


@pytest.mark.parametrize("name", ["flow_slack_missing.txt", "flow_slack_garbled.txt", "flow_slack_twice.txt",
                                  "flow_slack_untimed.txt"])
def test_broken_slack_report_fails(name):
    print(f"reading {name}")
    with pytest.raises(FlowReportError):
        flow_figures.corner_slacks(case(name))


def test_empty_slack_report_fails():
    with pytest.raises(FlowReportError):
        flow_figures.corner_slacks("")


# check_setup

def test_unconstrained_input_fails():
    print("reading a check_setup warning")
    flow_figures.check_constrained(case("flow_check_clean.txt"))
    with pytest.raises(FlowReportError):
        flow_figures.check_constrained(case("flow_check_unconstrained.txt"))


# figures of the bench

def test_figures_take_the_larger_drc_count_in_either_order():
    print("taking the larger of two DRC counts")
    slack, check = case("flow_slack_good.txt"), case("flow_check_clean.txt")
    clean, three = case("flow_drc_clean.txt"), case("flow_drc_three.txt")
    assert flow_figures.figures([clean, three], slack, check)["route_violations"] == 3
    assert flow_figures.figures([three, clean], slack, check)["route_violations"] == 3
    assert flow_figures.figures([clean], slack, check) == {"route_violations": 0, "setup_slack_ns": 0.9202,
                                                            "hold_slack_ns": 0.1609}


def test_figures_without_drc_report_fail():
    with pytest.raises(FlowReportError):
        flow_figures.figures([], case("flow_slack_good.txt"), case("flow_check_clean.txt"))


# command line

def run(*names):
    drc, slack, check = (str(CASES / name) for name in names)
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "flow_figures.py"),
                           "--drc", drc, "--slack", slack, "--check", check],
                          capture_output=True, text=True)


def test_command_prints_three_figures():
    print("running flow_figures.py on good reports")
    result = run("flow_drc_three.txt", "flow_slack_negative.txt", "flow_check_clean.txt")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["route_violations = 3", "setup_slack_ns = -0.2500",
                                          "hold_slack_ns = -0.0120"]


@pytest.mark.parametrize("names", [
    ("flow_drc_missing.txt", "flow_slack_good.txt", "flow_check_clean.txt"),
    ("flow_drc_clean.txt", "flow_slack_garbled.txt", "flow_check_clean.txt"),
    ("flow_drc_clean.txt", "flow_slack_good.txt", "flow_check_unconstrained.txt"),
])
def test_command_fails_on_missing_or_bad_report(names):
    print(f"running flow_figures.py on {names}")
    result = run(*names)
    assert result.returncode != 0
    assert result.stdout == ""
