#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from measure import MeasureError, figure, nominal_lsb, read_wrdata, value_at, worst  # noqa: E402

READ_DELAY = 0.2e-6     # from an edge to the instant the row is read
READ_BEFORE = 10e-9     # a mux step is read this long before the next step
SETTLE_BAND = 2e-3      # the specification's settling band
KICK_WINDOW = 0.5e-6    # a bias kick is sought this long after a mux step
MUX_INPUTS = ["vout", "vcm", "vrz", "nb"]


def vector(columns, name):
    if name not in columns:
        raise MeasureError(f"no vector {name}; the file has {', '.join(columns)}")
    return columns[name]


def edges(columns, name, level):
    """Crossings of a level as (time, rising), by linear interpolation between rows."""
    times, values = columns["time"], vector(columns, name)
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            share = before / (before - after)
            found.append((times[index - 1] + share * (times[index] - times[index - 1]), after >= 0))
    return found


def window(columns, start, end):
    """Row indices whose time lies within [start, end]."""
    return [index for index, time in enumerate(columns["time"]) if start <= time <= end]


def settle_time(columns, name, start, end, band=SETTLE_BAND):
    """Time from start until the vector stays within band of its value at end."""
    final = value_at(columns, name, end)
    times, values = columns["time"], vector(columns, name)
    outside = [times[index] for index in window(columns, start, end) if abs(values[index] - final) > band]
    return max(outside) - start if outside else 0.0


# ROW

def holds(columns, time, weight, vdd):
    """The cell holds the weight when its nodes stand at least half the supply apart the right way."""
    spread = value_at(columns, "v(xrow.q)", time) - value_at(columns, "v(xrow.qb)", time)
    return spread > vdd / 2 if weight else spread < -vdd / 2


def row(columns, vdd):
    wordline = edges(columns, "v(wl)", vdd / 2)
    activation = edges(columns, "v(act)", vdd / 2)
    if len(wordline) % 2 or any(rising != (index % 2 == 0) for index, (_, rising) in enumerate(wordline)):
        raise MeasureError("every write must be a whole wordline pulse")
    writes = [(wordline[index][0], wordline[index + 1][0]) for index in range(0, len(wordline), 2)]
    weights = [value_at(columns, "v(din)", (rise + fall) / 2) > vdd / 2 for rise, fall in writes]
    if True not in weights or False not in weights:
        raise MeasureError("the run must write both a one and a zero")
    end = columns["time"][-1]

    def weight_at(time):
        done = [weight for (rise, fall), weight in zip(writes, weights) if fall < time]
        return done[-1] if done else None

    write_errors = sum(not holds(columns, fall + READ_DELAY, weight, vdd) for (_, fall), weight in zip(writes, weights))

    moved = [(time, rising, weight_at(time)) for time, rising in activation if weight_at(time) is not None]
    if {weight for _, rising, weight in moved if rising} != {True, False}:
        raise MeasureError("ACT must rise under each weight after it is written")
    hold_errors = sum(not holds(columns, time + READ_DELAY, weight, vdd) for time, _, weight in moved)

    plate_errors = []
    for time, rising, weight in moved:
        expected = vdd if rising and weight else 0.0
        plate_errors.append(abs(value_at(columns, "v(xrow.plate)", time + READ_DELAY) - expected) / vdd)

    bounds = [fall + READ_DELAY for _, fall in writes] + [end]
    starts = [rise for rise, _ in writes[1:]] + [end]
    excursions = []
    q, qb = vector(columns, "v(xrow.q)"), vector(columns, "v(xrow.qb)")
    for start, stop, weight in zip(bounds, starts, weights):
        high, low = (q, qb) if weight else (qb, q)
        for index in window(columns, start, stop):
            excursions += [vdd - high[index], low[index]]
    if not excursions:
        raise MeasureError("no hold interval was simulated")

    return [
        figure("write_errors", int(write_errors)),
        figure("hold_errors", int(hold_errors)),
        figure("plate_error_lsb", max(plate_errors)),
        figure("hold_disturb_mv", max(excursions) * 1e3),
        figure("writes", len(writes)),
        figure("act_edges", len(moved)),
    ]


# MUX

def mux(columns, vdd):
    steps = sorted((time, index) for index in range(len(MUX_INPUTS))
                   for time, rising in edges(columns, f"v(sel{index})", vdd / 2) if rising)
    if {index for _, index in steps} != set(range(len(MUX_INPUTS))):
        raise MeasureError("each of VOUT, VCM, VRZ and NB must be selected once or more")
    ends = [time for time, _ in steps[1:]] + [columns["time"][-1] + READ_BEFORE]

    errors, settles, shifts, kicks = [], [], {}, []
    for number, ((start, index), stop) in enumerate(zip(steps, ends)):
        read = stop - READ_BEFORE
        if read <= start:
            raise MeasureError(f"the step at {start:g} s is too short to read")
        source = f"v({MUX_INPUTS[index]})"
        difference = value_at(columns, "v(tpin)", read) - value_at(columns, source, read)
        if MUX_INPUTS[index] in ("vout", "vcm"):
            errors.append(difference / nominal_lsb(vdd))
        else:
            shifts.setdefault(MUX_INPUTS[index], []).append(difference)
        if number:
            settles.append(settle_time(columns, "v(tpin)", start, read))
            for bias in ("v(vrz)", "v(nb)"):
                before = value_at(columns, bias, start - READ_BEFORE)
                moved = [vector(columns, bias)[row] - before for row in window(columns, start, start + KICK_WINDOW)]
                kicks.append(worst(moved))
    if not settles:
        raise MeasureError("no step follows another")

    return [
        figure("worst_error_lsb", abs(worst(errors))),
        figure("worst_error_mv", worst(errors) * nominal_lsb(vdd) * 1e3),
        figure("settle_us", max(settles) * 1e6),
        figure("vrz_shift_mv", min(shifts["vrz"]) * 1e3),
        figure("nb_shift_mv", min(shifts["nb"]) * 1e3),
        figure("bias_kick_mv", worst(kicks) * 1e3),
    ]


BENCHES = {"row": row, "mux": mux}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: crossings_figures.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        print("crossings_figures: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        lines = BENCHES[bench](read_wrdata(folder / f"{bench}.dat"), vdd)
    except (MeasureError, ValueError) as error:
        print(f"crossings_figures: {bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
