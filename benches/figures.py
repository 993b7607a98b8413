#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from measure import (MeasureError, count_misses, decode, drift, figure, inl, nominal_lsb, read_wrdata,  # noqa: E402
                     step_per_count, value_at, worst)
import array_bench  # noqa: E402
import stimulus  # noqa: E402
from stimulus import SEQUENCES  # noqa: E402


READ_LEAD = 20e-9  # VOUT is read this long before an ACT edge


def held(columns, evaluation):
    return value_at(columns, "v(hold)", evaluation.read)


def of_kind(evaluations, kind):
    return [evaluation for evaluation in evaluations if evaluation.kind == kind]


def count_sweep(columns, evaluations):
    """The count sweep's evaluations, their counts and their held levels; every count from 0 to 16 once."""
    sweep = of_kind(evaluations, "count")
    counts = [evaluation.expected for evaluation in sweep]
    if sorted(counts) != list(range(17)):
        raise MeasureError("the count sweep must read every count from 0 to 16 once")
    return sweep, counts, [held(columns, evaluation) for evaluation in sweep]


def column(columns, vdd, evaluations):
    lsb = nominal_lsb(vdd)
    sweep, counts, volts = count_sweep(columns, evaluations)
    zero, full = volts[counts.index(0)], volts[counts.index(16)]

    readback = of_kind(evaluations, "readback")
    weight_errors = sum(decode(held(columns, evaluation), zero, lsb) != evaluation.expected for evaluation in readback)

    settle = [abs(value_at(columns, "v(vout)", evaluation.settle) - value_at(columns, "v(vout)", evaluation.hold))
              for evaluation in sweep + readback]

    # VOUT's slope from the settling instant to the hold. At count 0 no plate moves and the open reset switch
    # holds nothing, so a slope there is a leak; at count 16 the switch holds 0.4 V.
    def slope(evaluation):
        return drift(columns, "v(vout)", evaluation.settle, evaluation.hold) * 1e-3

    early = of_kind(evaluations, "act_early")
    if len(early) != 1:
        raise MeasureError("one evaluation with the early ACT release is expected")

    return [
        figure("count_errors", len(count_misses(counts, volts, lsb))),
        figure("weight_errors", int(weight_errors)),
        figure("lsb_mv", step_per_count(counts, volts) * 1e3),
        figure("inl_lsb", inl(counts, volts)),
        figure("settle_mv", max(settle) * 1e3),
        figure("drift_mv_per_us", slope(sweep[counts.index(0)])),
        figure("drift16_mv_per_us", slope(sweep[counts.index(16)])),
        figure("zero_v", zero),
        figure("full_scale_v", full),
        figure("act_early_shift_mv", (held(columns, early[0]) - full) * 1e3),
    ]


def mismatch(columns, vdd, evaluations):
    counts = [evaluation.expected for evaluation in evaluations]
    if counts != [0, 8, 16]:
        raise MeasureError(f"counts 0, 8 and 16 are expected, not {counts}")
    volts = [held(columns, evaluation) for evaluation in evaluations]
    reference = value_at(columns, "v(vcm)", evaluations[0].read)
    gain = step_per_count(counts, volts) / nominal_lsb(vdd)
    return [
        figure("offset_mv", (volts[0] - reference) * 1e3),
        figure("inl_lsb", inl(counts, volts)),
        figure("gain_error_pct", (gain - 1) * 100),
    ]


MUX_STEPS = {"mux_vcm": ("v(vcm)", "v(vcm)"),
             "mux_vrz": ("v(xdut.xmux.frz)", "v(xdut.vrz)"),
             "mux_nb": ("v(xdut.xmux.fnb)", "v(xdut.nb)")}


