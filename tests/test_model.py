import math
import subprocess
from pathlib import Path

import pytest

import measure
import model_bench
import model_figures
import stimulus

ROOT = Path(__file__).resolve().parents[1]

CASES = ROOT / "tests" / "cases"
VDD = 1.2
LSB = VDD / 48
STEP = 1e-9


def case(name):
    return (CASES / name).read_text()


# LOGS

def test_clean_log_has_no_failure():
    assert model_figures.spice_failures(case("model_ngspice_clean.log")) == []


def test_stopped_transient_fails():
    failures = model_figures.spice_failures(case("model_ngspice_timestep.log"))
    assert len(failures) == 2
    assert "Timestep too small" in failures[0]


def test_an_initial_condition_on_no_node_fails():
    failures = model_figures.spice_failures(case("model_ngspice_ic_lost.log"))
    assert failures and "xarray.xrow0.q" in failures[0]


def test_noise_parts_are_read():
    found = model_figures.printed(case("model_noise.log"), model_bench.NOISE_PARTS)
    assert found["output_uv"] == pytest.approx(386.909)
    assert math.sqrt(found["eval_uv"] ** 2 + found["reset_uv"] ** 2 + found["ktc_uv"] ** 2) == pytest.approx(
        found["output_uv"], rel=1e-5)


@pytest.mark.parametrize("text", [case("model_noise_no_sum.log"), "output_uv = nan", "output_uv = 3.2e2x",
                                  "output_uv = 1\noutput_uv = 2", ""])
def test_missing_or_garbled_noise_fails(text):
    with pytest.raises(measure.MeasureError):
        model_figures.printed(text, ["output_uv"])


def test_model_holds_are_read():
    holds = model_figures.model_holds(case("model_vvp.log"))
    assert len(holds) == 18
    assert holds[("count", 0)] == pytest.approx(0.751336422)
    assert holds[("count", 16)] == pytest.approx(0.355805648)
    assert holds[("inject", 1)] == holds[("count", 1)]


def test_garbled_hold_fails():
    with pytest.raises(measure.MeasureError):
        model_figures.model_holds(case("model_vvp_garbled.log"))
    with pytest.raises(measure.MeasureError):
        model_figures.model_holds("hold count 3 100.0 0.5\nhold count 3 200.0 0.5\n")


# WAVEFORMS

def evaluation(count=16):
    return stimulus.Evaluation(start=0.0, rows=(), expected=count, kind="count")


def record(level, end=10e-6):
    times = [index * STEP for index in range(int(end / STEP) + 1)]
    return {"time": times, "v(vout)": [level(time) for time in times]}


def step_response(zero, step, slew, tau, t0, kick=0.0):
    """A falling step that slews and then settles with one pole, after a short kick upwards at t0."""
    linear_end = max(step - slew * tau, 0.0) / slew

    def level(time):
        elapsed = time - t0
        if elapsed <= 0:
            return zero
        if elapsed < linear_end:
            left = step - slew * elapsed
        elif linear_end:
            left = slew * tau * math.exp(-(elapsed - linear_end) / tau)
        else:
            left = step * math.exp(-elapsed / tau)
        return zero - step + left + (kick if elapsed <= 10e-9 else 0.0)
    return level


def test_slew_rate_of_a_known_step():
    columns = record(step_response(0.75, 0.4, 1e6, 50e-9, 0.5e-6, kick=0.05))
    assert model_figures.slew_rate(columns, evaluation(), 0.75) == pytest.approx(1e6, rel=1e-3)
    columns = record(step_response(0.75, 0.4, 0.5e6, 50e-9, 0.5e-6))
    assert model_figures.slew_rate(columns, evaluation(), 0.75) == pytest.approx(0.5e6, rel=1e-3)


def test_slew_rate_needs_a_falling_output():
    columns = record(step_response(0.35, -0.4, 1e6, 50e-9, 0.5e-6))
    with pytest.raises(measure.MeasureError):
        model_figures.slew_rate(columns, evaluation(), 0.35)


def test_settling_tau_of_a_small_step():
    columns = record(step_response(0.75, LSB, 1e6, 50e-9, 0.5e-6, kick=0.01))
    assert model_figures.settling_tau(columns, evaluation(1)) == pytest.approx(50e-9, rel=0.01)
    columns = record(step_response(0.75, LSB, 1e6, 100e-9, 0.5e-6))
    assert model_figures.settling_tau(columns, evaluation(1)) == pytest.approx(100e-9, rel=0.01)


def test_settling_tau_of_a_late_step():
    # the step comes 0.5 us late, and the fit must still find the tail's own time constant
    columns = record(step_response(0.75, LSB, 1e6, 50e-9, 1.0e-6))
    assert model_figures.settling_tau(columns, evaluation(1)) == pytest.approx(50e-9, rel=0.01)


def test_settling_tau_needs_a_step():
    columns = record(lambda time: 0.75)
    with pytest.raises(measure.MeasureError):
        model_figures.settling_tau(columns, evaluation(0))


