#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import stimulus  # noqa: E402
from crossings_figures import mux  # noqa: E402
from measure import MeasureError, figure, nominal_lsb, read_wrdata, value_at  # noqa: E402
from modes_figures import bias_wake_time, wake_time  # noqa: E402
from model_figures import (agreement, gain_and_offset, model_holds, printed, reset_tau, settling_tau,  # noqa: E402
                           slew_rate)
from spice_run import BenchError, cpu_seconds, environment_of, ngspice, run  # noqa: E402

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
MODEL_FILES = [ROOT / "model" / "cim_column_model_tb.sv", ROOT / "model" / "cim_column_model.sv", ROOT / "rtl" / "column_ctrl.sv"]
NOISE_PARTS = ["eval_uv", "reset_uv", "ktc_uv", "output_uv"]


# STIMULUS

# The model's parameters come from block runs at each bias: IBIAS at 100 kHz, and IBIAS/4 at 25 kHz.
BIASES = {"full": (stimulus.NORMAL, stimulus.IBIAS), "quarter": (stimulus.LOW_RATE, stimulus.IBIAS / 4)}


def sequence(counts, inject=False, sleep=False, timing=stimulus.NORMAL, bias=stimulus.IBIAS):
    """Evaluations of the given counts in the column bench's row order, one of the injection unit alone, and a
    sleep with a wake evaluation of count 16 whose EVAL rises WAKE_LEAD (stretched as the timing) after PD falls."""
    # The bias settles from the ramp in a time that scales with the bias, so the first evaluation waits as long.
    run = stimulus.Sequence(start=6e-6 * timing.period / stimulus.EVAL_PERIOD, timing=timing, bias=bias)
    run.timeline = stimulus.Timeline(stimulus.BENCH_INPUTS + stimulus.ACT_LINES + ["SAMPLE", "INJ"])
    order = stimulus.count_order()
    for count in counts:
        run.evaluate(order[:count], count, "count")
    if inject:
        evaluation = run.evaluate([], 1, "inject")
        run.timeline.set("INJ", evaluation.t0, 1)
        run.timeline.set("INJ", evaluation.fall + evaluation.act_release, 0)
    if sleep:
        run.sleep(2 * timing.period)
        run.idle(stimulus.WAKE_LEAD * timing.period / stimulus.EVAL_PERIOD)
        run.evaluate(order, stimulus.ROWS, "wake")
    return run


def sources(run, step):
    line = run.timeline
    lines = []
    for signal in ["EVAL", *stimulus.ACT_LINES, "INJ", "SAMPLE", "PD"]:
        supply = "VBENCH" if signal in ("EVAL", "SAMPLE", "PD") else "VACT"
        lines.append(f"v_{signal.lower()} {signal}_SRC 0 pwl({line.pwl(signal)})")
        lines.append(f"xbuf_{signal.lower()} {signal} {signal}_SRC {supply} 0 sg13g2_buf_1")
    lines += ["xinv_sample SAMPLE_N SAMPLE VBENCH 0 sg13g2_inv_1", "xinv_eval EVAL_N EVAL VBENCH 0 sg13g2_inv_1",
              "xinv_pd PD_N PD VBENCH 0 sg13g2_inv_1"]

    # Every cell powers up holding a one.
    nudges = [f"v(xarray.xrow{row}.q)={stimulus.NUDGE}" for row in range(stimulus.ROWS)]
    lines += [".ic " + " ".join(nudges[start:start + 4]) for start in range(0, stimulus.ROWS, 4)]
    lines.append(f".param tstop={(run.now + 1e-6) * 1e6:.6g}u ramp={stimulus.RAMP * 1e6:.6g}u tstep={step * 1e9:.6g}n "
                 f"ibias={run.bias * 1e9:.6g}n")
    return "\n".join(lines) + "\n"


def order_parameter(order):
    """The row order as the model bench's ORDER, one hex digit a row, the first row in the lowest digit."""
    if sorted(order) != list(range(stimulus.ROWS)):
        raise BenchError(f"the row order must hold every row once, not {order}")
    return "64'h" + "".join(f"{row:x}" for row in reversed(order))