def testmode(normal_run, test_run, vdd):
    """The test run at TPIN against the normal-mode counts. Each run is its record and its evaluations; the
    normal-mode run is a deck of its own beside the test run."""
    lsb = nominal_lsb(vdd)
    normal_columns, normal_evaluations = normal_run
    columns, evaluations = test_run

    def pin(evaluation):
        return value_at(columns, "v(tpin)", evaluation.hold)

    def one(kind):
        found = of_kind(evaluations, kind)
        if len(found) != 1:
            raise MeasureError(f"one {kind} evaluation is expected, not {len(found)}")
        return found[0]

    normal = {evaluation.expected: held(normal_columns, evaluation)
              for evaluation in of_kind(normal_evaluations, "count")}
    tester = {evaluation.expected: pin(evaluation) for evaluation in of_kind(evaluations, "test")}
    if sorted(normal) != list(range(17)) or sorted(tester) != list(range(17)):
        raise MeasureError("counts 0 to 16 in each mode are expected")
    errors = [(tester[count] - normal[count]) / lsb for count in range(17)]

    # The followers' outputs are the mux's own inputs; their shift from the bias node is printed apart.
    mux_errors, shifts = [], {}
    for kind, (source, node) in MUX_STEPS.items():
        evaluation = one(kind)
        mux_errors.append(pin(evaluation) - value_at(columns, source, evaluation.hold))
        shifts[kind] = pin(evaluation) - value_at(columns, node, evaluation.hold)

    injection = one("injection")
    done_errors = sum(value_at(columns, "v(tdone)", evaluation.hold) > vdd / 2 for evaluation in evaluations)
    done_errors += value_at(columns, "v(tdone)", columns["time"][-1]) < vdd / 2

    return [
        figure("error_lsb", abs(worst(errors))),
        figure("error_signed_lsb", worst(errors)),
        figure("injection_lsb", (tester[0] - pin(injection)) / lsb),
        figure("mux_error_mv", abs(worst(mux_errors)) * 1e3),
        figure("vrz_shift_mv", shifts["mux_vrz"] * 1e3),
        figure("nb_shift_mv", shifts["mux_nb"] * 1e3),
        figure("recovery_lsb", abs(pin(one("recovery")) - normal[16]) / lsb),
        figure("done_errors", int(done_errors)),
    ]


def logic_spice(columns, vdd, evaluations):
    zero_runs = of_kind(evaluations, "count")
    if [evaluation.expected for evaluation in zero_runs] != [0]:
        raise MeasureError("one evaluation with no activation is expected as the count-0 reference")
    zero = held(columns, zero_runs[0])
    readback = of_kind(evaluations, "readback")
    if {(evaluation.rows, evaluation.expected) for evaluation in readback} != {
            ((row,), value) for row in stimulus.LOGIC_SPICE_ROWS for value in (0, 1)}:
        raise MeasureError("each row must be read back once holding each value")
    weight_errors = sum(decode(held(columns, evaluation), zero, nominal_lsb(vdd)) != evaluation.expected
                        for evaluation in readback)
    return [figure("weight_errors", int(weight_errors)), figure("zero_v", zero)]


def macro(columns, vdd, evaluations):
    counts = {evaluation.expected: evaluation for evaluation in of_kind(evaluations, "count")}
    coupling = of_kind(evaluations, "coupling")
    if sorted(counts) != [0, 16] or len(of_kind(evaluations, "count")) != 2 or len(coupling) != 1:
        raise MeasureError("counts 0 and 16 and one evaluation of zero weights under ACT are expected")
    zero, full = held(columns, counts[0]), held(columns, counts[16])
    step = step_per_count([0, 16], [zero, full])
    if step <= 0:
        raise MeasureError("VOUT does not fall from count 0 to count 16")
    vcm = value_at(columns, "v(vcm)", counts[0].read)

    # Each row's ACT edge moves VOUT by its charge on COL; VOUT is read just before that edge and just before the
    # next one (the hold after the last).
    turn = coupling[0]
    if turn.stagger <= 0 or len(turn.rows) < 2:
        raise MeasureError("the coupling evaluation must raise its ACT lines one at a time")
    readings = [turn.edge(index) - READ_LEAD for index in range(len(turn.rows))] + [turn.hold]
    levels = [value_at(columns, "v(vout)", time) for time in readings]
    charges = [(before - after) / step for before, after in zip(levels, levels[1:])]
    return [
        figure("step_mv", step * 1e3),
        figure("step_error_pct", (step / nominal_lsb(vdd) - 1) * 100),
        figure("zero_mv", (zero - vcm) * 1e3),
        figure("coupling_lsb", worst(charges)),
        figure("coupling_row", turn.rows[charges.index(worst(charges))]),
        figure("coupling_all_lsb", (levels[0] - levels[-1]) / step),
    ]


def array(columns, vdd, edges):
    return array_bench.figures(columns, vdd, edges)


# The post scripts of the deck benches, each with the events it reads; the column and testmode commands call
# column(), logic_spice() and testmode() themselves.
BENCHES = {"mismatch": mismatch, "array": array, "macro": macro}
EVENTS = {"array": lambda: array_bench.schedule()[1]}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: figures.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        events = EVENTS[bench]() if bench in EVENTS else SEQUENCES[bench]().evaluations
        lines = BENCHES[bench](read_wrdata(folder / f"{bench}.dat"), vdd, events)
    except KeyError:
        print("figures: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    except (MeasureError, ValueError) as error:
        print(f"figures: {bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
