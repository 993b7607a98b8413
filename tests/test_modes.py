import math

import pytest

import lowrate_bench
import measure
import modes_figures
import powerdown_bench
import stimulus
from test_column_bench import case, values

VDD = 1.2
LSB = VDD / 48
GLITCH = 0.05           # V above the reset level when PD falls, decaying with TAU
TAU = 1e-6
NB = 0.28               # V, awake; asleep it starts from zero when PD falls and returns with TAU_NB
TAU_NB = 0.3e-6


def record(sequence, level, glitch=True, parked=lambda time: 0.0, step=0.05e-6):
    """VOUT at each evaluation's level from t0 to ACT's release and at VCM (0.75 V) otherwise, a decaying glitch
    after PD falls, and the ADC's held value following VOUT."""
    evaluations = sequence.evaluations
    columns = {"time": [], "v(hold)": [], "v(vout)": [], "v(vcm)": [], "v(xdut.nb)": []}
    for index in range(int((sequence.now + 1e-6) / step)):
        time = index * step
        out = 0.75
        for evaluation in evaluations:
            if evaluation.t0 <= time <= evaluation.fall + evaluation.act_release:
                out = level(evaluation)
        out += parked(time)
        if glitch and sequence.wake is not None and time >= sequence.wake:
            out += GLITCH * math.exp(-(time - sequence.wake) / TAU)
        columns["time"].append(time)
        columns["v(vout)"].append(out)
        columns["v(hold)"].append(out)
        columns["v(vcm)"].append(0.75)
        columns["v(xdut.nb)"].append(NB * (1 - math.exp(-(time - sequence.wake) / TAU_NB))
                                     if sequence.wake is not None and time >= sequence.wake else NB)
    return columns


def ideal(evaluation):
    return 0.75 - LSB * evaluation.expected


# POWER-DOWN

def powerdown(level=ideal, **options):
    sequence = stimulus.powerdown_sequence()
    return values(modes_figures.powerdown(record(sequence, level, **options), VDD, sequence))


