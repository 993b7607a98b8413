#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import stimulus  # noqa: E402
from crossings_figures import mux  # noqa: E402
from measure import MeasureError, figure, read_wrdata, value_at  # noqa: E402
from model_figures import (agreement, gain_and_offset, model_holds, printed, reset_tau, settling_tau,  # noqa: E402
                           slew_rate)
from spice_run import BenchError, environment_of, ngspice, run  # noqa: E402

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
MODEL_FILES = [ROOT / "model" / "cim_column_model_tb.sv", ROOT / "model" / "cim_column_model.sv", ROOT / "rtl" / "column_ctrl.sv"]
NOISE_PARTS = ["eval_uv", "reset_uv", "ktc_uv", "output_uv"]


# STIMULUS

def sequence(counts, inject=False):
    """Evaluations of the given counts in the column bench's row order, and one of the injection unit alone."""
    run = stimulus.Sequence(start=6e-6)
    run.timeline = stimulus.Timeline(stimulus.BENCH_INPUTS + stimulus.ACT_LINES + ["SAMPLE", "INJ"])
    order = stimulus.count_order()
    for count in counts:
        run.evaluate(order[:count], count, "count")
    if inject:
        evaluation = run.evaluate([], 1, "inject")
        run.timeline.set("INJ", evaluation.t0, 1)
        run.timeline.set("INJ", evaluation.start + stimulus.EVAL_HIGH + evaluation.act_release, 0)
    return run


def sources(run, step):
    line = run.timeline
    lines = []
    for signal in ["EVAL", *stimulus.ACT_LINES, "INJ", "SAMPLE"]:
        supply = "VBENCH" if signal in ("EVAL", "SAMPLE") else "VACT"
        lines.append(f"v_{signal.lower()} {signal}_SRC 0 pwl({line.pwl(signal)})")
        lines.append(f"xbuf_{signal.lower()} {signal} {signal}_SRC {supply} 0 sg13g2_buf_1")
    lines += ["xinv_sample SAMPLE_N SAMPLE VBENCH 0 sg13g2_inv_1", "xinv_eval EVAL_N EVAL VBENCH 0 sg13g2_inv_1"]

    # Every cell powers up holding a one.
    nudges = [f"v(xarray.xrow{row}.q)={stimulus.NUDGE}" for row in range(stimulus.ROWS)]
    lines += [".ic " + " ".join(nudges[start:start + 4]) for start in range(0, stimulus.ROWS, 4)]
    lines.append(f".param tstop={(run.now + 1e-6) * 1e6:.6g}u ramp={stimulus.RAMP * 1e6:.6g}u tstep={step * 1e9:.6g}n")
    return "\n".join(lines) + "\n"


def order_parameter(order):
    """The row order as the model bench's ORDER, one hex digit a row, the first row in the lowest digit."""
    if sorted(order) != list(range(stimulus.ROWS)):
        raise BenchError(f"the row order must hold every row once, not {order}")
    return "64'h" + "".join(f"{row:x}" for row in reversed(order))


# SIMULATORS

def transistor_run(name, counts, inject, step, folder, environment):
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    evaluations = sequence(counts, inject)
    (place / "model_stimulus.inc").write_text(sources(evaluations, step))
    ngspice(BENCHES / "model_column.sp", place, environment)
    return read_wrdata(place / "model_column.dat"), evaluations.evaluations


def icarus(parameters, folder):
    place = folder / "model"
    place.mkdir(parents=True, exist_ok=True)
    top = "cim_column_model_tb"
    overrides = [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", "model.vvp", *overrides, *map(str, MODEL_FILES)], place,
        "iverilog.log")
    return run(["vvp", "-n", "model.vvp"], place, "vvp.log")


# FIGURES