def test_reset_tau_ignores_the_act_release():
    fall, tau = 8e-6, 200e-9

    def level(time):
        if time <= fall:
            return 0.35
        if 8.51e-6 < time < 8.53e-6:
            return 0.30
        return 0.75 - 0.4 * math.exp(-(time - fall) / tau)

    columns = record(level)
    assert model_figures.reset_tau(columns, evaluation(), fall, 0.75) == pytest.approx(tau, rel=0.01)


def test_reset_tau_fails_when_vout_never_returns():
    columns = record(lambda time: 0.35)
    with pytest.raises(measure.MeasureError):
        model_figures.reset_tau(columns, evaluation(), 8e-6, 0.75)


def test_crossing_direction():
    columns = record(lambda time: 0.5 + 0.1 * math.sin(2 * math.pi * time / 4e-6))
    rising = model_figures.first_crossing(columns, "v(vout)", 0.55, 0.0, 4e-6, False)
    falling = model_figures.first_crossing(columns, "v(vout)", 0.55, 0.0, 4e-6, True)
    assert rising == pytest.approx(4e-6 / 12, rel=1e-3)
    assert falling == pytest.approx(4e-6 * 5 / 12, rel=1e-3)


# PARAMETERS AND AGREEMENT

def test_gain_and_offset_keep_their_sign():
    gain, offset = model_figures.gain_and_offset(0.7513, 0.7513 - 16 * 0.99 * LSB, 0.75, VDD)
    assert gain == pytest.approx(0.99)
    assert offset == pytest.approx(1.3e-3)
    gain, offset = model_figures.gain_and_offset(0.747, 0.747 - 16 * 1.02 * LSB, 0.75, VDD)
    assert gain == pytest.approx(1.02)
    assert offset == pytest.approx(-3e-3)


def test_gain_needs_a_falling_output():
    with pytest.raises(measure.MeasureError):
        model_figures.gain_and_offset(0.35, 0.75, 0.75, VDD)


def holds(errors=None):
    levels = {("count", count): 0.75 - LSB * count + (errors or {}).get(count, 0.0) for count in range(17)}
    levels[("inject", 1)] = 0.75 - LSB
    return levels


@pytest.mark.parametrize("errors, expected", [({3: 1e-3, 11: -2e-3}, (-2e-3, 11)), ({3: 2e-3, 11: -1e-3}, (2e-3, 3))])
def test_agreement_takes_the_worst_count_either_way(errors, expected):
    largest, where, found = model_figures.agreement(holds(errors), holds())
    assert (largest, where[1]) == (pytest.approx(expected[0]), expected[1])
    assert found[("count", 5)] == pytest.approx(0.0, abs=1e-12)
    # the model reads high when its error is positive
    assert found[("count", 3)] == pytest.approx(errors[3])


def test_agreement_needs_every_count():
    short = holds()
    del short[("count", 9)]
    with pytest.raises(measure.MeasureError):
        model_figures.agreement(short, holds())
    with pytest.raises(measure.MeasureError):
        model_figures.agreement(holds(), short)
    extra = holds()
    extra[("inject", 2)] = 0.7
    with pytest.raises(measure.MeasureError):
        model_figures.agreement(extra, holds())


def test_agreement_of_logged_holds():
    with pytest.raises(measure.MeasureError):
        model_figures.agreement(model_figures.model_holds(case("model_vvp_missing_count.log")), holds())


# BENCH

def test_order_parameter_puts_the_first_row_lowest():
    order = [3] + [row for row in range(16) if row != 3]
    assert model_bench.order_parameter(order) == "64'hfedcba9876542103"
    with pytest.raises(model_bench.BenchError):
        model_bench.order_parameter([0] * 16)


def test_sequence_raises_rows_and_the_unit_at_t0():
    run = model_bench.sequence([0, 1, 16], inject=True)
    kinds = [(evaluation.kind, evaluation.expected) for evaluation in run.evaluations]
    assert kinds == [("count", 0), ("count", 1), ("count", 16), ("inject", 1)]
    first = stimulus.count_order()[0]
    assert run.evaluations[1].rows == (first,)
    unit = run.evaluations[3]
    assert run.timeline.changes["INJ"][1:] == [(pytest.approx(unit.t0), 1),
                                               (pytest.approx(unit.start + 8e-6 + 0.5e-6), 0)]
    text = model_bench.sources(run, 5e-9)
    assert text.count(".ic ") == 4 and "v(xarray.xrow15.q)=0.3" in text
    assert "xbuf_inj INJ INJ_SRC VACT 0 sg13g2_buf_1" in text
    assert "tstep=5n" in text


# MODEL IN ICARUS

MODEL = {"GAIN": 0.99, "OFFSET": 2e-3, "TAU": 50e-9, "SLEW": 1e6, "RESET_TAU": 100e-9, "NOISE_ON": 0,
         "VDD_LEVEL": VDD, "VCM_LEVEL": 0.75}


def model_run(tmp_path, **changes):
    parameters = {name: repr(value) for name, value in (MODEL | changes).items()}
    return model_figures.model_holds(model_bench.icarus(parameters, tmp_path))


