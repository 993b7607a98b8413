import os
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

import reports

EMPTY = ""
PINS = (CASES / "flow_pins.def").read_text()
VSS_STRAP = "( -600 -19900 ) ( 600 100 )\n        + FIXED ( 12000"
VSS_SHORT = "( -600 -9900 ) ( 600 100 )\n        + FIXED ( 12000"


def read(name):
    return (CASES / name).read_text()


def make_run(tmp_path, corners, drc, pins=PINS):
    """Lays out a project root with its flow inputs and a run whose reports are newer."""
    root = tmp_path / "root"
    for name in reports.INPUTS:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text("input\n")
        os.utime(root / name, (1_000_000, 1_000_000))
    work = tmp_path / "work"
    folder = work / reports.REPORTS
    folder.mkdir(parents=True)
    results = work / reports.RESULTS
    results.mkdir(parents=True)
    if corners is not None:
        shutil.copy(CASES / corners, folder / "6_corners.rpt")
    if drc is not None:
        (folder / "5_route_drc.rpt").write_text(read(drc) if drc else EMPTY)
    if pins is not None:
        (results / "6_final.def").write_text(pins)
    for report in list(folder.iterdir()) + list(results.iterdir()):
        os.utime(report, (2_000_000, 2_000_000))
    return root, work


def pins_with(old, new):
    assert old in PINS
    return PINS.replace(old, new)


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


def test_pins_and_straps_are_read_in_um():
    die, pins = reports.read_pins(PINS)
    assert die == (0, 0, 20, 20)
    assert pins["clk"] == ("SIGNAL", [("Metal2", 8.54, 0.0, 8.74, 0.72)])
    assert pins["rst"] == ("SIGNAL", [("Metal3", 19.28, 4.1, 20.0, 4.3)])
    assert pins["VDD"] == ("POWER", [("Metal4", 4.4, 19.8, 5.6, 20.0), ("Metal4", 4.4, 0.0, 5.6, 20.0)])
    assert reports.pin_problems(die, pins) == []


def test_every_supply_strap_is_labelled_at_the_bottom_edge():
    labels = reports.strap_labels(*reports.read_pins(PINS))
    assert labels == [("VDD", "Metal4", 5.0, 0.1), ("VSS", "Metal4", 12.0, 0.1)]


def test_a_short_strap_gets_no_label():
    labels = reports.strap_labels(*reports.read_pins(pins_with(VSS_STRAP, VSS_SHORT)))
    assert [net for net, *_ in labels] == ["VDD"]


@pytest.mark.parametrize("old, new, problem", [
    ("FIXED ( 19640 4200 )", "FIXED ( 360 4200 )", "rst is on left edge of the die"),
    ("FIXED ( 8640 360 )", "FIXED ( 8640 5000 )", "clk is on no edge of the die"),
    ("FIXED ( 10080 360 )", "FIXED ( 9600 360 )", "clk and rst_n are 0.760 um apart on the bottom edge"),
    (VSS_STRAP, VSS_SHORT, "VSS has no strap from the die's bottom edge to its top edge"),
])
def test_pins_out_of_the_floorplan_are_found(old, new, problem):
    assert reports.pin_problems(*reports.read_pins(pins_with(old, new))) == [problem]


# BROKEN REPORTS

@pytest.mark.parametrize("name", ["flow_corners_no_path.rpt", "flow_corners_one_corner.rpt",
                                  "flow_corners_no_unrouted.rpt", "flow_corners_error.rpt"])
def test_incomplete_corner_report_fails(name):
    with pytest.raises(reports.ReportError):
        reports.parse_corners(read(name))


def test_garbled_drc_report_fails():
    with pytest.raises(reports.ReportError):
        reports.count_drc(read("flow_drc_garbled.rpt"))


@pytest.mark.parametrize("old, new", [
    ("DIEAREA ( 0 0 ) ( 20000 20000 ) ;", ""),
    ("PINS 6 ;", "PINS 7 ;"),
    ("        + FIXED ( 8640 360 ) N ;", " ;"),
    ("FIXED ( 8640 360 ) N", "FIXED ( 8640 360 ) S"),
    ("( -100 -360 ) ( 100 360 )\n        + FIXED ( 8640", "( -100 -360 ( 100 360 )\n        + FIXED ( 8640"),
    ("FIXED ( 10080 360 )", "FIXED ( 10080 x )"),
    ("    - rst + NET rst", "    - clk + NET rst"),
])
def test_garbled_pin_report_fails(old, new):
    with pytest.raises(reports.ReportError):
        reports.read_pins(pins_with(old, new))


# WHOLE RUN

def test_run_prints_the_three_figures(tmp_path, capsys):
    root, work = make_run(tmp_path, "flow_corners_slow_setup.rpt", "flow_drc_three.rpt")
    assert reports.main([str(work), "--root", str(root)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 12.5000",
        "hold_slack_ns = -0.3000",
        "violations = 4",
    ]


@pytest.mark.parametrize("corners, drc, pins", [(None, "", PINS), ("flow_corners_slow_setup.rpt", None, PINS),
                                                ("flow_corners_slow_setup.rpt", "", None)])
def test_missing_report_fails(tmp_path, capsys, corners, drc, pins):
    root, work = make_run(tmp_path, corners, drc, pins)
    assert reports.main([str(work), "--root", str(root)]) != 0
    assert capsys.readouterr().out == ""


def test_run_with_a_pin_out_of_the_floorplan_fails(tmp_path, capsys):
    pins = pins_with("FIXED ( 19640 4200 )", "FIXED ( 360 4200 )")
    root, work = make_run(tmp_path, "flow_corners_slow_setup.rpt", "", pins)
    assert reports.main([str(work), "--root", str(root)]) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", reports.INPUTS)
def test_stale_report_fails(tmp_path, capsys, name):
    root, work = make_run(tmp_path, "flow_corners_slow_setup.rpt", "")
    os.utime(root / name, (3_000_000, 3_000_000))
    assert reports.main([str(work), "--root", str(root)]) != 0
    assert capsys.readouterr().out == ""


def test_missing_run_fails(tmp_path):
    assert reports.main([str(tmp_path / "nothing"), "--root", str(ROOT)]) != 0


# FLOW SETUP

def test_every_file_the_flow_reads_makes_a_report_stale():
    read_by_flow = {str(path.relative_to(ROOT)) for pattern in ("*.mk", "*.sdc", "*.tcl")
                    for path in (ROOT / "flow").glob(pattern)}
    assert read_by_flow | {"rtl/column_ctrl.sv"} == set(reports.INPUTS)


def test_core_fills_whole_rows_inside_the_die():
    config = (ROOT / "flow" / "config.mk").read_text()
    die = [float(value) for value in re.search(r"^export DIE_AREA = (.*)$", config, flags=re.M).group(1).split()]
    core = [float(value) for value in re.search(r"^export CORE_AREA = (.*)$", config, flags=re.M).group(1).split()]
    site_width, row_height = 0.48, 3.78
    assert die[:2] == [0, 0] and die[0] < core[0] < core[2] < die[2] and die[1] < core[1] < core[3] < die[3]
    for value in (core[0], core[2]):
        assert value / site_width == pytest.approx(round(value / site_width), abs=1e-6)
    for value in (core[1], core[3]):
        assert value / row_height == pytest.approx(round(value / row_height), abs=1e-6)
