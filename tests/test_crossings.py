import math
import shutil
from pathlib import Path

import pytest

import crossings_figures as crossings
import measure

ROOT = Path(__file__).resolve().parents[1]

CASES = ROOT / "tests" / "cases"
VDD = 1.2
LSB = VDD / 48
US = 1e-6


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def sampled(step, stop, waves):
    times = [index * step for index in range(int(round(stop / step)) + 1)]
    columns = {"time": times}
    for name, wave in waves.items():
        columns[name] = [wave(time) for time in times]
    return columns


def inside(time, spans):
    return any(start <= time < stop for start, stop in spans)


# ROW

WORDLINE = [(1.5, 2.0), (3.5, 4.0), (8.0, 8.5)]
DATA = [(3.0, 7.5)]
ACTIVATION = [(4.5, 5.5), (6.0, 7.0), (9.0, 10.0), (10.5, 11.5)]


def row_run(flips=(True, True, True), plate_offset=0.0, bumps=()):
    """A row written 0, 1 and 0 whose cell flips 0.1 us into each wordline pulse that flips it.

    bumps: (start, stop, node, volts) pulls a storage node away from its rail."""
    changes = [(rise + 0.1, value) for (rise, _), value, flip in zip(WORDLINE, (0, 1, 0), flips) if flip]

    def weight(time):
        done = [value for change, value in changes if change * US <= time]
        return done[-1] if done else 1

    def bumped(node, level, time):
        for start, stop, name, volts in bumps:
            if name == node and start * US <= time < stop * US:
                return level - volts if level else level + volts
        return level

    def plate(time):
        active = inside(time / US, ACTIVATION) and weight(time)
        return VDD - plate_offset if active else 0.0

    return sampled(5e-9, 12 * US, {
        "v(wl)": lambda time: VDD * inside(time / US, WORDLINE),
        "v(din)": lambda time: VDD * inside(time / US, DATA),
        "v(act)": lambda time: VDD * inside(time / US, ACTIVATION),
        "v(xrow.q)": lambda time: bumped("q", VDD * weight(time), time),
        "v(xrow.qb)": lambda time: bumped("qb", VDD * (1 - weight(time)), time),
        "v(xrow.plate)": plate,
    })


def test_row_of_a_sound_cell():
    result = figures(crossings.row(row_run(plate_offset=0.012, bumps=[(4.6, 4.7, "qb", 0.03)]), VDD))
    assert result["write_errors"] == 0
    assert result["hold_errors"] == 0
    assert result["plate_error_lsb"] == pytest.approx(0.01)
    assert result["hold_disturb_mv"] == pytest.approx(30)
    assert result["writes"] == 3
    assert result["act_edges"] == 8


def test_row_counts_a_failed_write_and_the_edges_that_follow_it():
    result = figures(crossings.row(row_run(flips=(True, False, True)), VDD))
    assert result["write_errors"] == 1
    assert result["hold_errors"] == 4


def test_row_counts_a_cell_flipped_by_an_edge():
    result = figures(crossings.row(row_run(bumps=[(9.05, 9.3, "q", 1.0), (9.05, 9.3, "qb", 1.0)]), VDD))
    assert result["write_errors"] == 0
    assert result["hold_errors"] == 1
    assert result["hold_disturb_mv"] == pytest.approx(1000)


@pytest.mark.parametrize("first, second", [(0.04, 0.025), (0.025, 0.04)])
def test_row_disturb_is_the_worst_node_in_either_order(first, second):
    run = row_run(bumps=[(4.6, 4.7, "q", first), (9.1, 9.2, "q", second)])
    assert figures(crossings.row(run, VDD))["hold_disturb_mv"] == pytest.approx(40)


@pytest.mark.parametrize("first, second", [(0.024, 0.006), (0.006, 0.024)])
def test_row_plate_error_is_the_worst_edge_in_either_order(first, second):
    run = row_run()
    plate = run["v(xrow.plate)"]
    for index, time in enumerate(run["time"]):
        if 4.5 * US <= time < 5.5 * US:
            plate[index] -= first
        if 10.0 * US <= time < 10.5 * US:
            plate[index] += second
    assert figures(crossings.row(run, VDD))["plate_error_lsb"] == pytest.approx(0.02)


def test_row_needs_both_values_written():
    run = row_run()
    run["v(din)"] = [0.0] * len(run["time"])
    with pytest.raises(measure.MeasureError):
        crossings.row(run, VDD)


def test_row_needs_whole_wordline_pulses():
    run = row_run()
    cut = run["time"].index(next(time for time in run["time"] if time >= 8.2 * US))
    for name in run:
        del run[name][cut:]
    with pytest.raises(measure.MeasureError):
        crossings.row(run, VDD)


def test_row_needs_the_plate():
    run = row_run()
    del run["v(xrow.plate)"]
    with pytest.raises(measure.MeasureError):
        crossings.row(run, VDD)


# MUX

SELECTS = [(0.1, 3.0, 0), (3.0, 6.0, 1), (6.0, 9.0, 2), (9.0, 12.0, 3), (12.0, 15.0, 0)]
SHIFT = 0.45


