#!/usr/bin/env python3
import argparse
import dataclasses
import random
from pathlib import Path

# TIMING (seconds)
EVAL_PERIOD = 10e-6
EVAL_HIGH = 8e-6
ACT_DELAY = 0.5e-6        # t0, after EVAL rises
HOLD_LEAD = 0.1e-6        # the ADC holds this long before EVAL falls
ACT_RELEASE = 0.5e-6      # ACT falls this long after EVAL falls
SETTLE_AFTER = 2e-6       # settling is judged this long after t0
TEST_CLOCK_AFTER = 0.3e-6  # in test mode, the clock's first rising edge after EVAL falls
TEST_CLOCKS = 2           # one sequencer write in each reset phase of the thermometer code
LONG_RESET_CLOCKS = 20    # EVAL held low after TEST rises and after the recovery evaluation
CLK_PERIOD = 1e-6
SETUP = 50e-9             # bench inputs lead the rising clock edge
EDGE = 1e-9
RAMP = 0.2e-6             # supply ramp from zero, short enough that the cells' power-up charge has not leaked away
LOGIC_RESET = 4e-6        # RST_N released
ROWS = 16
NUDGE = 0.3               # volts on one side of a cell at power-up
SEED = 20261225
IBIAS = 250e-9
SLEEP_DEPTH = 50e-6       # the sleep current is averaged from this long after entry
SLEEP_IDLE = 70e-6        # asleep with EVAL, ACT and CLK idle
WAKE_LEAD = 10e-6         # PD falling to the next EVAL rising, at full rate
ACT_STAGGER = 0.45e-6     # one row's ACT edge to the next when they are raised in turn, about two loop time constants

BENCH_INPUTS = ["CLK", "RST_N", "EVAL", "WE", "WADDR0", "WADDR1", "WADDR2", "WADDR3", "WDATA", "TEST", "PD"]
ACT_LINES = [f"ACT{row}" for row in range(ROWS)]


@dataclasses.dataclass(frozen=True)
class Timing:
    """An evaluation cycle's timing; the low rate stretches every interval by the same factor."""
    period: float = EVAL_PERIOD
    high: float = EVAL_HIGH
    act_delay: float = ACT_DELAY
    hold_lead: float = HOLD_LEAD
    act_release: float = ACT_RELEASE
    settle_after: float = SETTLE_AFTER
    read_after: float = 0.15e-6

    def stretched(self, factor):
        return Timing(*(value * factor for value in dataclasses.astuple(self)))


NORMAL = Timing()
LOW_RATE = NORMAL.stretched(4)    # 25 kHz, for IBIAS/4


@dataclasses.dataclass
class Evaluation:
    start: float
    rows: tuple
    expected: int
    kind: str
    act_release: float = None
    timing: Timing = NORMAL
    stagger: float = 0.0      # each row's ACT rises this long after the one before, in row order

    def __post_init__(self):
        if self.act_release is None:
            self.act_release = self.timing.act_release

    @property
    def t0(self):
        return self.start + self.timing.act_delay

    def edge(self, index):
        """When the ACT line of the index-th row rises."""
        return self.t0 + index * self.stagger

    @property
    def fall(self):
        return self.start + self.timing.high

    @property
    def hold(self):
        return self.fall - self.timing.hold_lead

    @property
    def settle(self):
        return self.t0 + self.timing.settle_after

    @property
    def read(self):
        """A moment after the hold, with ACT still high, where the held value is read."""
        return self.fall + self.timing.read_after


class Timeline:
    """Logic levels of the bench's sources, as changes in time."""

    def __init__(self, names, high=()):
        self.changes = {name: [(0.0, int(name in high))] for name in names}
        self.end = 0.0

    def set(self, name, time, level):
        time = round(time, 12)
        changes = self.changes[name]
        if time < changes[-1][0]:
            raise ValueError(f"{name}: change at {time} comes before {changes[-1][0]}")
        if changes[-1][1] != level:
            changes.append((time, level))
        self.end = max(self.end, time)

    def level(self, name):
        return self.changes[name][-1][1]

    def pwl(self, name):
        points = [(0.0, self.changes[name][0][1])]
        for time, level in self.changes[name][1:]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
        return " ".join(f"{time * 1e6:.6g}u {{vdd*{level}}}" for time, level in points)


