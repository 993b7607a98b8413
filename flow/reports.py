import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
REPORTS = Path("reports/ihp-sg13g2/column_ctrl/base")
RESULTS = Path("results/ihp-sg13g2/column_ctrl/base")
INPUTS = ("rtl/column_ctrl.sv", "flow/config.mk", "flow/constraint.sdc", "flow/corners.tcl",
          "flow/make_tracks.tcl", "flow/fastroute.tcl", "flow/pdn.tcl", "flow/io.tcl")

# The column's top-level wires reach the pins from the rows, the core and the mux and from below, never from the left
PIN_SPACING = 1.2
PIN_EDGES = ("top", "right", "bottom")
STRAP_LABEL_HEIGHT = 0.1
TOLERANCE = 0.001  # um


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


def read_pins(text):
    """Returns the die (left, bottom, right, top) and {pin: (use, [(layer, left, bottom, right, top)])} from a DEF,
    in um."""
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, flags=re.M)
    die = re.search(r"^\s*DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*;", text, flags=re.M)
    section = re.search(r"^\s*PINS\s+(\d+)\s*;(.*?)^\s*END\s+PINS", text, flags=re.M | re.S)
    if not units or not die or not section:
        raise ReportError("the DEF has no units, no rectangular die or no pins")
    scale = int(units.group(1))
    die_box = tuple(int(value) / scale for value in die.groups())

    pins = {}
    for statement in [part.split() for part in section.group(2).split(";") if part.strip()]:
        if statement[0] != "-" or len(statement) < 2:
            raise ReportError(f"unexpected pin statement {' '.join(statement[:6])!r}")
        name = statement[1]
        if name in pins:
            raise ReportError(f"pin {name} given twice")
        use = "SIGNAL"
        ports = [{"shapes": [], "origin": None}]
        words = iter(statement[2:])

        def point():
            opening, x, y, closing = (next(words) for _ in range(4))
            if opening != "(" or closing != ")":
                raise ValueError
            return int(x), int(y)

        try:
            for word in words:
                if word != "+":
                    continue
                keyword = next(words)
                if keyword == "USE":
                    use = next(words)
                elif keyword == "PORT":
                    if ports[-1]["shapes"]:
                        ports.append({"shapes": [], "origin": None})
                elif keyword == "LAYER":
                    layer = next(words)
                    ports[-1]["shapes"].append((layer, point() + point()))
                elif keyword in ("FIXED", "PLACED", "COVER"):
                    ports[-1]["origin"] = point()
                    orientation = next(words)
                    if orientation != "N":
                        raise ReportError(f"pin {name}: orientation {orientation} is not handled")
        except (StopIteration, ValueError):
            raise ReportError(f"pin {name}: can't read its shapes or its place") from None

        shapes = []
        for port in ports:
            if port["origin"] is None:
                raise ReportError(f"pin {name} is not placed")
            x, y = port["origin"]
            for layer, (left, bottom, right, top) in port["shapes"]:
                shapes.append((layer, (x + left) / scale, (y + bottom) / scale, (x + right) / scale, (y + top) / scale))
        if not shapes:
            raise ReportError(f"pin {name} has no shape")
        pins[name] = (use, shapes)

    if len(pins) != int(section.group(1)):
        raise ReportError(f"the DEF announces {section.group(1)} pins and holds {len(pins)}")
    return die_box, pins


def pin_problems(die, pins):
    """Lists the pins that break the column's floorplan: a signal pin off the die's edge, on the left edge or
    nearer than PIN_SPACING to the next on its edge, and a supply with no strap from the bottom edge to the top."""
    left, bottom, right, top = die
    problems = []
    edges = {edge: [] for edge in PIN_EDGES}
    for name, (use, shapes) in sorted(pins.items()):
        if use in ("POWER", "GROUND"):
            if not any(low <= bottom + TOLERANCE and high >= top - TOLERANCE for _, _, low, _, high in shapes):
                problems.append(f"{name} has no strap from the die's bottom edge to its top edge")
            continue
        if len(shapes) != 1:
            problems.append(f"{name} has {len(shapes)} shapes")
            continue
        layer, x0, y0, x1, y1 = shapes[0]
        touches = [edge for edge, on in (("left", x0 <= left + TOLERANCE), ("right", x1 >= right - TOLERANCE),
                                         ("bottom", y0 <= bottom + TOLERANCE), ("top", y1 >= top - TOLERANCE)) if on]
        if len(touches) != 1 or touches[0] not in PIN_EDGES:
            problems.append(f"{name} is on {' and '.join(touches) or 'no'} edge of the die")
            continue
        edge = touches[0]
        edges[edge].append((x0, x1, name) if edge in ("top", "bottom") else (y0, y1, name))
    for edge, spans in edges.items():
        spans.sort()
        for (_, end, name), (start, _, neighbour) in zip(spans, spans[1:]):
            if start - end < PIN_SPACING - TOLERANCE:
                problems.append(f"{name} and {neighbour} are {start - end:.3f} um apart on the {edge} edge")
    return problems


def strap_labels(die, pins):
    """Returns (net, layer, x, y) for a label on every supply strap, just inside the die's bottom edge, where the
    column's own supply straps meet it."""
    left, bottom, right, top = die
    labels = []
    for name, (use, shapes) in pins.items():
        if use not in ("POWER", "GROUND"):
            continue
        for layer, x0, y0, x1, y1 in shapes:
            if y0 <= bottom + TOLERANCE and y1 >= top - TOLERANCE:
                labels.append((name, layer, round((x0 + x1) / 2, 3), bottom + STRAP_LABEL_HEIGHT))
    return sorted(labels, key=lambda label: label[2])


def figures(slacks, unrouted, drc):
    setup = min(slacks[(corner, "setup")] for corner in CORNERS)
    hold = min(slacks[(corner, "hold")] for corner in CORNERS)
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": drc + unrouted}


def read_run(work, root):
    reports = work / REPORTS
    corners_report = reports / "6_corners.rpt"
    drc_report = reports / "5_route_drc.rpt"
    final_def = work / RESULTS / "6_final.def"
    for report in (corners_report, drc_report, final_def):
        if not report.is_file():
            raise ReportError(f"missing report {report}")

    # A report older than any input belongs to an earlier run.
    newest_input = max((root / name).stat().st_mtime for name in INPUTS)
    for report in (corners_report, drc_report, final_def):
        if report.stat().st_mtime < newest_input:
            raise ReportError(f"stale report {report}: an input changed after the run")

    problems = pin_problems(*read_pins(final_def.read_text()))
    if problems:
        raise ReportError("pins out of the floorplan: " + "; ".join(problems))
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