def target(count, gain=0.99, offset=2e-3):
    return 0.75 + offset - count * gain * LSB


def test_model_settles_to_its_equation(tmp_path):
    found = model_run(tmp_path)
    for count in range(17):
        assert found[("count", count)] == pytest.approx(target(count), abs=1e-7)
    assert found[("inject", 1)] == pytest.approx(target(1), abs=1e-7)


def test_model_settles_from_t0_with_one_pole(tmp_path):
    # 7.4 us from t0 to the hold, so a slow pole leaves exp(-3.7) of each step
    found = model_run(tmp_path, TAU=2e-6)
    for count in (1, 8, 16):
        assert found[("count", count)] == pytest.approx(target(count) + count * 0.99 * LSB * math.exp(-3.7), abs=1e-7)


def test_model_slews_before_it_settles(tmp_path):
    found = model_run(tmp_path, SLEW=0.05e6)
    assert found[("count", 16)] == pytest.approx(target(16) + 16 * 0.99 * LSB - 0.05e6 * 7.4e-6, abs=1e-7)
    assert found[("count", 1)] == pytest.approx(target(1), abs=1e-7)


def test_model_noise_is_seeded_and_switchable(tmp_path):
    first = model_run(tmp_path, NOISE_ON=1, NOISE_RMS=1e-3, SEED=7)
    again = model_run(tmp_path, NOISE_ON=1, NOISE_RMS=1e-3, SEED=7)
    other = model_run(tmp_path, NOISE_ON=1, NOISE_RMS=1e-3, SEED=8)
    assert first == again and first != other
    draws = [first[("count", count)] - target(count) for count in range(17)]
    assert 0.5e-3 < math.sqrt(sum(draw ** 2 for draw in draws) / len(draws)) < 1.6e-3
    assert model_run(tmp_path, NOISE_ON=0, NOISE_RMS=1e-3)[("count", 9)] == pytest.approx(target(9), abs=1e-7)


def test_model_resets_and_drives_the_pin(tmp_path):
    files = [CASES / "model_reset_probe.sv", ROOT / "model" / "cim_column_model.sv", ROOT / "rtl" / "column_ctrl.sv"]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", tmp_path / "probe.vvp", *files], check=True)
    done = subprocess.run(["vvp", "-n", tmp_path / "probe.vvp"], capture_output=True, text=True, check=True)
    found = model_figures.printed(done.stdout, ["held", "reset", "pin_idle", "pin_vout", "unstored"])
    held = target(16, gain=1.0, offset=0.0)
    assert found["held"] == pytest.approx(held, abs=1e-7)
    # one reset time constant after EVAL falls
    assert found["reset"] == pytest.approx(0.75 - (0.75 - held) / math.e, abs=1e-6)
    assert found["pin_idle"] == 0.0
    assert found["pin_vout"] == pytest.approx(found["held"], abs=1e-12)
    # plates raised before EVAL rises move no charge
    assert found["unstored"] == pytest.approx(0.75 - 2 * LSB, abs=1e-7)


def test_sequence_sleeps_and_wakes_at_the_stretched_timing():
    run = model_bench.sequence([0, 1, 16], sleep=True, timing=stimulus.LOW_RATE, bias=stimulus.IBIAS / 4)
    wake = run.evaluations[-1]
    assert (wake.kind, wake.expected) == ("wake", 16)
    assert wake.start - run.wake == pytest.approx(40e-6)
    rises = [time for time, level in run.timeline.changes["PD"] if level]
    assert rises == [pytest.approx(run.evaluations[2].start + 40e-6)]
    text = model_bench.sources(run, 5e-9)
    assert "ibias=62.5n" in text
    assert "xinv_pd PD_N PD VBENCH 0 sg13g2_inv_1" in text


def test_model_parameters_take_each_bias_from_its_block_run():
    full = {"gain": 1.003, "offset": 1e-3, "vcm": 0.75, "tau": 50e-9, "slew": 0.9e6, "reset_tau": 0.2e-6, "wake": 1e-6}
    quarter = {"gain": 1.004, "offset": 2e-3, "vcm": 0.75, "tau": 0.2e-6, "slew": 0.22e6, "reset_tau": 0.8e-6,
               "wake": 4e-6}
    shifts = {"vrz_shift_mv": 457.0, "nb_shift_mv": 480.0}
    found = model_bench.model_parameters({"full": full, "quarter": quarter}, shifts, 0.46, 0.28, {"output_uv": 386.0},
                                         VDD, 0.75, stimulus.LOW_RATE, 0.25)
    assert (found["TAU"], found["TAU_QUARTER"]) == (50e-9, 0.2e-6)
    assert (found["WAKE"], found["WAKE_QUARTER"]) == (1e-6, 4e-6)
    assert (found["SLEW"], found["SLEW_QUARTER"]) == (0.9e6, 0.22e6)
    assert found["GAIN"] == 1.003 and found["BIAS_SCALE"] == 0.25
    assert found["EVAL_PERIOD"] == pytest.approx(40000.0) and found["ACT_DELAY"] == pytest.approx(2000.0)
