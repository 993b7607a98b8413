import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

import reports

EMPTY = ""


def read(name):
    return (CASES / name).read_text()


def make_run(tmp_path, corners, drc):
    """Lays out a project root with its flow inputs and a run whose reports are newer."""
    root = tmp_path / "root"
    for name in reports.INPUTS:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text("input\n")
        os.utime(root / name, (1_000_000, 1_000_000))
    work = tmp_path / "work"
    folder = work / reports.REPORTS
    folder.mkdir(parents=True)
    if corners is not None:
        shutil.copy(CASES / corners, folder / "6_corners.rpt")
    if drc is not None:
        (folder / "5_route_drc.rpt").write_text(read(drc) if drc else EMPTY)
    for report in folder.iterdir():
        os.utime(report, (2_000_000, 2_000_000))
    return root, work


# KNOWN ANSWERS

def test_worst_setup_at_slow_and_hold_at_fast():
    slacks, unrouted = reports.parse_corners(read("flow_corners_slow_setup.rpt"))
    result = reports.figures(slacks, unrouted, drc=3)
    assert result["setup_slack_ns"] == pytest.approx(12.5, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(-0.3, abs=1e-9)
    assert result["violations"] == 4


def test_worst_setup_at_fast_and_hold_at_slow():
    slacks, unrouted = reports.parse_corners(read("flow_corners_fast_setup.rpt"))
    result = reports.figures(slacks, unrouted, drc=0)
    assert result["setup_slack_ns"] == pytest.approx(9.75, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(0.05, abs=1e-9)
    assert result["violations"] == 0


def test_drc_violations_are_counted():
    assert reports.count_drc(read("flow_drc_three.rpt")) == 3


def test_clean_drc_report_is_empty():
    assert reports.count_drc(EMPTY) == 0


# BROKEN REPORTS

@pytest.mark.parametrize("name", ["flow_corners_no_path.rpt", "flow_corners_one_corner.rpt",
                                  "flow_corners_no_unrouted.rpt", "flow_corners_error.rpt"])
def test_incomplete_corner_report_fails(name):
    with pytest.raises(reports.ReportError):
        reports.parse_corners(read(name))


def test_garbled_drc_report_fails():
    with pytest.raises(reports.ReportError):
        reports.count_drc(read("flow_drc_garbled.rpt"))


# WHOLE RUN

def test_run_prints_the_three_figures(tmp_path, capsys):
    root, work = make_run(tmp_path, "flow_corners_slow_setup.rpt", "flow_drc_three.rpt")
    assert reports.main([str(work), "--root", str(root)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 12.5000",
        "hold_slack_ns = -0.3000",
        "violations = 4",
    ]


@pytest.mark.parametrize("corners, drc", [(None, ""), ("flow_corners_slow_setup.rpt", None)])
def test_missing_report_fails(tmp_path, capsys, corners, drc):
    root, work = make_run(tmp_path, corners, drc)
    assert reports.main([str(work), "--root", str(root)]) != 0
    assert capsys.readouterr().out == ""


def test_stale_report_fails(tmp_path, capsys):
    root, work = make_run(tmp_path, "flow_corners_slow_setup.rpt", "")
    os.utime(root / "rtl/column_ctrl.sv", (3_000_000, 3_000_000))
    assert reports.main([str(work), "--root", str(root)]) != 0
    assert capsys.readouterr().out == ""


def test_missing_run_fails(tmp_path):
    assert reports.main([str(tmp_path / "nothing"), "--root", str(ROOT)]) != 0
