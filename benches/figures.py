#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from measure import (MeasureError, count_misses, decode, figure, inl, nominal_lsb, read_wrdata,  # noqa: E402
                     step_per_count, value_at, worst)
from stimulus import SEQUENCES  # noqa: E402


def held(columns, evaluation):
    return value_at(columns, "v(hold)", evaluation.read)


def of_kind(evaluations, kind):
    return [evaluation for evaluation in evaluations if evaluation.kind == kind]


def column(columns, vdd, evaluations):
    lsb = nominal_lsb(vdd)
    sweep = of_kind(evaluations, "count")
    counts = [evaluation.expected for evaluation in sweep]
    volts = [held(columns, evaluation) for evaluation in sweep]
    if sorted(counts) != list(range(17)):
        raise MeasureError("the count sweep must read every count from 0 to 16 once")
    zero, full = volts[counts.index(0)], volts[counts.index(16)]

    readback = of_kind(evaluations, "readback")
    weight_errors = sum(decode(held(columns, evaluation), zero, lsb) != evaluation.expected for evaluation in readback)

    settle = [abs(value_at(columns, "v(vout)", evaluation.settle) - value_at(columns, "v(vout)", evaluation.hold))
              for evaluation in sweep + readback]

    early = of_kind(evaluations, "act_early")
    if len(early) != 1:
        raise MeasureError("one evaluation with the early ACT release is expected")

    return [
        figure("count_errors", len(count_misses(counts, volts, lsb))),
        figure("weight_errors", int(weight_errors)),
        figure("lsb_mv", step_per_count(counts, volts) * 1e3),
        figure("inl_lsb", inl(counts, volts)),
        figure("settle_mv", max(settle) * 1e3),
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


def testmode(columns, vdd, evaluations):
    lsb = nominal_lsb(vdd)
    normal = {evaluation.expected: held(columns, evaluation) for evaluation in of_kind(evaluations, "count")}
    tester = {evaluation.expected: value_at(columns, "v(tpin)", evaluation.hold) for evaluation in of_kind(evaluations, "test")}
    recovery = [held(columns, evaluation) for evaluation in of_kind(evaluations, "recovery")]
    if sorted(normal) != list(range(17)) or sorted(tester) != list(range(17)) or len(recovery) != 1:
        raise MeasureError("counts 0 to 16 in each mode and one recovery evaluation are expected")
    errors = [(tester[count] - normal[count]) / lsb for count in range(17)]
    return [
        figure("error_lsb", abs(worst(errors))),
        figure("error_signed_lsb", worst(errors)),
        figure("recovery_lsb", abs(recovery[0] - normal[16]) / lsb),
    ]


BENCHES = {"column": column, "mismatch": mismatch, "testmode": testmode}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: figures.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        lines = BENCHES[bench](read_wrdata(folder / f"{bench}.dat"), vdd, SEQUENCES[bench]().evaluations)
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
