import math
from pathlib import Path

UNITS_FEEDBACK = 48


class MeasureError(Exception):
    pass


def nominal_lsb(vdd):
    """One count: a unit's charge VDD·Cu on Cf of 48 units."""
    return vdd / UNITS_FEEDBACK


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path}: the first line must name time and the vectors, not {lines[0][:80]!r}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:80]!r}") from None
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: {len(values)} values for {len(names)} columns, or not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns["time"]
    if len(times) < 2 or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time must rise, over two rows or more")
    return columns


def value_at(columns, name, time):
    """The vector's value at a time, by linear interpolation."""
    if name not in columns:
        raise MeasureError(f"no vector {name}; the file has {', '.join(columns)}")
    times, values = columns["time"], columns[name]
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"{name} is asked for at {time:g} s, outside the run ({times[0]:g} to {times[-1]:g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    share = (time - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def drift(columns, name, start, end):
    """The vector's mean slope from start to end, in volts per second, positive when it rises."""
    if not end > start:
        raise MeasureError(f"a drift needs a window that ends after it starts, not {start:g} to {end:g} s")
    return (value_at(columns, name, end) - value_at(columns, name, start)) / (end - start)


def line_fit(counts, volts):
    """Least-squares line: (slope, intercept)."""
    if len(counts) != len(volts) or len(set(counts)) < 2:
        raise MeasureError("a line needs two different counts or more, each with one value")
    mean_count = sum(counts) / len(counts)
    mean_volts = sum(volts) / len(volts)
    spread = sum((count - mean_count) ** 2 for count in counts)
    slope = sum((count - mean_count) * (volt - mean_volts) for count, volt in zip(counts, volts)) / spread
    return slope, mean_volts - slope * mean_count


def step_per_count(counts, volts):
    """The output's fall per count, positive when the output falls as the count rises."""
    return -line_fit(counts, volts)[0]


def inl(counts, volts):
    """Largest distance from the best-fit line, in counts of that line's own step."""
    slope, intercept = line_fit(counts, volts)
    if slope == 0:
        raise MeasureError("the output does not move with the count")
    return max(abs(volt - (slope * count + intercept)) for count, volt in zip(counts, volts)) / abs(slope)


def inl_residuals(counts, volts):
    """Each count's distance from the best-fit line in counts of that line's step, positive where the output
    has moved further than the line. The largest magnitude is inl()."""
    slope, intercept = line_fit(counts, volts)
    if slope == 0:
        raise MeasureError("the output does not move with the count")
    return [(volt - (slope * count + intercept)) / slope for count, volt in zip(counts, volts)]


def decode(volts, zero, lsb):
    """The count that an output level stands for, from the level of count 0 and the nominal step."""
    return round((zero - volts) / lsb)


def count_misses(counts, volts, lsb):
    """Counts whose level lies more than half a nominal step from count 0's level less count steps."""
    if 0 not in counts:
        raise MeasureError("count 0 is the reference, and it was not read")
    zero = volts[counts.index(0)]
    return [count for count, volt in zip(counts, volts) if abs(zero - count * lsb - volt) > 0.5 * lsb]


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise MeasureError("nothing to take the worst of")
    return max(values, key=abs)


def figure(name, value):
    """A figure as signoff reads it."""
    if not isinstance(value, int) and not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    return f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
