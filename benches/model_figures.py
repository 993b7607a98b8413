import math
import re

from measure import MeasureError, nominal_lsb, value_at, worst

SLEW_FROM = 0.2    # share of the step after which the slope is taken
SLEW_TO = 0.6      # and the share where it ends, both before the linear settling starts
TAIL_FROM = 0.4    # remaining share of a small step where the time constant fit starts
TAIL_TO = 0.08     # and ends
COUNTS = range(17)

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
HOLD = re.compile(r"^hold (\w+) (\d+) (\S+) (\S+)$")
SPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                         r"interrupted due to error|Timestep too small|no such command|is not a valid .* line|"
                         r"^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit|"
                         r"IC on non-existent node",
                         re.I | re.M)


# LOGS

def spice_failures(text):
    """The lines of an ngspice log that void its run."""
    return [line.strip() for line in text.split("\n") if SPICE_ERROR.search(line)]


def printed(text, names):
    """Values that a deck printed as 'name = number'; every name must be there once, as a finite number."""
    found = {}
    for line in text.split("\n"):
        match = PRINTED.match(line)
        if match and match[1] in names:
            if match[1] in found:
                raise MeasureError(f"{match[1]} is printed twice")
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{match[1]} is not a number: {match[2]!r}") from None
            if not math.isfinite(found[match[1]]):
                raise MeasureError(f"{match[1]} is not finite")
    if missing := [name for name in names if name not in found]:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return found


def model_holds(text):
    """The model bench's held outputs as {(kind, count): volts}."""
    holds = {}
    for line in text.split("\n"):
        if not line.startswith("hold"):
            continue
        match = HOLD.match(line.strip())
        if not match:
            raise MeasureError(f"not a hold line: {line[:80]!r}")
        try:
            volts = float(match[4])
        except ValueError:
            raise MeasureError(f"not a level: {line[:80]!r}") from None
        key = (match[1], int(match[2]))
        if key in holds or not math.isfinite(volts):
            raise MeasureError(f"{key[0]} {key[1]} is held twice, or not finite")
        holds[key] = volts
    return holds


# WAVEFORMS

def first_crossing(columns, name, level, start, stop, falling):
    """The first time in [start, stop] at which the vector crosses a level in the given direction."""
    times, values = columns["time"], columns[name]
    for index in range(1, len(times)):
        if times[index] <= start or times[index - 1] >= stop:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if (before > 0 >= after) if falling else (before < 0 <= after):
            time = times[index - 1] + before / (before - after) * (times[index] - times[index - 1])
            if start <= time <= stop:
                return time
    raise MeasureError(f"{name} does not {'fall' if falling else 'rise'} through {level:.6g} V "
                       f"between {start:.6g} and {stop:.6g} s")


def last_outside(columns, name, final, band, start, stop):
    """The time in [start, stop] after which the vector stays within band of final."""
    times, values = columns["time"], columns[name]
    inside = [abs(value_at(columns, name, time) - final) <= band for time in (start, stop)]
    if not inside[1]:
        raise MeasureError(f"{name} is not within {band:.3g} V of {final:.6g} V at {stop:.6g} s")
    if inside[0] and all(abs(values[index] - final) <= band for index in range(len(times)) if start <= times[index] <= stop):
        raise MeasureError(f"{name} never leaves {band:.3g} V of {final:.6g} V after {start:.6g} s")
    last = start
    for index in range(1, len(times)):
        if times[index] <= start or times[index - 1] >= stop:
            continue
        before, after = abs(values[index - 1] - final) - band, abs(values[index] - final) - band
        if before > 0 >= after:
            last = times[index - 1] + before / (before - after) * (times[index] - times[index - 1])
    return last


def slew_rate(columns, evaluation, zero):
    """Falling slope of VOUT through the middle of a large step that starts at t0 from the level zero."""
    final = value_at(columns, "v(vout)", evaluation.hold)
    step = zero - final
    if step <= 0:
        raise MeasureError(f"VOUT does not fall in the evaluation at {evaluation.start:.6g} s")
    early = first_crossing(columns, "v(vout)", zero - SLEW_FROM * step, evaluation.t0, evaluation.hold, True)
    late = first_crossing(columns, "v(vout)", zero - SLEW_TO * step, early, evaluation.hold, True)
    return (SLEW_TO - SLEW_FROM) * step / (late - early)


def settling_tau(columns, evaluation):
    """Single-pole time constant of the tail of a small step, from t0 to the hold."""
    final = value_at(columns, "v(vout)", evaluation.hold)
    step = abs(value_at(columns, "v(vout)", evaluation.t0) - final)
    start = last_outside(columns, "v(vout)", final, TAIL_FROM * step, evaluation.t0, evaluation.hold)
    end = last_outside(columns, "v(vout)", final, TAIL_TO * step, evaluation.t0, evaluation.hold)
    return (end - start) / math.log(TAIL_FROM / TAIL_TO)


def reset_tau(columns, evaluation, fall, zero):
    """Time from EVAL's fall until VOUT stays within 1/e of its held distance from the reset level zero."""
    distance = abs(value_at(columns, "v(vout)", evaluation.hold) - zero)
    if distance == 0:
        raise MeasureError("the evaluation ends at the reset level, so the reset has no step")
    release = fall + evaluation.act_release
    return last_outside(columns, "v(vout)", zero, distance / math.e, fall, release) - fall


# PARAMETERS AND AGREEMENT

def gain_and_offset(zero, full, vcm, vdd, count=16):
    """Closed-loop gain against VDD/48 per count, and the count-0 output less VCM."""
    if full >= zero:
        raise MeasureError(f"count {count} reads {full:.6g} V, not below count 0 at {zero:.6g} V")
    return (zero - full) / (count * nominal_lsb(vdd)), zero - vcm


def agreement(model, transistors):
    """Model less transistors for every held evaluation: (worst error, its key, errors)."""
    wanted = {("count", count) for count in COUNTS}
    for name, holds in (("model", model), ("transistor run", transistors)):
        if missing := sorted(wanted - set(holds)):
            raise MeasureError(f"the {name} holds no {', '.join(f'{kind} {count}' for kind, count in missing)}")
    if set(model) != set(transistors):
        raise MeasureError(f"the model holds {sorted(model)} and the transistors {sorted(transistors)}")
    errors = {key: model[key] - transistors[key] for key in sorted(model)}
    counted = [errors[key] for key in sorted(wanted)]
    largest = worst(counted)
    return largest, sorted(wanted)[counted.index(largest)], errors
