import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RULES = ROOT / "layout" / "rules"
sys.path.insert(0, str(CASES))
sys.path.insert(0, str(RULES))

import own_rules_layouts as layouts
import run_own

LATCHUP = RULES / "latchup.drc"
WIDE_SPACE = RULES / "wide_space.drc"
RUN_OWN = RULES / "run_own.py"

WIDE_RULES = ["M1.wide", "M1.wide10", "M2.wide", "M2.wide10", "M3.wide", "M3.wide10", "M4.wide", "M4.wide10",
              "M5.wide", "M5.wide10", "TM2.wide"]
EACH_MX = {f"M{level}.wide": 1 for level in range(2, 6)}
EACH_MX10 = {f"M{level}.wide10": 1 for level in range(2, 6)}

LATCHUP_EXPECTED = {
    "lu_keep": 0,
    "lu_strip": 1,
    "lu_diagonal_keep": 0,
    "lu_diagonal_break": 1,
    "lu_no_tie": 1,
    "lu_uncontacted": 1,
    "lu_tie_in_nwell": 1,
    "lu_nwell": 0,
    "lu_pwell_block": 0,
    "lu_nsd_block": 0,
    "lu_ring_keep": 0,
    "lu_ring_break": 1,
    "lu_two_islands": 1,
}
WIDE_EXPECTED = {
    "m1_break": {"M1.wide": 1},
    "m1_keep": {},
    "m1_width_limit": {},
    "m1_width_over": {"M1.wide": 1},
    "m1_run_limit": {},
    "m1_run_over": {"M1.wide": 1},
    "m1_wide_pair": {"M1.wide": 1},
    "m1_two_gaps": {"M1.wide": 2},
    "m1_wide10_break": {"M1.wide10": 1},
    "m1_wide10_keep": {},
    "m1_wide10_run_limit": {},
    "mx_break": EACH_MX,
    "mx_keep": {},
    "mx_width_limit": {},
    "mx_wide10_break": EACH_MX10,
    "mx_wide10_keep": {},
    "tm2_break": {"TM2.wide": 1},
    "tm2_keep": {},
    "tm2_run_limit": {},
    "tm2_width_limit": {},
}
ORDERS = ["drawn", "reversed"]


# KLAYOUT RUNS

def klayout():
    path = shutil.which("klayout")
    assert path, "klayout is not on PATH"
    return path


def script_argv(script, gds, report, top=None):
    argv = [klayout(), "-b", "-r", str(script), "-rd", f"input={gds}", "-rd", f"report={report}"]
    return argv + (["-rd", f"top_cell={top}"] if top else [])


def run_all(argvs):
    """Run the commands two at a time: [(exit code, output)]."""
    results = []
    for start in range(0, len(argvs), 2):
        processes = [subprocess.Popen(argv, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                      text=True) for argv in argvs[start:start + 2]]
        outputs = [process.communicate()[0] for process in processes]
        results += [(process.returncode, output) for process, output in zip(processes, outputs)]
    return results


def case_markers(markers, square):
    """The markers whose centres lie in a case's square, placed relative to the case's origin."""
    x1, y1, x2, y2 = square
    x0, y0 = x1 + layouts.MARGIN, y1 + layouts.MARGIN
    return [(rule, tuple(round(value, 4) for value in (box[0] - x0, box[1] - y0, box[2] - x0, box[3] - y0)))
            for rule, box in markers if x1 <= (box[0] + box[2]) / 2 < x2 and y1 <= (box[1] + box[3]) / 2 < y2]


@pytest.fixture(scope="module")
def sheet_runs(tmp_path_factory):
    """Both scripts on every case, with the shapes in drawn and reversed order: ({(script, order, case): markers}, reports)."""
    folder = tmp_path_factory.mktemp("own_rules")
    squares, argvs, reports = {}, [], {}
    for order in ORDERS:
        gds = folder / f"sheet_{order}.gds"
        squares = layouts.write_sheet(list(layouts.CASES), gds, reverse=order == "reversed")
        for script in (LATCHUP, WIDE_SPACE):
            reports[script.stem, order] = folder / f"{script.stem}_{order}.lyrdb"
            argvs.append(script_argv(script, gds, reports[script.stem, order], layouts.TOP))
    for (code, output), argv in zip(run_all(argvs), argvs):
        assert code == 0, f"{' '.join(argv)}\n{output}"

    found = {}
    for (script, order), report in reports.items():
        markers = run_own.read_report(report, layouts.TOP).markers
        for name, square in squares.items():
            found[script, order, name] = case_markers(markers, square)
    return found, reports


