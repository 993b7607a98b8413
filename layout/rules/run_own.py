#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import namedtuple
from pathlib import Path

RULES = Path(__file__).resolve().parent
SCRIPTS = {"latchup_markers": RULES / "latchup.drc", "wide_space_markers": RULES / "wide_space.drc"}
POINT = re.compile(r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?),(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)")

Report = namedtuple("Report", "top counts markers")   # counts: {category: markers}, markers: [(category, box um)]


class RuleError(Exception):
    pass


# REPORT

def read_report(path, top=None):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"unreadable report {path}: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise RuleError(f"{path} is no KLayout report database")
    found_top = (root.findtext("top-cell") or "").strip()
    if top and found_top != top:
        raise RuleError(f"{path} reports on cell {found_top!r}, not {top!r}")

    counts = {}
    for category in root.iterfind("categories/category"):
        name = (category.findtext("name") or "").strip()
        if not name:
            raise RuleError(f"{path} has a category without a name")
        counts[name] = 0

    markers = []
    for item in root.iterfind("items/item"):
        name = (item.findtext("category") or "").strip().strip("'\"")
        if name not in counts:
            raise RuleError(f"{path} has a marker in undeclared category {name!r}")
        points = [(float(x), float(y)) for value in item.iterfind("values/value") for x, y in POINT.findall(value.text or "")]
        if not points:
            raise RuleError(f"{path} has a {name} marker without coordinates")
        xs, ys = zip(*points)
        counts[name] += 1
        markers.append((name, (min(xs), min(ys), max(xs), max(ys))))
    return Report(found_top, counts, markers)


# KLAYOUT

def run_script(script, gds, report, top=None):
    klayout = shutil.which("klayout")
    if not klayout:
        raise RuleError("klayout is not on PATH")
    report = Path(report)
    report.unlink(missing_ok=True)
    argv = [klayout, "-b", "-r", str(script), "-rd", f"input={Path(gds).resolve()}", "-rd", f"report={report}"]
    if top:
        argv += ["-rd", f"top_cell={top}"]
    done = subprocess.run(argv, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = report.with_suffix(".log")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        lines = (done.stderr or done.stdout).strip().splitlines()
        raise RuleError(f"{Path(script).name} failed with exit code {done.returncode}: {lines[0] if lines else 'no output'} (see {log})")
    if not report.is_file():
        raise RuleError(f"{Path(script).name} left no report (see {log})")
    return read_report(report, top)


def check_netlist(path, top):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise RuleError(f"unreadable netlist {path}: {error}") from None
    names = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    if top.lower() not in names:
        raise RuleError(f"netlist {path} has no subcircuit {top}, the layout's top cell")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the project's own KLayout rule scripts on a GDS and print their marker counts.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--top", help="top cell (default: the layout's only top cell)")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR") or "build/own_rules"),
                        help="folder for the reports and logs (default: $SIGNOFF_DIR, else build/own_rules)")
    parser.add_argument("--netlist", type=Path, help="netlist that must hold a subcircuit of the layout's top cell")
    options = parser.parse_args(argv)

    try:
        if not options.gds.is_file():
            raise RuleError(f"no layout {options.gds}")
        options.out.mkdir(parents=True, exist_ok=True)
        figures = {}
        for figure, script in SCRIPTS.items():
            report = run_script(script, options.gds, options.out / f"{script.stem}.lyrdb", options.top)
            for category, count in sorted(report.counts.items()):
                print(f"{script.name} {category}: {count}", file=sys.stderr)
            figures[figure] = sum(report.counts.values())
            if options.netlist:
                check_netlist(options.netlist, report.top)
    except RuleError as error:
        print(f"own rules: {error}", file=sys.stderr)
        return 1

    # Figures only after both scripts ran, so that a failure never leaves a partial set.
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