# SIMULATORS

def transistor_run(name, run, step, folder, environment):
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    (place / "model_stimulus.inc").write_text(sources(run, step))
    ngspice(BENCHES / "model_column.sp", place, environment)
    return read_wrdata(place / "model_column.dat"), run


def icarus(parameters, folder, name="model"):
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    top = "cim_column_model_tb"
    overrides = [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", "model.vvp", *overrides, *map(str, MODEL_FILES)], place,
        "iverilog.log")
    return run(["vvp", "-n", "model.vvp"], place, "vvp.log")


# FIGURES

def block_figures(columns, run, vdd):
    """Gain, offset, settling, slew and reset return from a block run of counts 0, 1 and 16."""
    zero_run, small, large = run.evaluations
    zero = value_at(columns, "v(hold)", zero_run.read)
    full = value_at(columns, "v(hold)", large.read)
    vcm = value_at(columns, "v(vcm)", zero_run.hold)
    gain, offset = gain_and_offset(zero, full, vcm, vdd)
    return {
        "gain": gain, "offset": offset, "vcm": vcm, "tau": settling_tau(columns, small),
        "slew": slew_rate(columns, large, value_at(columns, "v(vout)", large.t0)),
        "reset_tau": reset_tau(columns, large, large.fall, zero),
    }


def wake(columns, run, vdd):
    """The wake time at the end of the transistor column's run: the later of VOUT's return within 0.5 LSB of its
    reset level and NB's within 1 % of its awake level, because VOUT barely moves while the bias returns."""
    woken = run.evaluations[-1]
    level = value_at(columns, "v(vout)", woken.start)
    return max(wake_time(columns, run.wake, level, 0.5 * nominal_lsb(vdd), woken.start),
               bias_wake_time(columns, run.wake, woken.start, "v(nb)"))


def model_parameters(blocks, shifts, vrz, nb, noise, vdd, vcm, timing, scale):
    full, quarter = blocks["full"], blocks["quarter"]
    return {
        "GAIN": full["gain"], "OFFSET": full["offset"], "TAU": full["tau"], "SLEW": full["slew"],
        "RESET_TAU": full["reset_tau"], "WAKE": full["wake"],
        "TAU_QUARTER": quarter["tau"], "SLEW_QUARTER": quarter["slew"], "RESET_TAU_QUARTER": quarter["reset_tau"],
        "WAKE_QUARTER": quarter["wake"], "BIAS_SCALE": scale,
        "VRZ": vrz, "NB": nb, "VRZ_SHIFT": shifts["vrz_shift_mv"] * 1e-3, "NB_SHIFT": shifts["nb_shift_mv"] * 1e-3,
        "NOISE_RMS": noise["output_uv"] * 1e-6, "NOISE_ON": 0, "VDD_LEVEL": vdd, "VCM_LEVEL": vcm,
        "EVAL_PERIOD": timing.period * 1e9, "EVAL_HIGH": timing.high * 1e9,
        "ACT_DELAY": timing.act_delay * 1e9, "HOLD_LEAD": timing.hold_lead * 1e9,
        "ACT_RELEASE": timing.act_release * 1e9, "CLK_PERIOD": stimulus.CLK_PERIOD * 1e9,
        "ORDER": order_parameter(stimulus.count_order()),
    }


