import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "logic" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


# slack

def test_slow_corner_setup_and_fast_corner_hold():
    setup, hold = run_flow.read_slack(CASES / "flow_slack_slow_setup.rpt")
    assert setup == pytest.approx(4.25, abs=1e-9)
    assert hold == pytest.approx(0.12, abs=1e-9)


def test_fast_corner_setup_and_negative_slow_corner_hold():
    setup, hold = run_flow.read_slack(CASES / "flow_slack_fast_setup.rpt")
    assert setup == pytest.approx(2.5, abs=1e-9)
    assert hold == pytest.approx(-0.05, abs=1e-9)


@pytest.mark.parametrize("name", ["flow_slack_garbled.rpt", "flow_slack_no_fast_hold.rpt",
                                  "flow_slack_untimed.rpt", "flow_route_drc_two.rpt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(run_flow.ReportError):
        run_flow.read_slack(CASES / name)


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(run_flow.ReportError):
        run_flow.read_slack(tmp_path / "7_slack.rpt")


def test_repeated_slack_line_fails(tmp_path):
    report = tmp_path / "7_slack.rpt"
    text = (CASES / "flow_slack_slow_setup.rpt").read_text()
    report.write_text(text + "slow setup 9.0000\n")
    with pytest.raises(run_flow.ReportError):
        run_flow.read_slack(report)


# route violations

def test_clean_route_counts_zero():
    assert run_flow.count_violations(CASES / "flow_route_drc_clean.rpt",
                                     CASES / "flow_route_clean.log") == 0


def test_two_violations_counted():
    assert run_flow.count_violations(CASES / "flow_route_drc_two.rpt",
                                     CASES / "flow_route_two.log") == 2


@pytest.mark.parametrize("report, log", [
    ("flow_route_drc_cut.rpt", "flow_route_two.log"),
    ("flow_route_drc_two.rpt", "flow_route_clean.log"),
    ("flow_route_drc_clean.rpt", "flow_route_unfinished.log"),
    ("flow_slack_slow_setup.rpt", "flow_route_clean.log"),
    ("flow_route_drc_clean.rpt", "flow_slack_slow_setup.rpt"),
])
def test_bad_route_report_fails(report, log):
    with pytest.raises(run_flow.ReportError):
        run_flow.count_violations(CASES / report, CASES / log)


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(run_flow.ReportError):
        run_flow.count_violations(tmp_path / "5_route_drc.rpt", CASES / "flow_route_clean.log")


# the command

def test_missing_tool_prints_no_figure(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "logic" / "run_flow.py"), str(tmp_path)],
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not on PATH" in result.stderr