def markers_of(sheet_runs, script, order, name):
    return sheet_runs[0][script, order, name]


def counts(markers):
    found = {}
    for rule, _ in markers:
        found[rule] = found.get(rule, 0) + 1
    return found


# LU.b

@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("name", list(LATCHUP_EXPECTED))
def test_latchup_case(sheet_runs, name, order):
    markers = markers_of(sheet_runs, "latchup", order, name)
    assert counts(markers) == ({"LU.b": LATCHUP_EXPECTED[name]} if LATCHUP_EXPECTED[name] else {})
    assert markers_of(sheet_runs, "wide_space", order, name) == []


@pytest.mark.parametrize("order", ORDERS)
def test_latchup_marks_only_the_part_beyond_20um(sheet_runs, order):
    # The tie's right edge is at 1 um and the strip runs on to 30 um.
    [(_, box)] = markers_of(sheet_runs, "latchup", order, "lu_strip")
    assert box == pytest.approx((21.0, 0.0, 30.0, 1.0), abs=0.005)


@pytest.mark.parametrize("order", ORDERS)
def test_latchup_marks_the_far_island(sheet_runs, order):
    [(_, box)] = markers_of(sheet_runs, "latchup", order, "lu_two_islands")
    assert box == pytest.approx((25.0, 0.0, 26.0, 1.0), abs=0.005)


# WIDE-LINE SPACE

@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("name", list(WIDE_EXPECTED))
def test_wide_space_case(sheet_runs, name, order):
    assert counts(markers_of(sheet_runs, "wide_space", order, name)) == WIDE_EXPECTED[name]
    assert markers_of(sheet_runs, "latchup", order, name) == []


@pytest.mark.parametrize("order", ORDERS)
def test_wide_space_markers_fill_each_gap(sheet_runs, order):
    boxes = sorted(box for _, box in markers_of(sheet_runs, "wide_space", order, "m1_two_gaps"))
    assert boxes == [pytest.approx((0.16, 0.0, 0.35, 5.0), abs=0.0005), pytest.approx((0.75, 0.0, 0.96, 5.0), abs=0.0005)]


def test_every_case_is_judged():
    assert list(LATCHUP_EXPECTED) == list(layouts.LATCHUP)
    assert list(WIDE_EXPECTED) == list(layouts.WIDE_SPACE)


def test_reports_declare_every_rule(sheet_runs):
    reports = sheet_runs[1]
    assert set(run_own.read_report(reports["latchup", "drawn"]).counts) == {"LU.b"}
    assert set(run_own.read_report(reports["wide_space", "drawn"]).counts) == set(WIDE_RULES)


# SCRIPT FAILURES

@pytest.fixture(scope="module")
def failed_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("own_rules_failures")
    garbage = folder / "garbage.gds"
    garbage.write_bytes(bytes(range(256)) * 8)
    good = folder / "good.gds"
    layouts.write_sheet(["lu_keep"], good)
    inputs = {"missing": (folder / "missing.gds", None), "garbage": (garbage, None), "wrong_top": (good, "no_such_cell")}
    keys, argvs = [], []
    for script in (LATCHUP, WIDE_SPACE):
        for kind, (gds, top) in inputs.items():
            keys.append((script.stem, kind))
            argvs.append(script_argv(script, gds, folder / f"{script.stem}_{kind}.lyrdb", top))
    return {key: result + (folder / f"{key[0]}_{key[1]}.lyrdb",) for key, result in zip(keys, run_all(argvs))}


@pytest.mark.parametrize("kind", ["missing", "garbage", "wrong_top"])
@pytest.mark.parametrize("script", ["latchup", "wide_space"])
def test_script_fails_on_bad_input(failed_runs, script, kind):
    code, output, report = failed_runs[script, kind]
    assert code != 0, output
    assert "ERROR" in output
    assert not report.exists()


# REPORT PARSER

