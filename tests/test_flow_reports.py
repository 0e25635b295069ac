"""Tests of the flow bench's report readers."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import flow_bench  # noqa: E402
from flow_bench import FlowError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# slack per corner

def test_corner_slacks_read_from_the_log():
    slacks = flow_bench.parse_corner_slacks(case("flow_corner_slack.txt"))
    assert slacks == {"slow": {"max": 8.3936, "min": 0.3519},
                      "fast": {"max": 9.1863, "min": 0.1094}}


def test_worst_slack_taken_over_corners_in_either_order():
    # setup binds at the first corner and hold at the second
    text = case("flow_corner_slack.txt")
    assert flow_bench.worst_slacks(flow_bench.parse_corner_slacks(text)) == (8.3936, 0.1094)

    # the same sections listed fast first
    lines = text.splitlines()
    swapped = "\n".join(lines[3:] + lines[:3])
    assert swapped.startswith("corner fast")
    assert flow_bench.worst_slacks(flow_bench.parse_corner_slacks(swapped)) == (8.3936, 0.1094)


def test_missing_corner_fails():
    with pytest.raises(FlowError, match="no max slack for corner fast"):
        flow_bench.parse_corner_slacks(case("flow_corner_slack_no_fast.txt"))


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match=r"line 6 does not read as a slack: 'worst slack min 0\.1O94'"):
        flow_bench.parse_corner_slacks(case("flow_corner_slack_garbled.txt"))


# derate

def test_derate_read_from_the_final_sdc():
    assert flow_bench.parse_derate(case("flow_final_sdc.txt")) == 5.0


def test_missing_late_derate_fails():
    with pytest.raises(FlowError, match="no late derate"):
        flow_bench.parse_derate(case("flow_final_sdc_no_late.txt"))


def test_garbled_derate_fails():
    with pytest.raises(FlowError, match="line 11 does not read as a derate"):
        flow_bench.parse_derate(case("flow_final_sdc_garbled.txt"))


def test_derate_on_the_wrong_side_fails():
    text = case("flow_final_sdc.txt").replace("-early 0.9500", "-early 1.0500")
    with pytest.raises(FlowError, match="neither an early derate below 1"):
        flow_bench.parse_derate(text)


# detailed route

def test_route_violations_after_the_last_iteration():
    assert flow_bench.parse_route_violations(case("flow_route.txt")) == 0


def test_garbled_violation_count_fails():
    with pytest.raises(FlowError, match="line 8 does not read as a count"):
        flow_bench.parse_route_violations(case("flow_route_garbled.txt"))


def test_log_without_route_counts_fails():
    with pytest.raises(FlowError, match="no violation count"):
        flow_bench.parse_route_violations(case("flow_report.txt"))


# cells and area

def test_cells_and_area_from_the_final_report():
    text = case("flow_report.txt")
    assert flow_bench.parse_cell_count(text) == 1298
    assert flow_bench.parse_design_area(text) == 17834.0


def test_missing_area_fails():
    with pytest.raises(FlowError, match="no design area"):
        flow_bench.parse_design_area(case("flow_report_no_area.txt"))


def test_cell_table_that_does_not_add_up_fails():
    text = case("flow_report.txt").replace("   130    6368.54", "   131    6368.54")
    with pytest.raises(FlowError, match="add up to 3913, not 3912"):
        flow_bench.parse_cell_count(text)


def test_cell_table_without_total_fails():
    text = case("flow_report.txt").replace("  Total ", "  Totals ")
    with pytest.raises(FlowError, match="no total|does not read as a cell count"):
        flow_bench.parse_cell_count(text)


# whole bench against a stand-in flow

def run_bench(tmp_path, recipe):
    """Bench exit status and error text with FLOW_HOME on a one-rule Makefile."""
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(f"all run:\n\t{recipe}\n")
    environment = dict(os.environ, FLOW_HOME=str(flow_home), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "flow_bench.py")],
                            capture_output=True, text=True, env=environment, timeout=60)
    return result.returncode, result.stderr


def test_bench_fails_when_the_flow_fails(tmp_path):
    status, error = run_bench(tmp_path, "false")
    assert status == 1
    assert "failed with status" in error


def test_bench_fails_when_a_report_is_missing(tmp_path):
    status, error = run_bench(tmp_path, "true")
    assert status == 1
    assert "missing report" in error and "7_corner_slack.log" in error