def mux_run(taus=(0.1, 0.1, 0.1, 0.1, 0.1), offsets=(0, 0, 0, 0, 0), kicks=()):
    """TPIN settling exponentially onto each selected input, plus a fixed offset on each step.

    kicks: (step, bias, volts) moves VRZ or NB at that step, decaying with 50 ns."""
    levels = {
        "v(vout)": lambda time: 0.35 if time < 12 * US else 0.75,
        "v(vcm)": lambda time: 0.75,
        "v(vrz)": lambda time: 0.30,
        "v(nb)": lambda time: 0.55,
    }
    sources = ["v(vout)", "v(vcm)", "v(vrz)", "v(nb)"]

    def target(step, time):
        source = sources[SELECTS[step][2]]
        return levels[source](time) + (SHIFT if source in ("v(vrz)", "v(nb)") else 0) + offsets[step]

    def tpin(time):
        for step, (start, stop, _) in enumerate(SELECTS):
            if start * US <= time < stop * US or step == len(SELECTS) - 1:
                if step == 0:
                    return target(0, time)
                previous = target(step - 1, start * US)
                return target(step, time) + (previous - target(step, time)) * math.exp(-(time - start * US) / (taus[step] * US))
        return 0.0

    def bias(name):
        def wave(time):
            level = levels[name](time)
            for step, which, volts in kicks:
                start = SELECTS[step][0] * US
                if which == name and time >= start:
                    level += volts * math.exp(-(time - start) / 50e-9)
            return level
        return wave

    waves = {f"v(sel{index})": (lambda index: lambda time: VDD * any(
        start * US <= time < stop * US and number == index for start, stop, number in SELECTS))(index)
        for index in range(4)}
    waves.update({"v(tpin)": tpin, "v(vout)": levels["v(vout)"], "v(vcm)": levels["v(vcm)"],
                  "v(vrz)": bias("v(vrz)"), "v(nb)": bias("v(nb)")})
    return sampled(2e-9, 15 * US, waves)


def test_mux_of_a_known_run():
    result = figures(crossings.mux(mux_run(offsets=(0.005, 0, 0, 0, 0), kicks=[(2, "v(vrz)", -0.010)]), VDD))
    assert result["worst_error_lsb"] == pytest.approx(0.005 / LSB, rel=1e-3)
    assert result["worst_error_mv"] == pytest.approx(5, rel=1e-3)
    # 0.4 V from count 16 to VCM, settling into 2 mV with 0.1 us
    assert result["settle_us"] == pytest.approx(0.1 * math.log(0.4 / 0.002), abs=0.005)
    assert result["vrz_shift_mv"] == pytest.approx(450)
    assert result["nb_shift_mv"] == pytest.approx(450)
    assert result["bias_kick_mv"] == pytest.approx(-10, abs=0.1)


@pytest.mark.parametrize("vout, vcm", [(0.005, -0.008), (-0.008, 0.005)])
def test_mux_error_is_the_worst_input_in_either_order(vout, vcm):
    result = figures(crossings.mux(mux_run(offsets=(0, vcm, 0, 0, vout)), VDD))
    assert result["worst_error_lsb"] == pytest.approx(0.008 / LSB, rel=1e-3)
    assert result["worst_error_mv"] == pytest.approx(-8, rel=1e-3)


@pytest.mark.parametrize("taus", [(0.1, 0.3, 0.1, 0.1, 0.1), (0.1, 0.1, 0.1, 0.1, 0.3)])
def test_mux_settling_is_the_slowest_step_in_either_order(taus):
    # the slow step is either 0.4 V from count 16 to VCM or 0.25 V from the NB follower back to VOUT
    step = 0.4 if taus[1] == 0.3 else 0.25
    result = figures(crossings.mux(mux_run(taus=taus), VDD))
    assert result["settle_us"] == pytest.approx(0.3 * math.log(step / 0.002), abs=0.005)


@pytest.mark.parametrize("vrz, nb", [(-0.010, 0.015), (0.015, -0.010)])
def test_mux_kick_is_the_worst_bias_in_either_order(vrz, nb):
    run = mux_run(kicks=[(2, "v(vrz)", vrz), (3, "v(nb)", nb)])
    assert figures(crossings.mux(run, VDD))["bias_kick_mv"] == pytest.approx(15, abs=0.1)


def test_mux_needs_every_input_selected():
    run = mux_run()
    run["v(sel3)"] = [0.0] * len(run["time"])
    with pytest.raises(measure.MeasureError):
        crossings.mux(run, VDD)


# FILES

def test_main_fails_without_its_inputs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert crossings.main(["row"]) == 1
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert crossings.main(["row"]) == 1
    assert crossings.main(["mux"]) == 1
    assert crossings.main(["column"]) == 2


@pytest.mark.parametrize("case, bench", [("crossings_row_no_plate.dat", "row"), ("wrdata_cut_row.dat", "mux"),
                                         ("wrdata_error.dat", "row")])
def test_main_fails_on_a_garbled_file(tmp_path, monkeypatch, case, bench):
    shutil.copy(CASES / case, tmp_path / f"{bench}.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert crossings.main([bench]) == 1
