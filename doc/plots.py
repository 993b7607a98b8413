#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from figures import held, of_kind  # noqa: E402
from measure import MeasureError, inl_residuals, read_wrdata, value_at  # noqa: E402
from model_figures import printed  # noqa: E402
from stimulus import column_sequence  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red", "sf_hot": "tab:orange", "fs_cold": "tab:green"}
MARKERS = {"tt": "o", "ss_cold": "v", "ff_hot": "^", "sf_hot": "s", "fs_cold": "D"}
SIZE = (7, 4.5)           # inches, at 100 dpi
DPI = 100
BAND = 2e-3               # settling limit around the held value


# READING A RUN

def corner_label(folder, corner):
    """The corner's name with the supply and temperature from the title of its deck, or from the .param and .temp
    lines of the header that signoff gives a command bench."""
    deck, header = folder / "run.sp", folder / "header.spice"
    text = deck.read_text().split("\n", 1)[0] if deck.is_file() else ""
    found = re.search(r"([\d.]+) V, (-?[\d.]+) C", text, re.IGNORECASE)
    if not found and header.is_file():
        lines = header.read_text()
        supply = re.search(r"^\.param vdd\s*=\s*([\d.]+)", lines, re.IGNORECASE | re.MULTILINE)
        temperature = re.search(r"^\.temp\s+(-?[\d.]+)", lines, re.IGNORECASE | re.MULTILINE)
        found = (None, supply[1], temperature[1]) if supply and temperature else None
    return f"{corner} ({found[1]} V, {found[2]} °C)" if found else corner


def read_sweep(path):
    """Columns of a wrdata file over frequency, by name."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    names = lines[0].split() if lines else []
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:]]
    except ValueError:
        raise MeasureError(f"{path}: a row is not all numbers") from None
    if names[:1] != ["frequency"] or len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: not a frequency sweep with named columns")
    if not all(math.isfinite(value) for row in rows for value in row):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def count_sweep(folder):
    columns = read_wrdata(folder / "column" / "column.dat")
    sweep = sorted(of_kind(column_sequence().evaluations, "count"), key=lambda evaluation: evaluation.expected)
    return [evaluation.expected for evaluation in sweep], [held(columns, evaluation) for evaluation in sweep]


def settling(folder):
    columns = read_wrdata(folder / "column" / "column.dat")
    evaluation = [item for item in of_kind(column_sequence().evaluations, "count") if item.expected == 16][0]
    final = value_at(columns, "v(vout)", evaluation.hold)
    times, volts = [], []
    for time, volt in zip(columns["time"], columns["v(vout)"]):
        if evaluation.start <= time <= evaluation.hold:
            times.append((time - evaluation.t0) * 1e6)
            volts.append(volt)
    return times, volts, final, (evaluation.settle - evaluation.t0) * 1e6


def crossing(sweep):
    """Unity-gain frequency and phase margin, interpolated linearly in frequency as the bench's meas does."""
    frequency, gain, phase = sweep["frequency"], sweep["t_db"], sweep["t_phase"]
    for index in range(len(frequency) - 1):
        if gain[index] >= 0 > gain[index + 1]:
            share = gain[index] / (gain[index] - gain[index + 1])
            unity = frequency[index] + share * (frequency[index + 1] - frequency[index])
            return unity, phase[index] + share * (phase[index + 1] - phase[index]) + 180
    return None


def gather(run, bench, corners, read, notes, name):
    """Data of every corner that has it; the others go into the notes."""
    found = {}
    for corner in corners:
        folder = run / "spec" / bench / corner
        try:
            found[corner] = (corner_label(folder, corner), read(folder))
        except (MeasureError, ValueError, OSError) as error:
            notes.append(f"{corner} is left out of {name} ({folder.relative_to(run)}): {error}")
    return found


# PLOTS

def corner_style(corner):
    """The typical corner in a heavy line, the others lighter and beneath it."""
    typical = corner == "tt"
    return {"color": COLOURS[corner], "linewidth": 1.8 if typical else 1.0, "alpha": 1.0 if typical else 0.6,
            "zorder": 3 if typical else 2}


def marker_style(corner):
    return {"color": COLOURS[corner], "marker": MARKERS[corner], "markersize": 5, "linewidth": 1,
            "markerfacecolor": COLOURS[corner] if corner == "tt" else "none", "zorder": 3 if corner == "tt" else 2}


def plot_transfer(data):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (label, (counts, volts)) in data.items():
        axes.plot(counts, volts, label=label, **marker_style(corner))
    axes.set_xlabel("count")
    axes.set_ylabel("held VOUT (V)")
    axes.set_xticks(range(0, 17, 2))
    axes.grid(alpha=0.3)
    axes.legend()
    return figure


def plot_inl(data):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (label, (counts, volts)) in data.items():
        axes.plot(counts, inl_residuals(counts, volts), label=label, **marker_style(corner))
    axes.axhline(0, color="grey", linewidth=0.8)
    axes.set_xlabel("count")
    axes.set_ylabel("INL (LSB)")
    axes.set_xticks(range(0, 17, 2))
    axes.ticklabel_format(axis="y", style="sci", scilimits=(-2, 2), useMathText=True)
    axes.grid(alpha=0.3)
    axes.legend(fontsize="small")
    return figure


