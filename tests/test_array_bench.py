from pathlib import Path

import pytest

import array_bench
import figures
import measure

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
UNIT = 7.5e-15


def metered(edges, charges, stop):
    """The meter's voltage as the bench writes it: a step of each edge's charge 1 ns after the edge."""
    times, values, total = [0.0], [0.0], 0.0
    for edge in edges:
        moved = charges.get((edge.line, edge.rising, edge.weight), 0.0)
        times += [edge.time, edge.time + 1e-9]
        values += [total, total + moved]
        total += moved
    times.append(stop)
    values.append(total)
    return {"time": times, "v(charge)": values}


def ideal(extra=None):
    _, edges, stop = array_bench.schedule()
    charges = {(f"ACT{row}", True, 1): UNIT for row in range(16)}
    charges |= {(f"ACT{row}", False, 1): -UNIT for row in range(16)}
    charges |= {("INJ", True, 1): UNIT, ("INJ", False, 1): -UNIT}
    charges |= extra or {}
    return metered(edges, charges, stop), edges


def figures_of(columns, edges):
    lines = array_bench.figures(columns, VDD, edges)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


# SCHEDULE

def test_rows_are_written_before_they_are_pulsed():
    line, edges, stop = array_bench.schedule()
    levels = line.changes
    zeros = [edge for edge in edges if not edge.weight]
    ones = [edge for edge in edges if edge.weight and edge.line != "INJ"]
    assert len(zeros) == len(ones) == 32
    last_zero_write = max(time for time, level in levels["WL15"][:3] if level == 0)
    assert last_zero_write < min(edge.time for edge in zeros)
    assert max(edge.time for edge in zeros) < levels["BLB"][1][0] < min(edge.time for edge in ones)
    assert max(edge.time for edge in edges) < stop


def test_one_wordline_at_a_time():
    levels = array_bench.schedule()[0].changes
    highs = sorted((time, row) for row in range(16) for time, level in levels[f"WL{row}"] if level)
    for (rise, _), (next_rise, _) in zip(highs, highs[1:]):
        assert next_rise - rise >= array_bench.WORDLINE_HIGH


def test_supply_ramp_rises_in_even_pieces_to_vdd():
    ramp = array_bench.supply_ramp()
    assert ramp.startswith("vdd VDD 0 pwl(0 0 0.005u {vdd*1/40} ")
    assert ramp.endswith(" 0.2u {vdd*40/40})")
    assert ramp.count("{vdd*") == 40


def test_committed_stimulus_matches_its_generator():
    assert (ROOT / "benches" / "array_stimulus.inc").read_text() == array_bench.sources()


# FIGURES

def test_ideal_array_moves_one_unit_and_nothing_else():
    found = figures_of(*ideal())
    assert found["coupling_lsb"] == 0
    assert found["unit_fc"] == pytest.approx(7.5)
    assert found["unit_ff"] == pytest.approx(6.25)
    assert found["unit_spread_pct"] == pytest.approx(0)
    assert found["injection_lsb"] == pytest.approx(1)


@pytest.mark.parametrize("first, second", [(0.1, -0.3), (-0.3, 0.1)])
def test_coupling_is_the_largest_magnitude_in_either_order(first, second):
    found = figures_of(*ideal({("ACT3", True, 0): first * UNIT, ("ACT9", False, 0): second * UNIT}))
    assert found["coupling_lsb"] == pytest.approx(0.3)
    assert found["zero_row3_lsb"] == pytest.approx(first)
    assert found["zero_row9_lsb"] == pytest.approx(second)


def test_spread_and_injection_against_the_mean_unit():
    found = figures_of(*ideal({("ACT5", True, 1): 1.1 * UNIT, ("INJ", True, 1): 2 * UNIT}))
    assert found["unit_fc"] == pytest.approx(7.5 * (1 + 0.1 / 16))
    assert found["unit_spread_pct"] == pytest.approx(10 / (1 + 0.1 / 16))
    assert found["injection_lsb"] == pytest.approx(2 / (1 + 0.1 / 16), rel=1e-5)


def test_a_charge_counted_the_wrong_way_fails():
    columns, edges = ideal({(f"ACT{row}", True, 1): -UNIT for row in range(16)})
    with pytest.raises(measure.MeasureError):
        array_bench.figures(columns, VDD, edges)


def test_a_short_run_or_a_missing_meter_fails():
    columns, edges = ideal()
    cut = {name: values[:-3] for name, values in columns.items()}
    with pytest.raises(measure.MeasureError):
        array_bench.figures(cut, VDD, edges)
    with pytest.raises(measure.MeasureError):
        array_bench.figures({"time": columns["time"], "i(vcol)": columns["v(charge)"]}, VDD, edges)


def test_post_script_fails_without_its_inputs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert figures.main(["array"]) == 1
    columns, _ = ideal()
    rows = zip(columns["time"], columns["v(charge)"])
    (tmp_path / "array.dat").write_text("time v(charge)\n" + "".join(f"{time} {value}\n" for time, value in rows))
    assert figures.main(["array"]) == 0
    monkeypatch.delenv("SIGNOFF_VDD")
    assert figures.main(["array"]) == 1
