import argparse
import math
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
REPORTS = Path("reports/ihp-sg13g2/column_ctrl/base")
INPUTS = ("rtl/column_ctrl.sv", "flow/config.mk", "flow/constraint.sdc", "flow/corners.tcl",
          "flow/make_tracks.tcl", "flow/fastroute.tcl")


class ReportError(Exception):
    pass


def parse_corners(text):
    """Returns {(corner, check): slack in ns} and the count of unrouted nets from 6_corners.rpt."""
    slacks = {}
    unrouted = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "unrouted" and len(fields) == 2:
            if unrouted is not None:
                raise ReportError(f"line {number}: unrouted nets given twice")
            try:
                unrouted = int(fields[1])
            except ValueError:
                raise ReportError(f"line {number}: not a count: {line!r}") from None
            if unrouted < 0:
                raise ReportError(f"line {number}: negative count: {line!r}")
            continue
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise ReportError(f"line {number}: unexpected line {line!r}")
        key = (fields[0], fields[1])
        if key in slacks:
            raise ReportError(f"line {number}: {fields[0]} {fields[1]} given twice")
        try:
            value = float(fields[2])
        except ValueError:
            raise ReportError(f"line {number}: no slack for {fields[0]} {fields[1]}: {line!r}") from None
        if not math.isfinite(value):
            raise ReportError(f"line {number}: slack is not finite: {line!r}")
        slacks[key] = value

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError("no slack for " + ", ".join(missing))
    if unrouted is None:
        raise ReportError("no count of unrouted nets")
    return slacks, unrouted


def count_drc(text):
    """Counts the violations in the detailed router's DRC report, which is empty when clean."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.strip().startswith("violation type:"):
            count += 1
        elif count == 0 or not line[0].isspace():
            raise ReportError(f"unexpected line in the DRC report: {line!r}")
    return count


def figures(slacks, unrouted, drc):
    setup = min(slacks[(corner, "setup")] for corner in CORNERS)
    hold = min(slacks[(corner, "hold")] for corner in CORNERS)
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": drc + unrouted}


def read_run(work, root):
    reports = work / REPORTS
    corners_report = reports / "6_corners.rpt"
    drc_report = reports / "5_route_drc.rpt"
    for report in (corners_report, drc_report):
        if not report.is_file():
            raise ReportError(f"missing report {report}")

    # A report older than any input belongs to an earlier run.
    newest_input = max((root / name).stat().st_mtime for name in INPUTS)
    for report in (corners_report, drc_report):
        if report.stat().st_mtime < newest_input:
            raise ReportError(f"stale report {report}: an input changed after the run")

    slacks, unrouted = parse_corners(corners_report.read_text())
    drc = count_drc(drc_report.read_text())
    return figures(slacks, unrouted, drc)


def main(argv=None):
    parser = argparse.ArgumentParser(description="setup and hold slack and routing violations of a flow run")
    parser.add_argument("work", nargs="?", default="build/flow", help="WORK_HOME of the run")
    parser.add_argument("--root", default=".", help="the project's root")
    args = parser.parse_args(argv)

    try:
        result = read_run(Path(args.work), Path(args.root))
    except (ReportError, OSError) as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
