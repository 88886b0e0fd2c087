"""TEKLO flow report tests."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
TOOL = ROOT / "tools" / "teklo_flow.py"

sys.path.insert(0, str(ROOT / "tools"))
import teklo_flow  # noqa: E402


def test_clean_drc_report_counts_zero():
    assert teklo_flow.read_drc(CASES / "drc_clean.rpt") == 0


def test_drc_records_are_counted():
    assert teklo_flow.read_drc(CASES / "drc_two.rpt") == 2


def test_garbled_drc_report_fails():
    with pytest.raises(teklo_flow.FlowError, match="does not parse"):
        teklo_flow.read_drc(CASES / "drc_garbled.rpt")


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(teklo_flow.FlowError, match="missing report"):
        teklo_flow.read_drc(tmp_path / "5_route_drc.rpt")


def test_route_log_gives_the_last_counts():
    assert teklo_flow.read_route_log(CASES / "route_two.log") == (2, 1)


def test_route_log_without_antenna_check_fails():
    with pytest.raises(teklo_flow.FlowError, match="no antenna check"):
        teklo_flow.read_route_log(CASES / "route_no_antenna.log")


def test_corner_slacks_take_the_worst_group():
    worst = teklo_flow.read_corners(CASES / "corners_known.rpt")
    print(worst)
    assert worst[("setup", "slow")] == pytest.approx(-0.25)
    assert worst[("setup", "fast")] == pytest.approx(0.5)
    assert worst[("hold", "slow")] == pytest.approx(0.3973)
    assert worst[("hold", "fast")] == pytest.approx(0.1334)


def test_missing_corner_section_fails():
    with pytest.raises(teklo_flow.FlowError, match="no section '==== hold fast'"):
        teklo_flow.read_corners(CASES / "corners_no_fast_hold.rpt")


def test_garbled_slack_fails():
    with pytest.raises(teklo_flow.FlowError, match="does not parse"):
        teklo_flow.read_corners(CASES / "corners_garbled.rpt")


def test_section_without_paths_fails():
    with pytest.raises(teklo_flow.FlowError, match="does not parse"):
        teklo_flow.read_corners(CASES / "corners_no_paths.rpt")


def test_missing_derate_fails():
    teklo_flow.check_derates(CASES / "final.sdc")
    with pytest.raises(teklo_flow.FlowError, match="-late 1.0500"):
        teklo_flow.check_derates(CASES / "final_no_derate.sdc")


def stage(work, drc="drc_two.rpt", route="route_two.log", corners="corners_known.rpt",
          metrics="metrics_known.json", sdc="final.sdc"):
    folders = {kind: work / kind / "ihp-sg13g2" / "teklo_seq" / "base" for kind in ("reports", "logs", "results")}
    for folder in folders.values():
        folder.mkdir(parents=True)
    shutil.copy(CASES / drc, folders["reports"] / "5_route_drc.rpt")
    shutil.copy(CASES / corners, folders["reports"] / "6_corners.rpt")
    shutil.copy(CASES / route, folders["logs"] / "5_2_route.log")
    shutil.copy(CASES / metrics, folders["logs"] / "6_report.json")
    shutil.copy(CASES / sdc, folders["results"] / "6_final.sdc")


def run_tool(work):
    result = subprocess.run([sys.executable, str(TOOL), "--read", str(work)], capture_output=True,
                            text=True, timeout=60)
    print(f"exit {result.returncode}\n{result.stdout}{result.stderr}")
    return result


def test_figures_of_a_staged_run(tmp_path):
    stage(tmp_path)
    result = run_tool(tmp_path)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "violations = 3" in lines
    assert "slack_slow_ns = -0.2500" in lines
    assert "slack_fast_ns = 0.5000" in lines
    assert "hold_fast_ns = 0.1334" in lines


def test_drc_report_unlike_the_log_fails(tmp_path):
    stage(tmp_path, drc="drc_clean.rpt")
    result = run_tool(tmp_path)
    assert result.returncode != 0
    assert "the route log counts 2 violations" in result.stderr


def test_corners_unlike_the_flow_fail(tmp_path):
    stage(tmp_path, metrics="metrics_other.json")
    result = run_tool(tmp_path)
    assert result.returncode != 0
    assert "differs from the flow's" in result.stderr


def test_missing_report_fails(tmp_path):
    stage(tmp_path)
    (tmp_path / "reports" / "ihp-sg13g2" / "teklo_seq" / "base" / "6_corners.rpt").unlink()
    result = run_tool(tmp_path)
    assert result.returncode != 0
    assert "missing report" in result.stderr