def main():
    environment = os.environ
    try:
        folder, vdd = environment_of(environment)
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    try:
        # The transistor runs depend on none of each other, so they run side by side: at each bias a block run and
        # the transistor column that the model must match, and the mux levels and the noise estimate.
        with ThreadPoolExecutor(max_workers=6) as pool:
            block_runs, column_runs = {}, {}
            for name, (timing, bias) in BIASES.items():
                # The steps stretch with the timing, so each run resolves its bias's time constants alike.
                stretch = timing.period / stimulus.EVAL_PERIOD
                block_runs[name] = pool.submit(transistor_run, f"block_{name}",
                                               sequence([0, 1, 16], timing=timing, bias=bias), 5e-9 * stretch,
                                               folder, environment)
                column_runs[name] = pool.submit(transistor_run, f"column_{name}",
                                                sequence(list(range(17)), inject=True, sleep=True, timing=timing,
                                                         bias=bias), 50e-9 * stretch, folder, environment)
            mux_run = pool.submit(ngspice, BENCHES / "mux.sp", folder / "mux", environment)
            noise_run = pool.submit(ngspice, BENCHES / "noise.sp", folder / "noise", environment)
            blocks = {name: block_figures(*run.result(), vdd) for name, run in block_runs.items()}
            columns = {name: run.result() for name, run in column_runs.items()}
            for name, (record, run) in columns.items():
                blocks[name]["wake"] = wake(record, run, vdd)
            mux_run.result()
            noise = printed(noise_run.result(), NOISE_PARTS)
        vcm = blocks["full"]["vcm"]

        # MUX LEVELS
        mux_columns = read_wrdata(folder / "mux" / "mux.dat")
        shifts = printed("\n".join(mux(mux_columns, vdd)), ["vrz_shift_mv", "nb_shift_mv"])
        end = mux_columns["time"][-1]
        vrz, nb = value_at(mux_columns, "v(vrz)", end), value_at(mux_columns, "v(nb)", end)

        # MODEL AGAINST THE TRANSISTOR COLUMN AT EACH BIAS
        agreements = {}
        for name, (timing, bias) in BIASES.items():
            parameters = model_parameters(blocks, shifts, vrz, nb, noise, vdd, vcm, timing, bias / stimulus.IBIAS)
            model = model_holds(icarus({key: value if isinstance(value, str) else repr(value)
                                        for key, value in parameters.items()}, folder, f"model_{name}"))
            record, run = columns[name]
            transistors = {(evaluation.kind, evaluation.expected): value_at(record, "v(hold)", evaluation.read)
                           for evaluation in run.evaluations if evaluation.kind != "wake"}
            agreements[name] = agreement(model, transistors)
    except (BenchError, MeasureError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    worse = max(agreements, key=lambda name: abs(agreements[name][0]))
    largest, where, _ = agreements[worse]
    full, quarter = blocks["full"], blocks["quarter"]
    lines = [
        figure("max_error_mv", abs(largest) * 1e3),
        figure("worst_error_mv", largest * 1e3),
        figure("worst_count", where[1]),
        figure("worst_bias_scale", BIASES[worse][1] / stimulus.IBIAS),
        figure("max_error_full_mv", abs(agreements["full"][0]) * 1e3),
        figure("max_error_quarter_mv", abs(agreements["quarter"][0]) * 1e3),
        figure("inject_error_mv", agreements["full"][2][("inject", 1)] * 1e3),
        figure("gain", full["gain"]),
        figure("offset_mv", full["offset"] * 1e3),
        figure("tau_ns", full["tau"] * 1e9),
        figure("slew_v_per_us", full["slew"] * 1e-6),
        figure("reset_tau_ns", full["reset_tau"] * 1e9),
        figure("wake_us", full["wake"] * 1e6),
        figure("gain_quarter", quarter["gain"]),
        figure("tau_quarter_ns", quarter["tau"] * 1e9),
        figure("slew_quarter_v_per_us", quarter["slew"] * 1e-6),
        figure("reset_tau_quarter_ns", quarter["reset_tau"] * 1e9),
        figure("wake_quarter_us", quarter["wake"] * 1e6),
        figure("vrz_v", vrz),
        figure("nb_v", nb),
        figure("vrz_shift_mv", shifts["vrz_shift_mv"]),
        figure("nb_shift_mv", shifts["nb_shift_mv"]),
        figure("noise_uv", noise["output_uv"]),
    ]
    print("\n".join(lines + [figure("cpu_s", cpu_seconds())]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