def test_powerdown_of_an_ideal_column():
    found = powerdown()
    assert found["entry_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["wake_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert found["weight_errors"] == 0
    assert found["parked_mv"] == pytest.approx(0, abs=1e-9)
    assert found["full_error_lsb"] == pytest.approx(0, abs=1e-9)
    # the glitch falls to half an LSB after TAU * ln(GLITCH / (LSB / 2)), NB to 1 % after TAU_NB * ln(100)
    assert found["wake_us"] == pytest.approx(math.log(GLITCH / (0.5 * LSB)), rel=0.02)
    assert found["bias_wake_us"] == pytest.approx(0.3 * math.log(100), rel=0.03)


def test_powerdown_without_a_glitch_wakes_at_once():
    assert powerdown(glitch=False)["wake_us"] == 0


@pytest.mark.parametrize("lost, gained", [(1, 0), (0, 1), (1, 1)])
def test_powerdown_counts_weights_lost_and_gained(lost, gained):
    def level(evaluation):
        if evaluation.kind == "readback":
            return ideal(evaluation) + LSB * (lost if evaluation.expected else -gained)
        return ideal(evaluation)

    assert powerdown(level)["weight_errors"] == lost + gained


def test_powerdown_entry_and_wake_errors_are_signed():
    def level(evaluation):
        shift = {"entry": 0.3, "wake": -0.2}.get(evaluation.kind, 0.0)
        return ideal(evaluation) - LSB * shift

    found = powerdown(level)
    assert found["entry_error_lsb"] == pytest.approx(0.3)
    assert found["wake_error_lsb"] == pytest.approx(-0.2)


@pytest.mark.parametrize("first, second", [(1.5e-3, -3e-3), (-1.5e-3, 3e-3)])
def test_powerdown_parked_takes_the_worst_either_way(first, second):
    sequence = stimulus.powerdown_sequence()
    start, _ = sequence.windows["sleep"]
    running = [evaluation for evaluation in sequence.evaluations if evaluation.kind == "asleep"]

    def parked(time):
        if abs(time - start) < 0.2e-6:
            return first
        if abs(time - running[-1].hold) < 0.2e-6:
            return second
        return 0.0

    found = values(modes_figures.powerdown(record(sequence, ideal, parked=parked), VDD, sequence))
    assert found["parked_mv"] == pytest.approx(second * 1e3)


def test_powerdown_without_its_readback_fails():
    sequence = stimulus.powerdown_sequence()
    columns = record(sequence, ideal)
    sequence.evaluations = [evaluation for evaluation in sequence.evaluations if evaluation.kind != "readback"]
    with pytest.raises(measure.MeasureError):
        modes_figures.powerdown(columns, VDD, sequence)


def test_wake_time_needs_the_level_reached():
    columns = {"time": [0.0, 1e-6, 2e-6], "v(vout)": [0.75, 0.80, 0.80]}
    with pytest.raises(measure.MeasureError):
        modes_figures.wake_time(columns, 0.0, 0.75, 0.0125, 2e-6)


def test_sleep_current_adds_the_logic_to_the_analog_share():
    found = values(powerdown_bench.sleep_current(case("powerdown_ngspice.log"), case("logic_modes_ngspice.log")))
    assert found["sleep_analog_na"] == pytest.approx(4.214)
    assert found["sleep_logic_na"] == pytest.approx(28.7)
    assert found["sleep_current_na"] == pytest.approx(4.214 + 28.7)
    assert found["asleep_running_na"] == pytest.approx(35.6)


def test_sleep_current_needs_both_runs_and_a_drawn_current():
    with pytest.raises(measure.MeasureError):
        powerdown_bench.sleep_current(case("logic_modes_ngspice.log"), case("logic_modes_ngspice.log"))
    with pytest.raises(measure.MeasureError):
        powerdown_bench.sleep_current(case("powerdown_ngspice.log"), case("powerdown_ngspice.log"))
    backwards = case("powerdown_ngspice.log").replace("4.21400e+00", "-4.21400e+00")
    with pytest.raises(measure.MeasureError):
        powerdown_bench.sleep_current(backwards, case("logic_modes_ngspice.log"))


# BIAS-SCALED RATES

def sweep(name, level=ideal):
    sequence = lowrate_bench.sequences()[name]
    columns = record(sequence, level, step=0.1e-6)
    return values(modes_figures.sweep(columns, VDD, sequence.evaluations, sequence.wake))


def test_quarter_rate_sweep_of_an_ideal_column():
    found = sweep("quarter")
    assert found["count_errors"] == 0
    assert found["lsb_mv"] == pytest.approx(25.0)
    assert found["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["wake_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert found["wake_us"] == pytest.approx(math.log(GLITCH / (0.5 * LSB)), rel=0.05)
    assert found["bias_wake_us"] == pytest.approx(0.3 * math.log(100), rel=0.05)


def test_a_wrong_wake_is_a_count_error():
    found = sweep("quarter", lambda evaluation: ideal(evaluation) + (0.7 * LSB if evaluation.kind == "wake" else 0))
    assert found["count_errors"] == 1
    assert found["wake_error_lsb"] == pytest.approx(-0.7)


def test_half_bias_sweep_has_no_wake():
    found = sweep("half")
    assert "wake_us" not in found
    assert found["count_errors"] == 0


def test_low_rate_timing_is_stretched_by_four():
    quarter = lowrate_bench.sequences()["quarter"].evaluations[0]
    assert quarter.timing.period == pytest.approx(40e-6)
    assert quarter.t0 - quarter.start == pytest.approx(2e-6)
    assert quarter.fall - quarter.hold == pytest.approx(0.4e-6)
    assert quarter.settle - quarter.t0 == pytest.approx(8e-6)


def test_low_rate_power_takes_the_logic_at_its_rate():
    quarter = values(lowrate_bench.power(case("column_ngspice.log"), case("logic_modes_ngspice.log"),
                                         lowrate_bench.RUNS["quarter"][3]))
    half = values(lowrate_bench.power(case("column_ngspice.log"), case("logic_modes_ngspice.log"),
                                      lowrate_bench.RUNS["half"][3]))
    assert quarter["logic_power_uw"] == pytest.approx(0.03708)
    assert half["logic_power_uw"] == pytest.approx(0.03732)
    assert quarter["power_uw"] == pytest.approx(3.12364 + 0.03708)