def test_parser_counts_markers():
    report = run_own.read_report(CASES / "own_rules_three_markers.lyrdb", "core")
    assert report.counts == {"M1.wide": 2, "M1.wide10": 0, "TM2.wide": 1}
    assert report.markers[1] == ("TM2.wide", (6.0, 0.0, 10.9, 60.0))
    assert report.markers[2] == ("M1.wide", (-12.75, -3.0, -12.54, 2.0))


@pytest.mark.parametrize("name", ["own_rules_truncated.lyrdb", "own_rules_no_items.lyrdb", "own_rules_unknown_category.lyrdb",
                                  "own_rules_no_coordinates.lyrdb", "own_rules_not_a_report.lyrdb", "no_such_report.lyrdb"])
def test_parser_rejects_bad_reports(name):
    with pytest.raises(run_own.RuleError):
        run_own.read_report(CASES / name)


def test_parser_rejects_garbage_bytes(tmp_path):
    path = tmp_path / "garbage.lyrdb"
    path.write_bytes(bytes(range(256)))
    with pytest.raises(run_own.RuleError):
        run_own.read_report(path)


def test_parser_rejects_another_top_cell():
    with pytest.raises(run_own.RuleError):
        run_own.read_report(CASES / "own_rules_three_markers.lyrdb", "column")


# COMMAND BENCH RUNNER

def run_runner(*arguments, env=None):
    return subprocess.run([sys.executable, str(RUN_OWN), *map(str, arguments)], capture_output=True, text=True,
                          env=env, stdin=subprocess.DEVNULL)


def test_runner_prints_known_counts(tmp_path):
    gds = tmp_path / "mixed.gds"
    layouts.write_sheet(["lu_strip", "lu_no_tie", "lu_keep", "m1_two_gaps", "tm2_break", "mx_keep"], gds)
    done = run_runner(gds, "--out", tmp_path / "out")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["latchup_markers = 2", "wide_space_markers = 3"]


def test_runner_fails_on_missing_layout(tmp_path):
    done = run_runner(tmp_path / "missing.gds", "--out", tmp_path / "out")
    assert done.returncode != 0
    assert done.stdout == ""


def test_runner_fails_on_garbage_layout(tmp_path):
    gds = tmp_path / "garbage.gds"
    gds.write_bytes(bytes(range(256)) * 8)
    done = run_runner(gds, "--out", tmp_path / "out")
    assert done.returncode != 0
    assert done.stdout == ""


def stand_in_klayout(folder, action):
    """A klayout on PATH that only does action, with $report set from its arguments."""
    tools = folder / "bin"
    tools.mkdir()
    fake = tools / "klayout"
    fake.write_text("#!/bin/bash\nfor word in \"$@\"; do case $word in report=*) report=${word#report=};; esac; done\n"
                    f"{action}\n")
    fake.chmod(0o755)
    return os.environ | {"PATH": f"{tools}:{os.environ['PATH']}"}


@pytest.mark.parametrize("action", ["printf 'report-database' > \"$report\"", "exit 1", ":"])
def test_runner_fails_on_bad_klayout_run(tmp_path, action):
    # The stand-in writes a garbled report, fails, or writes nothing.
    env = stand_in_klayout(tmp_path, action)
    gds = tmp_path / "good.gds"
    layouts.write_sheet(["lu_keep"], gds)
    done = run_runner(gds, "--out", tmp_path / "out", env=env)
    assert done.returncode != 0
    assert done.stdout == ""


@pytest.mark.parametrize("netlist, passes", [("own_rules_core.spice", True), ("own_rules_other.spice", False),
                                             ("no_such_netlist.spice", False)])
def test_runner_checks_the_netlist(tmp_path, netlist, passes):
    # The stand-in copies a known report on cell core for both scripts.
    env = stand_in_klayout(tmp_path, f"cp {CASES / 'own_rules_three_markers.lyrdb'} \"$report\"")
    gds = tmp_path / "good.gds"
    layouts.write_sheet(["lu_keep"], gds)
    done = run_runner(gds, "--out", tmp_path / "out", "--netlist", CASES / netlist, env=env)
    if passes:
        assert done.returncode == 0, done.stderr
        assert done.stdout.splitlines() == ["latchup_markers = 3", "wide_space_markers = 3"]
    else:
        assert done.returncode != 0
        assert done.stdout == ""
