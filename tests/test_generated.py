import importlib.util
import re
import tomllib
from pathlib import Path

import pytest

import stimulus

ROOT = Path(__file__).resolve().parents[1]

def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_stimuli_match_their_generator():
    for bench in stimulus.SEQUENCES:
        assert (ROOT / "benches" / f"{bench}_stimulus.inc").read_text() == stimulus.sources(bench)


def test_committed_feedback_array_matches_its_generator():
    generator = load(ROOT / "spice" / "cf_array.py")
    assert (ROOT / "spice" / "cf_array.sp").read_text() == generator.netlist()


def test_feedback_array_has_47_units_on_the_column_in_a_ring_of_dummies():
    text = (ROOT / "spice" / "cf_array.sp").read_text()
    units = [line for line in text.split("\n") if line.startswith("X") and " COL OUT cap_cmim" in line]
    dummies = [line for line in text.split("\n") if line.startswith("X") and " OUT OUT cap_cmim" in line]
    assert len(units) == 47
    assert all("w=2.0u l=2.0u" in line for line in units)
    assert len(units) + len(dummies) == 8 * 10


def test_pattern_flips_cells_both_ways_from_power_up():
    flips = {(before, after) for before, after in zip(stimulus.power_up_states(), stimulus.weight_pattern()) if before != after}
    assert flips == {(0, 1), (1, 0)}


def test_benches_without_logic_drive_both_reset_phases():
    text = stimulus.sources("mismatch")
    assert "xbuf_eval EVAL EVAL_SRC" in text
    assert "xinv_eval EVAL_N EVAL" in text


@pytest.mark.parametrize("bench", ["column", "powerdown", "lowrate"])
def test_logic_benches_list_every_cell_of_the_logic(bench):
    config = tomllib.loads((ROOT / "signoff" / "column.toml").read_text())
    listed = next(entry for entry in config["bench"] if entry["name"] == bench)["cell"]
    netlist = (ROOT / "build" / "logic" / "column_ctrl.sp").read_text()
    used = set(re.findall(r"\b(sg13g2_\w+)\s*$", netlist, flags=re.M))
    assert used and used <= set(listed)