class Sequence:
    """Writes through the control logic and evaluations, in the order in which they happen."""

    def __init__(self, start, timing=NORMAL, bias=IBIAS):
        self.timeline = Timeline(BENCH_INPUTS + ACT_LINES + ["SAMPLE"])
        self.now = start
        self.timing = timing
        self.bias = bias
        self.evaluations = []
        self.writes = []
        self.power_cycles = []    # whole evaluation cycles over which a bench averages supply current
        self.windows = {}         # other averaging windows, by name
        self.wake = None          # PD falling, for the wake time

    def power_up(self):
        self.timeline.set("RST_N", LOGIC_RESET, 1)

    def write(self, rows_and_values):
        """One row a clock while EVAL is low. The logic takes its inputs on the rising edge 50 ns after they move."""
        line, time = self.timeline, self.now
        for row, value in rows_and_values + [(None, None)]:
            line.set("WE", time, int(row is not None))
            if row is not None:
                for bit in range(4):
                    line.set(f"WADDR{bit}", time, (row >> bit) & 1)
                line.set("WDATA", time, value)
                self.writes.append((time + SETUP, row, value))
            line.set("CLK", time + SETUP, 1)
            line.set("CLK", time + SETUP + CLK_PERIOD / 2, 0)
            time += CLK_PERIOD
        self.now = time - CLK_PERIOD + SETUP + CLK_PERIOD / 2

    def evaluate(self, rows, expected, kind, act_release=None, stagger=0.0):
        """One evaluation cycle, from EVAL rising to the end of its reset phase."""
        line, start = self.timeline, self.now
        evaluation = Evaluation(start, tuple(sorted(rows)), expected, kind, act_release, self.timing, stagger)
        if evaluation.edge(len(rows)) > evaluation.hold:
            raise ValueError(f"{kind}: the staggered ACT edges run past the hold")
        line.set("EVAL", start, 1)
        line.set("SAMPLE", evaluation.t0, 1)
        for index, row in enumerate(evaluation.rows):
            line.set(f"ACT{row}", evaluation.edge(index), 1)
        line.set("SAMPLE", evaluation.hold, 0)
        line.set("EVAL", evaluation.fall, 0)
        for row in rows:
            line.set(f"ACT{row}", evaluation.fall + evaluation.act_release, 0)
        self.evaluations.append(evaluation)
        self.now = start + self.timing.period
        return evaluation

    def clock(self, pulses, first_edge):
        """Clock pulses with the write port idle; the sequencer acts on them in test mode."""
        for pulse in range(pulses):
            edge = first_edge + pulse * CLK_PERIOD
            self.timeline.set("CLK", edge, 1)
            self.timeline.set("CLK", edge + CLK_PERIOD / 2, 0)
        return first_edge + (pulses - 1) * CLK_PERIOD + CLK_PERIOD / 2

    def idle(self, seconds):
        self.now += seconds

    def set_test(self, level):
        self.timeline.set("TEST", self.now, level)

    def set_pd(self, time, level):
        self.timeline.set("PD", time, level)
        if not level:
            self.wake = time

    def sleep(self, idle):
        """PD raised in the reset phase, everything idle for the given time, then lowered."""
        self.set_pd(self.now, 1)
        self.now += idle
        self.set_pd(self.now, 0)


def weight_pattern():
    """The written pattern: every row is written at least once each way across the bench."""
    draw = random.Random(SEED)
    pattern = [draw.randint(0, 1) for _ in range(ROWS)]
    pattern[0], pattern[1] = 1, 0
    return pattern


def power_up_states():
    """The state each cell starts in, as mismatch would set it on silicon."""
    draw = random.Random(SEED + 2)
    return [draw.randint(0, 1) for _ in range(ROWS)]


def count_order():
    draw = random.Random(SEED + 1)
    order = list(range(ROWS))
    draw.shuffle(order)
    return order


