from pathlib import Path

import pytest

import figures
import measure
import stimulus

ROOT = Path(__file__).resolve().parents[1]

CASES = ROOT / "tests" / "cases"
VDD = 1.2
LSB = VDD / 48


# WAVEFORM FILES

def test_reads_named_columns():
    columns = measure.read_wrdata(CASES / "wrdata_short.dat")
    assert list(columns) == ["time", "v(hold)", "v(vout)"]
    assert columns["v(vout)"] == [0.75, 0.6, 0.5]


@pytest.mark.parametrize("name", ["wrdata_cut_row.dat", "wrdata_nan.dat", "wrdata_error.dat",
                                  "wrdata_time_backwards.dat", "no_such_file.dat"])
def test_bad_files_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name)


def test_interpolates_between_rows():
    columns = measure.read_wrdata(CASES / "wrdata_short.dat")
    assert measure.value_at(columns, "v(vout)", 1.5e-6) == pytest.approx(0.55)
    assert measure.value_at(columns, "v(hold)", 0.25e-6) == pytest.approx(0.7375)


def test_outside_the_run_or_unknown_vector_fails():
    columns = measure.read_wrdata(CASES / "wrdata_short.dat")
    with pytest.raises(measure.MeasureError):
        measure.value_at(columns, "v(vout)", 2.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.value_at(columns, "v(tpin)", 1e-6)


def test_drift_of_a_known_ramp_keeps_its_sign():
    columns = {"time": [0.0, 1e-6, 2e-6], "v(vout)": [0.75, 0.7502, 0.7504]}
    assert measure.drift(columns, "v(vout)", 0.5e-6, 1.5e-6) == pytest.approx(200.0)
    columns["v(vout)"].reverse()
    assert measure.drift(columns, "v(vout)", 0.5e-6, 1.5e-6) == pytest.approx(-200.0)


def test_drift_needs_a_window_inside_the_run():
    columns = {"time": [0.0, 1e-6], "v(vout)": [0.75, 0.75]}
    with pytest.raises(measure.MeasureError):
        measure.drift(columns, "v(vout)", 0.8e-6, 0.2e-6)
    with pytest.raises(measure.MeasureError):
        measure.drift(columns, "v(vout)", 0.5e-6, 1.5e-6)


# TRANSFER FIGURES

def ideal(counts, step=LSB, zero=0.75):
    return [zero - step * count for count in counts]


def test_step_is_positive_for_a_falling_output():
    counts = list(range(17))
    assert measure.step_per_count(counts, ideal(counts)) == pytest.approx(0.025)
    assert measure.step_per_count(counts, ideal(counts, step=-LSB)) == pytest.approx(-0.025)


def test_inl_of_a_single_bent_point():
    counts = list(range(17))
    volts = ideal(counts)
    volts[8] -= 0.5 * LSB
    # the best-fit line moves by 1/17 of the bend at that count, and the slope does not change
    assert measure.inl(counts, volts) == pytest.approx(0.5 * 16 / 17, rel=1e-6)
    assert measure.inl(counts, ideal(counts)) == pytest.approx(0, abs=1e-9)


def test_inl_needs_two_counts():
    with pytest.raises(measure.MeasureError):
        measure.inl([3, 3], [0.5, 0.6])


def test_inl_residuals_of_a_single_bent_point():
    counts = list(range(17))
    volts = ideal(counts)
    volts[8] -= 0.5 * LSB
    residuals = measure.inl_residuals(counts, volts)
    assert residuals[8] == pytest.approx(0.5 * 16 / 17, rel=1e-6)
    assert residuals[0] == pytest.approx(-0.5 / 17, rel=1e-6)
    assert sum(residuals) == pytest.approx(0, abs=1e-9)
    assert max(map(abs, residuals)) == pytest.approx(measure.inl(counts, volts))


def test_count_misses_use_half_a_step():
    counts = list(range(17))
    volts = ideal(counts)
    volts[5] -= 0.6 * LSB
    volts[9] += 0.4 * LSB
    assert measure.count_misses(counts, volts, LSB) == [5]
    volts[12] += 0.6 * LSB
    assert measure.count_misses(counts, volts, LSB) == [5, 12]


def test_count_misses_need_count_zero():
    with pytest.raises(measure.MeasureError):
        measure.count_misses([1, 2], [0.7, 0.68], LSB)


def test_decode_rounds_to_the_nearest_count():
    assert measure.decode(0.75 - 3.4 * LSB, 0.75, LSB) == 3
    assert measure.decode(0.75 - 3.6 * LSB, 0.75, LSB) == 4
    assert measure.decode(0.75 + LSB, 0.75, LSB) == -1


@pytest.mark.parametrize("values", [[0.2, -0.7, 0.5], [0.5, -0.7, 0.2], [-0.7, 0.5, 0.2]])
def test_worst_keeps_the_sign_in_any_order(values):
    assert measure.worst(values) == -0.7


def test_figure_refuses_a_non_number():
    with pytest.raises(measure.MeasureError):
        measure.figure("lsb_mv", float("nan"))


# BENCH FIGURES FROM SYNTHETIC WAVEFORMS

def waveform(evaluations, hold, vout=None, tpin=None, vcm=0.75, extra=None):
    """A piecewise-constant record that holds each evaluation's levels around its sampling moments."""
    extra = extra or {}
    columns = {"time": [], "v(hold)": [], "v(vout)": [], "v(tpin)": [], "v(vcm)": []}
    columns.update({name: [] for name in extra})
    for evaluation in evaluations:
        level = hold(evaluation)
        settle = vout(evaluation) if vout else level
        pin = tpin(evaluation) if tpin else level
        for time, out in ((evaluation.start, level), (evaluation.settle, settle), (evaluation.hold, level),
                          (evaluation.read, level)):
            columns["time"].append(time)
            columns["v(hold)"].append(level)
            columns["v(vout)"].append(out)
            columns["v(tpin)"].append(pin)
            columns["v(vcm)"].append(vcm)
            for name, level_of in extra.items():
                columns[name].append(level_of(evaluation))
    return columns


def values(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_column_figures_of_an_ideal_column():
    sequence = stimulus.column_sequence()
    pattern = stimulus.weight_pattern()
    columns = waveform(sequence.evaluations, lambda evaluation: 0.75 - LSB * evaluation.expected)
    found = values(figures.column(columns, VDD, sequence.evaluations))
    assert found["count_errors"] == 0
    assert found["weight_errors"] == 0
    assert found["lsb_mv"] == pytest.approx(25.0)
    assert found["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["settle_mv"] == pytest.approx(0, abs=1e-9)
    assert found["act_early_shift_mv"] == pytest.approx(0, abs=1e-9)
    assert sum(pattern) not in (0, 16)


def test_column_figures_catch_a_lost_weight_and_slow_settling():
    sequence = stimulus.column_sequence()
    lost = next(evaluation for evaluation in sequence.evaluations if evaluation.kind == "readback" and evaluation.expected == 1)

    def level(evaluation):
        return 0.75 - LSB * (0 if evaluation is lost else evaluation.expected)

    def late(evaluation):
        return level(evaluation) + (0.003 if evaluation.expected == 16 else 0.0)

    columns = waveform(sequence.evaluations, level, vout=late)
    found = values(figures.column(columns, VDD, sequence.evaluations))
    assert found["weight_errors"] == 1
    assert found["settle_mv"] == pytest.approx(3.0)
    assert found["count_errors"] == 0


@pytest.mark.parametrize("zero_rise, full_rise", [(0.054e-3, -3e-3), (-3e-3, 0.054e-3)])
def test_column_drift_is_read_at_count_0_and_16_apart(zero_rise, full_rise):
    sequence = stimulus.column_sequence()
    rises = {0: zero_rise, 16: full_rise}

    def level(evaluation):
        return 0.75 - LSB * evaluation.expected

    def earlier(evaluation):
        # VOUT at the settling instant, below its held level when it rises through the window
        return level(evaluation) - (rises.get(evaluation.expected, 0.0) if evaluation.kind == "count" else 0.0)

    found = values(figures.column(waveform(sequence.evaluations, level, vout=earlier), VDD, sequence.evaluations))
    window = 5.4
    assert found["drift_mv_per_us"] == pytest.approx(zero_rise * 1e3 / window)
    assert found["drift16_mv_per_us"] == pytest.approx(full_rise * 1e3 / window)
    assert found["settle_mv"] == pytest.approx(3.0)


def test_column_figures_catch_a_halved_gain():
    sequence = stimulus.column_sequence()
    columns = waveform(sequence.evaluations, lambda evaluation: 0.75 - 0.5 * LSB * evaluation.expected)
    found = values(figures.column(columns, VDD, sequence.evaluations))
    assert found["lsb_mv"] == pytest.approx(12.5)
    assert found["count_errors"] >= 15


def test_mismatch_offset_is_signed():
    sequence = stimulus.mismatch_sequence()
    columns = waveform(sequence.evaluations, lambda evaluation: 0.746 - 1.02 * LSB * evaluation.expected)
    found = values(figures.mismatch(columns, VDD, sequence.evaluations))
    assert found["offset_mv"] == pytest.approx(-4.0)
    assert found["gain_error_pct"] == pytest.approx(2.0)
    assert found["inl_lsb"] == pytest.approx(0, abs=1e-9)


# A test run that the sequencer gets right: followers 0.45 V above VRZ (0.35 V) and NB (0.55 V),
# TDONE rising after the injection's hold.
FOLLOWERS = {"v(xdut.vrz)": 0.35, "v(xdut.nb)": 0.55, "v(xdut.xmux.frz)": 0.80, "v(xdut.xmux.fnb)": 1.00}
PIN_OF_STEP = {"mux_vcm": 0.75, "mux_vrz": 0.80, "mux_nb": 1.00}


def sequencer_record(sequence, pin_errors=None, step_errors=None, injected=1.0, done=None):
    pin_errors, step_errors = pin_errors or {}, step_errors or {}
    last = sequence.evaluations[-1]

    def level(evaluation):
        return 0.75 - LSB * evaluation.expected

    def pin(evaluation):
        if evaluation.kind in PIN_OF_STEP:
            return PIN_OF_STEP[evaluation.kind] + step_errors.get(evaluation.kind, 0.0)
        if evaluation.kind == "injection":
            return 0.75 - LSB * injected
        return level(evaluation) - LSB * pin_errors.get(evaluation.expected, 0.0)

    extra = {name: (lambda evaluation, value=value: value) for name, value in FOLLOWERS.items()}
    extra["v(tdone)"] = done or (lambda evaluation: 0.0)
    columns = waveform(sequence.evaluations, level, tpin=pin, extra=extra)
    if done is None:
        # TDONE rises once the injection evaluation has ended
        columns["time"].append(last.read + 1e-6)
        for name in columns:
            if name != "time":
                columns[name].append(VDD if name == "v(tdone)" else columns[name][-1])
    return columns


def normal_run(shift=None):
    """The normal-mode deck's record, every count on its ideal step unless shifted (in LSB, upward)."""
    sequence = stimulus.testmode_normal_sequence()
    shift = shift or {}
    record = waveform(sequence.evaluations,
                      lambda evaluation: 0.75 - LSB * evaluation.expected + LSB * shift.get(evaluation.expected, 0.0))
    return record, sequence.evaluations


def judge(columns, evaluations, normal=None):
    return figures.testmode(normal or normal_run(), (columns, evaluations), VDD)


@pytest.mark.parametrize("errors", [{3: 0.3, 11: -0.45}, {3: 0.45, 11: -0.3}])
def test_testmode_takes_the_worst_count_either_way(errors):
    sequence = stimulus.testmode_sequence()
    found = values(judge(sequencer_record(sequence, pin_errors=errors), sequence.evaluations))
    assert found["error_lsb"] == pytest.approx(0.45)
    # the pin reads low when the count reads high
    assert found["error_signed_lsb"] == pytest.approx(-0.45 if errors[3] > 0.4 else 0.45)
    assert found["recovery_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["done_errors"] == 0


@pytest.mark.parametrize("injected", [1.0, 2.0, 0.0])
def test_testmode_injection_counts_in_lsb_below_count_zero(injected):
    sequence = stimulus.testmode_sequence()
    found = values(judge(sequencer_record(sequence, injected=injected), sequence.evaluations))
    assert found["injection_lsb"] == pytest.approx(injected)


@pytest.mark.parametrize("step_errors", [{"mux_vrz": 0.003, "mux_nb": -0.005}, {"mux_vrz": -0.005, "mux_nb": 0.003}])
def test_testmode_mux_error_against_the_follower_either_way(step_errors):
    sequence = stimulus.testmode_sequence()
    found = values(judge(sequencer_record(sequence, step_errors=step_errors), sequence.evaluations))
    assert found["mux_error_mv"] == pytest.approx(5.0)
    assert found["vrz_shift_mv"] == pytest.approx(450 + step_errors["mux_vrz"] * 1e3)
    assert found["nb_shift_mv"] == pytest.approx(450 + step_errors["mux_nb"] * 1e3)


def test_testmode_misdecoded_mux_reads_another_node():
    sequence = stimulus.testmode_sequence()
    # NB's follower on the pin in the VRZ step
    found = values(judge(sequencer_record(sequence, step_errors={"mux_vrz": 0.2}), sequence.evaluations))
    assert found["mux_error_mv"] == pytest.approx(200.0)


def test_testmode_recovery_against_normal_count_16():
    sequence = stimulus.testmode_sequence()
    columns = sequencer_record(sequence)
    recovery = next(evaluation for evaluation in sequence.evaluations if evaluation.kind == "recovery")
    for row, time in enumerate(columns["time"]):
        if recovery.start <= time <= recovery.read:
            columns["v(tpin)"][row] += 0.3 * LSB
    assert values(judge(columns, sequence.evaluations))["recovery_lsb"] == pytest.approx(0.3)


def test_testmode_done_late_or_early_counts():
    sequence = stimulus.testmode_sequence()
    never = sequencer_record(sequence, done=lambda evaluation: 0.0)
    assert values(judge(never, sequence.evaluations))["done_errors"] == 1
    always = sequencer_record(sequence, done=lambda evaluation: VDD)
    assert values(judge(always, sequence.evaluations))["done_errors"] == len(sequence.evaluations)


def test_testmode_without_the_injection_fails():
    sequence = stimulus.testmode_sequence()
    columns = sequencer_record(sequence)
    evaluations = [evaluation for evaluation in sequence.evaluations if evaluation.kind != "injection"]
    with pytest.raises(measure.MeasureError):
        judge(columns, evaluations)


def test_testmode_judges_against_the_normal_run():
    # the normal run's count 16 reads 0.2 LSB high: the test-mode count 16 and the recovery both differ by that
    sequence = stimulus.testmode_sequence()
    found = values(judge(sequencer_record(sequence), sequence.evaluations, normal=normal_run({16: 0.2})))
    assert found["recovery_lsb"] == pytest.approx(0.2)
    assert found["error_signed_lsb"] == pytest.approx(-0.2)


def test_testmode_without_a_normal_count_fails():
    sequence = stimulus.testmode_sequence()
    record, evaluations = normal_run()
    with pytest.raises(measure.MeasureError):
        judge(sequencer_record(sequence), sequence.evaluations, normal=(record, evaluations[:-1]))


def logic_record(sequence, lost=None):
    def level(evaluation):
        return 0.75 - LSB * (0 if evaluation is lost else evaluation.expected)

    return waveform(sequence.evaluations, level)


def test_logic_spice_reads_each_row_holding_each_value():
    sequence = stimulus.logic_spice_sequence()
    found = values(figures.logic_spice(logic_record(sequence), VDD, sequence.evaluations))
    assert found == {"weight_errors": 0, "zero_v": pytest.approx(0.75)}


def test_logic_spice_counts_a_lost_write():
    sequence = stimulus.logic_spice_sequence()
    lost = next(evaluation for evaluation in sequence.evaluations if evaluation.expected == 1)
    found = values(figures.logic_spice(logic_record(sequence, lost), VDD, sequence.evaluations))
    assert found["weight_errors"] == 1


def test_logic_spice_needs_every_read():
    sequence = stimulus.logic_spice_sequence()
    with pytest.raises(measure.MeasureError):
        figures.logic_spice(logic_record(sequence), VDD, sequence.evaluations[:-1])


def macro_record(sequence, step=LSB, zero=0.75, vcm=0.75, charges=None):
    """Counts 0 and 16 held flat, and VOUT stepping down by each row's charge at its ACT edge in the coupling run."""
    charges = charges or [0.0] * 16
    columns = {"time": [], "v(hold)": [], "v(vout)": [], "v(vcm)": []}

    def point(time, out, hold):
        columns["time"].append(time)
        columns["v(vout)"].append(out)
        columns["v(hold)"].append(hold)
        columns["v(vcm)"].append(vcm)

    for evaluation in sequence.evaluations:
        if evaluation.kind == "coupling":
            final = zero - step * sum(charges)
            point(evaluation.start, zero, zero)
            for index in range(len(evaluation.rows)):
                level = zero - step * sum(charges[:index])
                point(evaluation.edge(index) - 1e-9, level, zero)
                point(evaluation.edge(index), zero - step * sum(charges[:index + 1]), zero)
            point(evaluation.hold, final, final)
            point(evaluation.read, final, final)
        else:
            level = zero - step * evaluation.expected
            for time in (evaluation.start, evaluation.hold, evaluation.read):
                point(time, level, level)
    return columns


def test_macro_step_offset_and_coupling_of_a_known_column():
    sequence = stimulus.macro_sequence()
    charges = [0.003] * 16
    found = values(figures.macro(macro_record(sequence, step=0.0255, zero=0.7425, charges=charges), VDD,
                                 sequence.evaluations))
    assert found["step_mv"] == pytest.approx(25.5)
    assert found["step_error_pct"] == pytest.approx(2.0)
    assert found["zero_mv"] == pytest.approx(-7.5)
    assert found["coupling_lsb"] == pytest.approx(0.003)
    assert found["coupling_all_lsb"] == pytest.approx(0.048)


@pytest.mark.parametrize("row, charge", [(3, 0.02), (12, -0.02)])
def test_macro_coupling_finds_the_worst_row_with_its_sign(row, charge):
    sequence = stimulus.macro_sequence()
    charges = [0.004] * 16
    charges[row] = charge
    found = values(figures.macro(macro_record(sequence, charges=charges), VDD, sequence.evaluations))
    assert found["coupling_lsb"] == pytest.approx(charge)
    assert found["coupling_row"] == row


def test_macro_needs_both_counts_staggered_edges_and_a_falling_output():
    sequence = stimulus.macro_sequence()
    with pytest.raises(measure.MeasureError):
        figures.macro(macro_record(sequence), VDD, sequence.evaluations[:-1])
    with pytest.raises(measure.MeasureError):
        figures.macro(macro_record(sequence, step=-LSB), VDD, sequence.evaluations)
    together = stimulus.Sequence(start=6e-6)
    together.evaluate([], 0, "count")
    together.evaluate(list(range(16)), 0, "coupling")
    together.evaluate(list(range(16)), 16, "count")
    with pytest.raises(measure.MeasureError):
        figures.macro(macro_record(together), VDD, together.evaluations)


def test_staggered_edges_must_end_before_the_hold():
    with pytest.raises(ValueError):
        stimulus.Sequence(start=6e-6).evaluate(list(range(16)), 0, "coupling", stagger=0.5e-6)


def test_main_fails_without_its_inputs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert figures.main(["mismatch"]) == 1
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert figures.main(["mismatch"]) == 1
    assert figures.main(["testmode"]) == 2
    assert figures.main(["nobench"]) == 2
    assert figures.main(["column"]) == 2


# STIMULUS

def test_evaluation_timing_follows_the_hold_order():
    for evaluation in stimulus.column_sequence().evaluations:
        assert evaluation.t0 - evaluation.start == pytest.approx(0.5e-6)
        assert evaluation.start + 8e-6 - evaluation.hold == pytest.approx(0.1e-6)
        assert evaluation.hold < evaluation.start + 8e-6 < evaluation.read < evaluation.start + 8e-6 + evaluation.act_release



@pytest.mark.parametrize("bench", ["column", "logic_spice"])
def test_power_cycles_are_whole_evaluations_with_clk_idle(bench):
    sequence = stimulus.SEQUENCES[bench]()
    cycles = sequence.power_cycles
    assert len(cycles) >= 2
    assert all(later.start - earlier.start == pytest.approx(10e-6) for earlier, later in zip(cycles, cycles[1:]))
    start, end = cycles[0].start, cycles[-1].start + 10e-6
    assert not [time for time, _ in sequence.timeline.changes["CLK"] if start <= time <= end]
    assert [time for time, _ in sequence.timeline.changes["EVAL"] if start <= time < end]


def test_benches_that_draw_no_power_have_no_window():
    for bench in ("testmode", "mismatch"):
        assert "power_from" not in stimulus.sources(bench)
