from pathlib import Path

import pytest

import column_bench
import measure
import model_bench
import spice_run
import testmode_bench

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def values(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


# POWER

def test_power_adds_the_logic_to_the_analog_supply():
    found = values(column_bench.power(case("column_ngspice.log"), case("logic_spice_ngspice.log")))
    assert found["analog_power_uw"] == pytest.approx(3.12364)
    assert found["logic_power_uw"] == pytest.approx(0.0373408)
    assert found["power_uw"] == pytest.approx(3.12364 + 0.0373408)


def test_power_needs_both_runs():
    with pytest.raises(measure.MeasureError):
        column_bench.power(case("logic_spice_ngspice.log"), case("logic_spice_ngspice.log"))
    with pytest.raises(measure.MeasureError):
        column_bench.power(case("column_ngspice.log"), case("column_ngspice.log"))
    with pytest.raises(measure.MeasureError):
        column_bench.power(case("column_ngspice.log"), case("logic_spice_garbled.log"))


def test_power_drawn_backwards_fails():
    backwards = case("column_ngspice.log").replace("3.12364e+00", "-3.12364e+00")
    with pytest.raises(measure.MeasureError):
        column_bench.power(backwards, case("logic_spice_ngspice.log"))


@pytest.mark.parametrize("main", [column_bench.main, model_bench.main, testmode_bench.main])
def test_commands_fail_without_their_inputs(tmp_path, monkeypatch, main):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert main() == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert main() == 1


# DECKS OF THE COMMAND BENCHES

def test_deck_inlines_nested_includes_and_the_root(tmp_path):
    environment = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    (tmp_path / "deck.sp").write_text("Title\n.include fixture.sp\n.end\n")
    (tmp_path / "fixture.sp").write_text('* fixture\n.include inner.sp\n.model m d_cosim sim_args=["$ROOT/x.vvp"]\n')
    (tmp_path / "inner.sp").write_text("r1 a 0 1k\n")
    (tmp_path / "cells.spice").write_text("")
    run = tmp_path / "run"
    run.mkdir()
    lines = spice_run.deck(tmp_path / "deck.sp", run, environment).read_text().split("\n")
    assert lines[:3] == ["Title", f'.include "{tmp_path / "header.spice"}"', f'.include "{tmp_path / "cells.spice"}"']
    assert lines[3:] == ["* fixture", "r1 a 0 1k", "", f'.model m d_cosim sim_args=["{spice_run.ROOT}/x.vvp"]', "",
                         ".end", ""]


def test_deck_prefers_the_run_folder(tmp_path):
    environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    (tmp_path / "cells.spice").write_text("")
    (tmp_path / "deck.sp").write_text("Title\n.include stimulus.inc\n")
    (tmp_path / "stimulus.inc").write_text("* beside the deck\n")
    run = tmp_path / "run"
    run.mkdir()
    (run / "stimulus.inc").write_text("* in the run folder\n")
    assert "* in the run folder" in spice_run.deck(tmp_path / "deck.sp", run, environment).read_text()


NETLIST = """.subckt row_array WL0 BL BLB ACT0 INJ COL VDD VSS
X0 xrow0_qb xrow0_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X1 xrow1_q xrow1_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
"""


def test_inner_nets_of_a_flat_block_are_joined():
    lines = [".ic v(xdut.xarray.xrow0.q)=0.3 v(xarray.xrow1.qb)=0.3", "save v(xdut.xarray.xrow0.q)"]
    assert spice_run.flat_names(lines, NETLIST) == [
        ".ic v(xdut.xarray.xrow0_q)=0.3 v(xarray.xrow1_qb)=0.3", "save v(xdut.xarray.xrow0.q)"]


def test_inner_nets_of_a_schematic_stay_as_they_are():
    schematic = ".subckt cim_row WL BL BLB ACT COL VDD VSS\nXPDQ q qb VSS VSS sg13_lv_nmos\n.ends\n"
    lines = [".ic v(xarray.xrow0.q)=0.3 v(vout)=0.75"]
    assert spice_run.flat_names(lines, schematic) == lines


def test_deck_fails_without_its_cells(tmp_path):
    environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    (tmp_path / "deck.sp").write_text("Title\n")
    with pytest.raises(spice_run.BenchError):
        spice_run.deck(tmp_path / "deck.sp", tmp_path, environment)


@pytest.mark.parametrize("inner", ["", ".include deck.sp\n"])
def test_deck_fails_on_a_missing_or_circular_include(tmp_path, inner):
    environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    (tmp_path / "cells.spice").write_text("")
    (tmp_path / "deck.sp").write_text("Title\n.include inner.sp\n")
    if inner:
        (tmp_path / "inner.sp").write_text(inner)
    with pytest.raises(spice_run.BenchError):
        spice_run.deck(tmp_path / "deck.sp", tmp_path, environment)


def test_failed_simulator_fails(tmp_path):
    with pytest.raises(spice_run.BenchError):
        spice_run.run(["false"], tmp_path, "false.log")


def test_cpu_seconds_count_a_finished_child():
    before = spice_run.cpu_seconds()
    spice_run.subprocess.run(["python3", "-c", "sum(range(3000000))"], check=True)
    assert spice_run.cpu_seconds() > before