def column_sequence():
    """Pattern write, one-hot read back, all ones, counts 0 to 16, one early ACT release."""
    sequence = Sequence(start=6e-6)
    sequence.power_up()
    pattern = weight_pattern()
    sequence.write(list(enumerate(pattern)))
    sequence.idle(EVAL_PERIOD - EVAL_HIGH)
    for row in range(ROWS):
        sequence.evaluate([row], pattern[row], "readback")
    sequence.write([(row, 1) for row in range(ROWS)])
    sequence.idle(EVAL_PERIOD - EVAL_HIGH)
    order = count_order()
    sequence.power_cycles = [sequence.evaluate(order[:count], count, "count") for count in range(ROWS + 1)]
    sequence.evaluate(order, ROWS, "act_early", act_release=0.2e-6)
    return sequence


def mismatch_sequence():
    """Weights from power-up states, no logic: counts 0, 8 and 16."""
    sequence = Sequence(start=6e-6)
    order = count_order()
    for count in (0, 8, 16):
        sequence.evaluate(order[:count], count, "count")
    return sequence


def testmode_normal_sequence():
    """Normal-mode counts 0 to 16 with every cell powered up holding one, the references of the test run. It runs
    beside the test run, as a deck of its own from the supply ramp, and writes nothing: the column bench shows the
    write port, and the test run's sequencer writes every weight."""
    sequence = Sequence(start=6e-6)
    sequence.power_up()
    order = list(range(ROWS))
    for count in range(ROWS + 1):
        sequence.evaluate(order[:count], count, "count")
    return sequence


def testmode_sequence():
    """The sequencer's test run from the supply ramp, the tester playing only TEST, EVAL, CLK and ACT. The cells
    hold their power-up states until the sequencer clears them."""
    sequence = Sequence(start=6e-6)
    sequence.power_up()
    order = list(range(ROWS))

    # clear, then the thermometer code, one row written in each reset phase after ACT has fallen
    sequence.set_test(1)
    sequence.now = sequence.clock(LONG_RESET_CLOCKS, sequence.now + SETUP) + EVAL_PERIOD - EVAL_HIGH
    for count in range(ROWS + 1):
        evaluation = sequence.evaluate(order, count, "test")
        if count < ROWS:
            sequence.clock(TEST_CLOCKS, evaluation.start + EVAL_HIGH + TEST_CLOCK_AFTER)

    # mux steps and recovery with every weight one
    for kind in ("mux_vcm", "mux_vrz", "mux_nb", "recovery"):
        sequence.evaluate(order, ROWS, kind)

    # clear and arm in the second long reset phase, then the injection unit alone
    last = sequence.evaluations[-1]
    first_edge = last.start + EVAL_HIGH + last.act_release + TEST_CLOCK_AFTER
    sequence.now = sequence.clock(LONG_RESET_CLOCKS, first_edge) + EVAL_PERIOD - EVAL_HIGH
    sequence.evaluate(order, 1, "injection")
    return sequence


def logic_spice_sequence():
    """Each value written into the first and the last row, each read back, the last two evaluations whole cycles
    with CLK idle, as in the column bench's count sweep, and then PD held with every input idle."""
    sequence = Sequence(start=6e-6)
    sequence.power_up()
    first, last = LOGIC_SPICE_ROWS
    sequence.write([(first, 1), (last, 0)])
    sequence.idle(EVAL_PERIOD - EVAL_HIGH)
    sequence.evaluate([], 0, "count")
    sequence.evaluate([first], 1, "readback")
    sequence.evaluate([last], 0, "readback")
    sequence.write([(first, 0), (last, 1)])
    sequence.idle(EVAL_PERIOD - EVAL_HIGH)
    sequence.power_cycles = [sequence.evaluate([first], 0, "readback"), sequence.evaluate([last], 1, "readback")]
    sequence.set_pd(sequence.now, 1)
    sequence.windows["sleep"] = (sequence.now + SLEEP_DEPTH, sequence.now + SLEEP_IDLE)
    sequence.now += SLEEP_IDLE
    return sequence


