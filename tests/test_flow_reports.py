import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "flow" / "read_reports.py"

spec = importlib.util.spec_from_file_location("read_reports", SCRIPT)
read_reports = importlib.util.module_from_spec(spec)
spec.loader.exec_module(read_reports)


def case(name):
    return (CASES / name).read_text()


def run_reader(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)],
                          capture_output=True, text=True, timeout=60)


def fill_folder(folder, setup, hold, drc, checks):
    for corner in read_reports.CORNERS:
        shutil.copy(CASES / setup, folder / f"6_final_{corner}_setup.rpt")
        shutil.copy(CASES / hold, folder / f"6_final_{corner}_hold.rpt")
    shutil.copy(CASES / drc, folder / "6_final_drc.rpt")
    shutil.copy(CASES / checks, folder / "6_final_checks.rpt")


# SLACK
def test_slack_known_answer():
    assert read_reports.slacks(case("path_met.rpt")) == [3.5]


def test_negative_slack_stays_negative():
    assert read_reports.worst_slack({"hold": case("path_violated.rpt")}) == -0.025


def test_worst_slack_in_both_orders():
    met, violated = case("path_met.rpt"), case("path_violated.rpt")
    assert read_reports.worst_slack({"setup": met, "hold": violated}) == -0.025
    assert read_reports.worst_slack({"hold": violated, "setup": met}) == -0.025
    assert min(read_reports.slacks(met + violated)) == -0.025
    assert min(read_reports.slacks(violated + met)) == -0.025


@pytest.mark.parametrize("text", [
    case("no_paths.rpt"),
    "",
    case("path_met.rpt").replace("3.5000   slack (MET)", "-3.5000   slack (MET)"),
    case("path_violated.rpt").replace("-0.0250   slack", "0.0250   slack"),
    case("path_violated.rpt").replace("-0.0250   slack", "-0.0000   slack"),
    case("path_met.rpt").replace("3.5000   slack (MET)", "3.5000   slack"),
])
def test_unread_timing_report_fails(text):
    with pytest.raises(read_reports.ReportError):
        read_reports.worst_slack({"setup": text})


# VIOLATIONS
def test_violations_known_answer():
    assert read_reports.drc_count(case("drc_two.rpt")) == 2
    assert read_reports.violations(case("drc_two.rpt"), case("checks_two.rpt")) == 3


def test_clean_block_counts_zero():
    assert read_reports.violations(case("drc_clean.rpt"), case("checks_clean.rpt")) == 0


@pytest.mark.parametrize("drc, checks", [
    (case("drc_two.rpt"), case("checks_clean.rpt")),
    (case("drc_clean.rpt"), case("checks_two.rpt")),
    (case("drc_two.rpt") + "Error: check_drc stopped\n", case("checks_two.rpt")),
    ("\tsrcs: net:net90\n", "antenna nets: 0\ndrc markers: 1\n"),
    (case("drc_clean.rpt"), "antenna nets: 0\n"),
    (case("drc_clean.rpt"), "antenna nets: 0\ndrc markers: 0\ndrc markers: 0\n"),
    (case("drc_clean.rpt"), "antenna nets: none\ndrc markers: 0\n"),
    (case("drc_clean.rpt"), ""),
])
def test_unread_violation_reports_fail(drc, checks):
    with pytest.raises(read_reports.ReportError):
        read_reports.violations(drc, checks)


# COMMAND
def test_command_prints_figures(tmp_path):
    fill_folder(tmp_path, "path_met.rpt", "path_violated.rpt", "drc_two.rpt", "checks_two.rpt")
    result = run_reader(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "worst_slack_ns = -0.0250" in lines
    assert "violations = 3" in lines


@pytest.mark.parametrize("missing", ["6_final_fast_hold.rpt", "6_final_drc.rpt", "6_final_checks.rpt"])
def test_command_fails_on_missing_report(tmp_path, missing):
    fill_folder(tmp_path, "path_met.rpt", "path_met.rpt", "drc_clean.rpt", "checks_clean.rpt")
    (tmp_path / missing).unlink()
    result = run_reader(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_command_fails_on_empty_folder(tmp_path):
    result = run_reader(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