def plot_settling(data):
    label, (times, volts, final, settle) = data["tt"]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE, height_ratios=[1, 1.3])
    top.plot(times, volts, color="black", linewidth=1.2, label=f"count 16, {label}")
    top.set_ylabel("VOUT (V)")
    top.legend(loc="upper right")

    bottom.plot(times, [(volt - final) * 1e3 for volt in volts], color="black", linewidth=1.2)
    bottom.axhspan(-BAND * 1e3, BAND * 1e3, color="tab:green", alpha=0.15, label="±2 mV of the held value")
    bottom.set_ylim(-6, 6)
    bottom.set_ylabel("VOUT − held (mV)")
    bottom.set_xlabel("time after ACT rises (µs)")
    bottom.legend(loc="lower right")

    for axes in (top, bottom):
        axes.axvline(settle, color="tab:red", linestyle="--", linewidth=1)
        axes.grid(alpha=0.3)
    top.annotate(f"{settle:g} µs", (settle, 1), xycoords=("data", "axes fraction"), xytext=(4, -14),
                 textcoords="offset points", color="tab:red")
    bottom.set_xlim(times[0], times[-1])
    return figure


def plot_loop(data):
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for corner, (label, (adc, pin)) in data.items():
        gain.semilogx(adc["frequency"], adc["t_db"], label=label, **corner_style(corner))
        phase.semilogx(adc["frequency"], adc["t_phase"], **corner_style(corner))
        if corner == "tt" and pin:
            pin_style = {"color": "black", "linestyle": "--", "linewidth": 1, "zorder": 3}
            gain.semilogx(pin["frequency"], pin["t_db"], label="tt, test mux and pin load", **pin_style)
            phase.semilogx(pin["frequency"], pin["t_phase"], **pin_style)

    typical = crossing(data["tt"][1][0]) if "tt" in data else None
    if typical:
        unity, margin = typical
        for axes in (gain, phase):
            axes.axvline(unity, color="grey", linestyle=":", linewidth=1)
        gain.annotate(f"phase margin {margin:.0f}° at {unity / 1e6:.2f} MHz\n(tt, ADC load)", (unity, 0.93),
                      xycoords=("data", "axes fraction"), xytext=(6, 0), textcoords="offset points",
                      fontsize="small", verticalalignment="top")

    # Past a notch near 300 MHz, far below unity gain, cph unwraps the phase a full turn lower at some
    # corners, so the axis stops at -270.
    phase.set_ylim(-270, 0)
    phase.set_yticks(range(-270, 1, 90))
    gain.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize="small", loc="lower left", ncol=2)
    for axes in (gain, phase):
        axes.grid(alpha=0.3, which="both")
    return figure


def plot_noise(data):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (label, spectrum) in data.items():
        axes.loglog(spectrum["frequency"], [value * 1e9 for value in spectrum["onoise_spectrum"]], label=label,
                    **corner_style(corner))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise density (nV/√Hz)")
    axes.grid(alpha=0.3, which="both")
    axes.legend()
    return figure


# READERS OF EACH BENCH

def loop_sweeps(folder):
    adc = read_sweep(folder / "loop_adc.dat")
    try:
        pin = read_sweep(folder / "loop_pin.dat")
    except MeasureError:
        pin = None
    return adc, pin


def noise_sweep(folder):
    return read_sweep(folder / "noise_eval.dat")


def power_points(folder):
    """Column power at the three operating points of one corner, from the column and lowrate commands' logs:
    (rate in kHz, bias as a share of IBIAS, power in uW)."""
    column = folder.parents[1] / "column" / folder.name / "command.log"
    if not column.is_file() or not (folder / "command.log").is_file():
        raise MeasureError(f"no command.log of the column or lowrate bench for {folder.name}")
    full = printed(column.read_text(), ["power_uw"])["power_uw"]
    scaled = printed((folder / "command.log").read_text(), ["half_power_uw", "quarter_power_uw"])
    return [(100, 1.0, full), (100, 0.5, scaled["half_power_uw"]), (25, 0.25, scaled["quarter_power_uw"])]


def plot_power(data):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (label, points) in data.items():
        axes.plot(range(len(points)), [power for _, _, power in points], label=label, **marker_style(corner))
    points = next(iter(data.values()))[1]
    axes.set_xticks(range(len(points)))
    axes.set_xticklabels([f"{rate} kHz, IBIAS{'' if bias == 1 else f'/{round(1 / bias)}'}" for rate, bias, _ in points])
    axes.set_yscale("log")
    axes.set_yticks([0.5, 1, 2, 3, 5])
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_ylabel("column power (µW)")
    axes.set_xlabel("evaluation rate and bias")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize="small")
    return figure


PLOTS = [
    ("transfer.png", "column", CORNERS, count_sweep, plot_transfer),
    ("inl.png", "column", CORNERS, count_sweep, plot_inl),
    ("settling.png", "column", ["tt"], settling, plot_settling),
    ("loop-gain.png", "loop", CORNERS, loop_sweeps, plot_loop),
    ("noise.png", "noise", CORNERS, noise_sweep, plot_noise),
    ("power.png", "lowrate", CORNERS, power_points, plot_power),
]


def main():
    parser = argparse.ArgumentParser(description="draws the datasheet's plots from a sign-off run")
    parser.add_argument("run", type=Path, nargs="?", default=ROOT / "build" / "signoff" / "column",
                        help="the run folder of signoff/column.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs")
    arguments = parser.parse_args()
    run = arguments.run.resolve()

    plt.rcParams.update({"font.size": 10, "savefig.dpi": DPI})
    failed = []
    for name, bench, corners, read, draw in PLOTS:
        notes = []
        data = gather(run, bench, corners, read, notes, name)
        for note in notes:
            print(f"plots: note: {note}")
        if not data:
            print(f"plots: {name}: no data in {run / 'spec' / bench}", file=sys.stderr)
            failed.append(name)
            continue
        figure = draw(data)
        figure.tight_layout()
        path = arguments.out / name
        figure.savefig(path)
        plt.close(figure)
        print(f"{path}: {', '.join(data)} from {run}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