def powerdown_sequence():
    """A pattern stored and read, PD raised in the middle of an evaluation, asleep first with every input idle and
    then with EVAL and ACT running, woken, and the pattern read back from its ones and from its zeros."""
    sequence = Sequence(start=6e-6)
    sequence.power_up()
    pattern = weight_pattern()
    ones = [row for row in range(ROWS) if pattern[row]]
    zeros = [row for row in range(ROWS) if not pattern[row]]
    everything = list(range(ROWS))
    sequence.write(list(enumerate(pattern)))
    sequence.idle(EVAL_PERIOD - EVAL_HIGH)
    sequence.evaluate([], 0, "zero")
    sequence.evaluate(ones, len(ones), "before")

    entry = sequence.evaluate(ones, len(ones), "entry")
    sequence.set_pd(entry.start + EVAL_HIGH / 2, 1)
    asleep = entry.fall + entry.act_release
    sequence.windows["sleep"] = (asleep + SLEEP_DEPTH, asleep + SLEEP_IDLE)
    sequence.now = asleep + SLEEP_IDLE

    running = [sequence.evaluate(everything, 0, "asleep") for _ in range(2)]
    sequence.windows["asleep_running"] = (running[0].start, sequence.now)
    sequence.set_pd(sequence.now, 0)
    sequence.idle(WAKE_LEAD)

    sequence.evaluate(ones, len(ones), "wake")
    sequence.evaluate(ones, len(ones), "readback")
    sequence.evaluate(zeros, 0, "readback")
    sequence.write([(row, 1) for row in everything])
    sequence.idle(EVAL_PERIOD - EVAL_HIGH)
    sequence.evaluate(everything, ROWS, "full")
    return sequence


def lowrate_sequence(timing, bias, sleep):
    """All ones written, counts 0 to 16 at the given timing and bias, and optionally one sleep and a wake
    evaluation of count 16 whose EVAL rises WAKE_LEAD after PD falls, stretched as the timing is."""
    sequence = Sequence(start=6e-6, timing=timing, bias=bias)
    sequence.power_up()
    sequence.write([(row, 1) for row in range(ROWS)])
    sequence.idle(timing.period - timing.high)
    order = count_order()
    sequence.power_cycles = [sequence.evaluate(order[:count], count, "count") for count in range(ROWS + 1)]
    if sleep:
        stretch = timing.period / EVAL_PERIOD
        sequence.sleep(2 * timing.period)
        sequence.idle(WAKE_LEAD * stretch)
        sequence.evaluate(order, ROWS, "wake")
    return sequence


def logic_modes_sequence():
    """column_ctrl alone: whole evaluation cycles with CLK idle at 100 kHz and at 25 kHz, then PD held with every
    input idle."""
    sequence = Sequence(start=6e-6)
    sequence.power_up()
    sequence.power_cycles = [sequence.evaluate([0], 1, "count") for _ in range(2)]
    sequence.windows["rate25"] = (sequence.now, sequence.now + 2 * LOW_RATE.period)
    sequence.timing = LOW_RATE
    for _ in range(2):
        sequence.evaluate([0], 1, "count")
    sequence.set_pd(sequence.now, 1)
    sequence.windows["sleep"] = (sequence.now + SLEEP_DEPTH, sequence.now + SLEEP_IDLE)
    sequence.now += SLEEP_IDLE
    return sequence


def macro_sequence():
    """Count 0 with every cell holding zero, then each ACT line raised over them in turn, all ones written, and
    count 16."""
    sequence = Sequence(start=6e-6)
    sequence.power_up()
    sequence.evaluate([], 0, "count")
    sequence.evaluate(list(range(ROWS)), 0, "coupling", stagger=ACT_STAGGER)
    sequence.write([(row, 1) for row in range(ROWS)])
    sequence.idle(EVAL_PERIOD - EVAL_HIGH)
    sequence.evaluate(list(range(ROWS)), ROWS, "count")
    return sequence


LOGIC_SPICE_ROWS = (0, 15)
SEQUENCES = {"column": column_sequence, "mismatch": mismatch_sequence, "testmode": testmode_sequence,
             "testmode_normal": testmode_normal_sequence, "logic_spice": logic_spice_sequence,
             "powerdown": powerdown_sequence, "logic_modes": logic_modes_sequence,
             "macro": macro_sequence}