def main():
    environment = os.environ
    try:
        folder, vdd = environment_of(environment)
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    try:
        # The four transistor runs depend on none of each other, so they run side by side: the block run, the mux
        # levels, the noise estimate and the transistor column that the model must match.
        with ThreadPoolExecutor(max_workers=4) as pool:
            block_run = pool.submit(transistor_run, "block", [0, 1, 16], False, 5e-9, folder, environment)
            mux_run = pool.submit(ngspice, BENCHES / "mux.sp", folder / "mux", environment)
            noise_run = pool.submit(ngspice, BENCHES / "noise.sp", folder / "noise", environment)
            column_run = pool.submit(transistor_run, "column", list(range(17)), True, 50e-9, folder, environment)
            (columns, evaluations), (column_columns, column_evaluations) = block_run.result(), column_run.result()
            mux_run.result()
            noise = printed(noise_run.result(), NOISE_PARTS)

        # GAIN, OFFSET AND SETTLING
        # Count 1 is a step small enough to settle linearly, count 16 slews.
        zero_run, small, large = evaluations
        zero = value_at(columns, "v(hold)", zero_run.read)
        full = value_at(columns, "v(hold)", large.read)
        vcm = value_at(columns, "v(vcm)", zero_run.hold)
        gain, offset = gain_and_offset(zero, full, vcm, vdd)
        tau = settling_tau(columns, small)
        slew = slew_rate(columns, large, value_at(columns, "v(vout)", large.t0))
        fall = large.start + stimulus.EVAL_HIGH
        return_tau = reset_tau(columns, large, fall, zero)

        # MUX LEVELS
        mux_columns = read_wrdata(folder / "mux" / "mux.dat")
        shifts = printed("\n".join(mux(mux_columns, vdd)), ["vrz_shift_mv", "nb_shift_mv"])
        end = mux_columns["time"][-1]
        vrz, nb = value_at(mux_columns, "v(vrz)", end), value_at(mux_columns, "v(nb)", end)

        # MODEL
        parameters = {
            "GAIN": gain, "OFFSET": offset, "TAU": tau, "SLEW": slew, "RESET_TAU": return_tau,
            "VRZ": vrz, "NB": nb, "VRZ_SHIFT": shifts["vrz_shift_mv"] * 1e-3, "NB_SHIFT": shifts["nb_shift_mv"] * 1e-3,
            "NOISE_RMS": noise["output_uv"] * 1e-6, "NOISE_ON": 0, "VDD_LEVEL": vdd, "VCM_LEVEL": vcm,
            "EVAL_PERIOD": stimulus.EVAL_PERIOD * 1e9, "EVAL_HIGH": stimulus.EVAL_HIGH * 1e9,
            "ACT_DELAY": stimulus.ACT_DELAY * 1e9, "HOLD_LEAD": stimulus.HOLD_LEAD * 1e9,
            "ACT_RELEASE": stimulus.ACT_RELEASE * 1e9, "CLK_PERIOD": stimulus.CLK_PERIOD * 1e9,
            "ORDER": order_parameter(stimulus.count_order()),
        }
        model = model_holds(icarus({name: value if isinstance(value, str) else repr(value)
                                    for name, value in parameters.items()}, folder))

        # TRANSISTOR COLUMN
        transistors = {(evaluation.kind, evaluation.expected): value_at(column_columns, "v(hold)", evaluation.read)
                       for evaluation in column_evaluations}
        largest, where, errors = agreement(model, transistors)
    except (BenchError, MeasureError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    lines = [
        figure("max_error_mv", abs(largest) * 1e3),
        figure("worst_error_mv", largest * 1e3),
        figure("worst_count", where[1]),
        figure("inject_error_mv", errors[("inject", 1)] * 1e3),
        figure("gain", gain),
        figure("offset_mv", offset * 1e3),
        figure("tau_ns", tau * 1e9),
        figure("slew_v_per_us", slew * 1e-6),
        figure("reset_tau_ns", return_tau * 1e9),
        figure("vrz_v", vrz),
        figure("nb_v", nb),
        figure("vrz_shift_mv", shifts["vrz_shift_mv"]),
        figure("nb_shift_mv", shifts["nb_shift_mv"]),
        figure("noise_uv", noise["output_uv"]),
    ]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
