# ==============================================================================
# test_flow.py -- figures read from the flow's reports
# ==============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
FIGURES = ROOT / "flow" / "figures.tcl"
CASES   = ROOT / "tests" / "cases"


def figure(tmp_path, call, **texts):
    """Runs one call of figures.tcl with each text in a file of its own."""
    lines = [f"source {{{FIGURES}}}"]
    for name, text in texts.items():
        path = tmp_path / name
        path.write_text(text)
        lines.append(f"set {name} [read_report {{{path}}}]")
    lines.append(f"puts [{call}]")
    script = tmp_path / "call.tcl"
    script.write_text("\n".join(lines) + "\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True)


def swapped(text):
    """The report with its paths in the opposite order."""
    head, *paths = text.split("Startpoint:")
    return head + "".join("Startpoint:" + path for path in reversed(paths))


SETUP = (CASES / "flow_setup.rpt").read_text()
HOLD  = (CASES / "flow_hold.rpt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()

# ------------------------------------------------------------------------------
# Known reports
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text", [SETUP, swapped(SETUP)])
def test_worst_setup_slack_is_the_violated_path(tmp_path, text):
    result = figure(tmp_path, "worst_slack $report slow", report=text)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == -0.8125


@pytest.mark.parametrize("text", [HOLD, swapped(HOLD)])
def test_worst_hold_slack_is_the_smaller(tmp_path, text):
    result = figure(tmp_path, "worst_slack $report fast", report=text)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == 0.155


def test_route_violations_are_the_last_count(tmp_path):
    result = figure(tmp_path, "route_violations $log", log=ROUTE)
    assert result.returncode == 0, result.stderr
    assert int(result.stdout) == 5

# ------------------------------------------------------------------------------
# Missing and garbled reports
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, corner", [
    (HOLD, "slow"),
    (SETUP.replace("Corner: slow\n", ""), "slow"),
    (SETUP.replace("-0.8125   slack", "slack"), "slow"),
    (SETUP.replace("-0.8125   slack", "0.8125   slack"), "slow"),
    (SETUP.replace("14257.1084   slack", "14257.1084   slak"), "slow"),
    (SETUP.split("Startpoint:")[0], "slow"),
    ("", "fast"),
])
def test_garbled_timing_report_fails(tmp_path, text, corner):
    result = figure(tmp_path, f"worst_slack $report {corner}", report=text)
    assert result.returncode != 0
    assert not result.stdout


@pytest.mark.parametrize("text", [
    ROUTE.replace("Number of violations = 5.", "Number of violations = five."),
    ROUTE.replace("[INFO DRT-0199]", "[INFO DRT-0267]"),
    "",
])
def test_garbled_route_log_fails(tmp_path, text):
    result = figure(tmp_path, "route_violations $log", log=text)
    assert result.returncode != 0
    assert not result.stdout


def test_missing_report_fails(tmp_path):
    script = tmp_path / "call.tcl"
    script.write_text(f"source {{{FIGURES}}}\nputs [read_report {{{tmp_path / 'none.rpt'}}}]\n")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    assert result.returncode != 0
    assert not result.stdout

# ------------------------------------------------------------------------------
# Flow script around a stand-in flow
# ------------------------------------------------------------------------------

def run_flow(tmp_path, flow_home, **variables):
    shutil.copytree(ROOT / "flow", tmp_path / "flow")
    environment = os.environ | {"FLOW_HOME": str(flow_home)} | variables
    return subprocess.run(["tclsh", str(tmp_path / "flow" / "godet_cal.tcl")],
                          capture_output=True, text=True, env=environment, timeout=60)


def test_flow_prints_three_figures(tmp_path):
    result = run_flow(tmp_path, CASES / "flow_stub")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["setup_slack_ns = -0.8125",
                                          "hold_slack_ns = 0.1550",
                                          "route_violations = 5"]


@pytest.mark.parametrize("report", ["godet_cal_setup.rpt", "godet_cal_hold.rpt", "5_2_route.log"])
def test_flow_without_a_report_fails(tmp_path, report):
    result = run_flow(tmp_path, CASES / "flow_stub", LEAVE_OUT=report)
    assert result.returncode != 0
    assert not result.stdout


def test_failed_flow_fails(tmp_path):
    result = run_flow(tmp_path, tmp_path / "noflow")
    assert result.returncode != 0
    assert not result.stdout