# Benches with logic whose cells all power up holding one value: the normal-mode references read ones that are never
# written, and the macro starts from zeros.
POWER_UP = {"testmode_normal": 1, "macro": 0}
LOGIC = {"column": True, "mismatch": False, "testmode": True, "testmode_normal": True, "logic_spice": True,
         "powerdown": True, "logic_modes": True, "macro": True}
BENCH_ROWS = {"column": range(ROWS), "mismatch": range(ROWS), "testmode": range(ROWS), "testmode_normal": range(ROWS),
              "logic_spice": LOGIC_SPICE_ROWS, "powerdown": range(ROWS), "logic_modes": [0], "macro": range(ROWS)}
# A cell's sides as each deck names them. signoff spells a drawn block's inner nets for the blocks that a deck
# instantiates itself, and benches/spice_run.py does so for the commands' decks.
CELL_SIDE = {"column": "xdut.xarray.xrow{row}.{side}", "mismatch": "xarray.xrow{row}.{side}",
             "testmode": "xdut.xarray.xrow{row}.{side}", "testmode_normal": "xdut.xarray.xrow{row}.{side}",
             "logic_spice": "xarray.xrow{row}.{side}", "powerdown": "xdut.xarray.xrow{row}.{side}",
             "logic_modes": None, "macro": "xdut.xarray.xrow{row}.{side}"}


def sources(name):
    """The deck lines that drive a committed bench's inputs through kit buffers."""
    return deck_sources(SEQUENCES[name](), name, BENCH_ROWS[name], LOGIC[name], CELL_SIDE[name], POWER_UP.get(name))


def deck_sources(sequence, title, rows=range(ROWS), logic=True, cell_side=None, level=None):
    """A sequence as deck lines: a kit buffer on each input, the cells' power-up states when the deck holds the
    array (cell_side names a cell's side), the bias and the stop time, and the averaging windows."""
    line = sequence.timeline
    lines = [f"* generated by benches/stimulus.py {title}; edit the generator, not this file", ""]
    inputs = (BENCH_INPUTS if logic else ["EVAL"]) + [f"ACT{row}" for row in rows] + ["SAMPLE"]
    for signal in inputs:
        supply = "VACT" if signal in ACT_LINES else "VBENCH"
        lines.append(f"v_{signal.lower()} {signal}_SRC 0 pwl({line.pwl(signal)})")
        lines.append(f"xbuf_{signal.lower()} {signal} {signal}_SRC {supply} 0 sg13g2_buf_1")
    lines.append("xinv_sample SAMPLE_N SAMPLE VBENCH 0 sg13g2_inv_1")
    if not logic:
        lines.append("xinv_eval EVAL_N EVAL VBENCH 0 sg13g2_inv_1")

    # A small charge on one side of each cell at t = 0, with the supplies still at zero, decides how it powers up.
    # The benches that write their weights start from seeded random states, the others from one value, all ones
    # unless the bench names another. Every bench holds the whole array, so every cell gets its state, driven or not.
    if cell_side:
        if level is None:
            level = None if logic else 1
        states = power_up_states() if level is None else [level] * ROWS
        sides = [cell_side.format(row=row, side="q" if states[row] else "qb") for row in range(ROWS)]
        nudges = [f"v({side})={NUDGE}" for side in sides]
        lines += [".ic " + " ".join(nudges[start:start + 4]) for start in range(0, len(nudges), 4)]
    lines.append(f".param tstop={(sequence.now + 1e-6) * 1e6:.6g}u ramp={RAMP * 1e6:.6g}u "
                 f"ibias={sequence.bias * 1e9:.6g}n")
    windows = dict(sequence.windows)
    if cycles := sequence.power_cycles:
        windows["power"] = (cycles[0].start, cycles[-1].start + cycles[-1].timing.period)
    for window, (start, end) in sorted(windows.items()):
        lines.append(f".param {window}_from={start * 1e6:.6g}u {window}_to={end * 1e6:.6g}u")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="writes a bench's stimulus")
    parser.add_argument("bench", choices=sorted(SEQUENCES))
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    arguments.output.write_text(sources(arguments.bench))


if __name__ == "__main__":
    main()
