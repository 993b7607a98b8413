#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import stimulus  # noqa: E402
from crossings_figures import mux  # noqa: E402
from measure import MeasureError, figure, read_wrdata, value_at  # noqa: E402
from model_figures import (agreement, gain_and_offset, model_holds, printed, reset_tau, settling_tau,  # noqa: E402
                           slew_rate, spice_failures)

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
MODEL_FILES = [ROOT / "model" / "cim_column_model_tb.sv", ROOT / "model" / "cim_column_model.sv", ROOT / "rtl" / "column_ctrl.sv"]
NOISE_PARTS = ["eval_uv", "reset_uv", "ktc_uv", "output_uv"]


class BenchError(Exception):
    pass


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
    nudges = [f"v(xrow{row}.q)={stimulus.NUDGE}" for row in range(stimulus.ROWS)]
    lines += [".ic " + " ".join(nudges[start:start + 4]) for start in range(0, stimulus.ROWS, 4)]
    lines.append(f".param tstop={(run.now + 1e-6) * 1e6:.6g}u ramp={stimulus.RAMP * 1e6:.6g}u tstep={step * 1e9:.6g}n")
    return "\n".join(lines) + "\n"


def order_parameter(order):
    """The row order as the model bench's ORDER, one hex digit a row, the first row in the lowest digit."""
    if sorted(order) != list(range(stimulus.ROWS)):
        raise BenchError(f"the row order must hold every row once, not {order}")
    return "64'h" + "".join(f"{row:x}" for row in reversed(order))


# SIMULATORS

def deck(source, folder, environment):
    """The source deck with the corner's header and the bench's cells, its own includes made absolute."""
    lines = source.read_text().split("\n")
    body = [lines[0], f'.include "{environment["SIGNOFF_HEADER"]}"', f'.include "{environment["SIGNOFF_NETLIST"]}"']
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            place = folder / words[1] if (folder / words[1]).is_file() else source.parent / words[1]
            if not place.is_file():
                raise BenchError(f"{source.name} includes {words[1]}, which is neither in {folder} nor beside the deck")
            line = f'.include "{place}"'
        body.append(line)
    path = folder / source.name
    path.write_text("\n".join(body))
    return path


def run(command, folder, log):
    done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / log).write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} stopped with exit code {done.returncode}; see {folder / log}")
    return done.stdout


def ngspice(source, folder, environment):
    folder.mkdir(parents=True, exist_ok=True)
    path = deck(source, folder, environment)
    text = run(["ngspice", "-b", path.name], folder, path.stem + ".log")
    if failures := spice_failures(text):
        raise BenchError(f"ngspice: {failures[0]}; see {folder / (path.stem + '.log')}")
    return text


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
        folder = Path(environment["SIGNOFF_DIR"])
        vdd = float(environment["SIGNOFF_VDD"])
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(environment[name]).is_file():
                raise BenchError(f"{name} names no file")
    except (KeyError, ValueError) as error:
        print(f"model_bench: SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set ({error})",
              file=sys.stderr)
        return 1
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    try:
        # GAIN, OFFSET AND SETTLING
        # Count 1 is a step small enough to settle linearly, count 16 slews.
        columns, evaluations = transistor_run("block", [0, 1, 16], False, 5e-9, folder, environment)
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
        mux_folder = folder / "mux"
        ngspice(BENCHES / "mux.sp", mux_folder, environment)
        mux_columns = read_wrdata(mux_folder / "mux.dat")
        shifts = printed("\n".join(mux(mux_columns, vdd)), ["vrz_shift_mv", "nb_shift_mv"])
        end = mux_columns["time"][-1]
        vrz, nb = value_at(mux_columns, "v(vrz)", end), value_at(mux_columns, "v(nb)", end)

        # NOISE
        noise = printed(ngspice(BENCHES / "noise.sp", folder / "noise", environment), NOISE_PARTS)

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
        columns, evaluations = transistor_run("column", list(range(17)), True, 50e-9, folder, environment)
        transistors = {(evaluation.kind, evaluation.expected): value_at(columns, "v(hold)", evaluation.read)
                       for evaluation in evaluations}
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
