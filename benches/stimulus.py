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

BENCH_INPUTS = ["CLK", "RST_N", "EVAL", "WE", "WADDR0", "WADDR1", "WADDR2", "WADDR3", "WDATA", "TEST"]
ACT_LINES = [f"ACT{row}" for row in range(ROWS)]


@dataclasses.dataclass
class Evaluation:
    start: float
    rows: tuple
    expected: int
    kind: str
    act_release: float = ACT_RELEASE

    @property
    def t0(self):
        return self.start + ACT_DELAY

    @property
    def hold(self):
        return self.start + EVAL_HIGH - HOLD_LEAD

    @property
    def settle(self):
        return self.t0 + SETTLE_AFTER

    @property
    def read(self):
        """A moment after the hold, with ACT still high, where the held value is read."""
        return self.start + EVAL_HIGH + 0.15e-6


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

    def __init__(self, start):
        self.timeline = Timeline(BENCH_INPUTS + ACT_LINES + ["SAMPLE"])
        self.now = start
        self.evaluations = []
        self.writes = []
        self.power_cycles = []    # whole evaluation cycles over which a bench averages supply current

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

    def evaluate(self, rows, expected, kind, act_release=ACT_RELEASE):
        """One evaluation cycle, from EVAL rising to the end of its reset phase."""
        line, start = self.timeline, self.now
        evaluation = Evaluation(start, tuple(sorted(rows)), expected, kind, act_release)
        line.set("EVAL", start, 1)
        line.set("SAMPLE", evaluation.t0, 1)
        for row in rows:
            line.set(f"ACT{row}", evaluation.t0, 1)
        line.set("SAMPLE", evaluation.hold, 0)
        line.set("EVAL", start + EVAL_HIGH, 0)
        for row in rows:
            line.set(f"ACT{row}", start + EVAL_HIGH + act_release, 0)
        self.evaluations.append(evaluation)
        self.now = start + EVAL_PERIOD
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
    """Normal-mode counts 0 to 16 with every weight written to one, the references of the test run. It runs beside
    the test run, as a deck of its own from the supply ramp."""
    sequence = Sequence(start=6e-6)
    sequence.power_up()
    sequence.write([(row, 1) for row in range(ROWS)])
    sequence.idle(EVAL_PERIOD - EVAL_HIGH)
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
    """Each value written into the first and the last row, each read back, and the last two evaluations whole
    cycles with CLK idle, as in the column bench's count sweep."""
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
    return sequence


LOGIC_SPICE_ROWS = (0, 15)
SEQUENCES = {"column": column_sequence, "mismatch": mismatch_sequence, "testmode": testmode_sequence,
             "testmode_normal": testmode_normal_sequence, "logic_spice": logic_spice_sequence}
LOGIC = {"column": True, "mismatch": False, "testmode": True, "testmode_normal": True, "logic_spice": True}
BENCH_ROWS = {"column": range(ROWS), "mismatch": range(ROWS), "testmode": range(ROWS), "testmode_normal": range(ROWS),
              "logic_spice": LOGIC_SPICE_ROWS}
# A cell's sides as each deck names them. signoff spells a drawn block's inner nets for the blocks that a deck
# instantiates itself, and benches/spice_run.py does so for the commands' decks.
CELL_SIDE = {"column": "xdut.xarray.xrow{row}.{side}", "mismatch": "xarray.xrow{row}.{side}",
             "testmode": "xdut.xarray.xrow{row}.{side}", "testmode_normal": "xdut.xarray.xrow{row}.{side}",
             "logic_spice": "xarray.xrow{row}.{side}"}


def sources(name):
    """The deck lines that drive the bench's inputs through kit buffers."""
    sequence = SEQUENCES[name]()
    line = sequence.timeline
    lines = [f"* generated by benches/stimulus.py {name}; edit the generator, not this file", ""]
    rows = list(BENCH_ROWS[name])
    inputs = (BENCH_INPUTS if LOGIC[name] else ["EVAL"]) + [f"ACT{row}" for row in rows] + ["SAMPLE"]
    for signal in inputs:
        supply = "VACT" if signal in ACT_LINES else "VBENCH"
        lines.append(f"v_{signal.lower()} {signal}_SRC 0 pwl({line.pwl(signal)})")
        lines.append(f"xbuf_{signal.lower()} {signal} {signal}_SRC {supply} 0 sg13g2_buf_1")
    lines.append("xinv_sample SAMPLE_N SAMPLE VBENCH 0 sg13g2_inv_1")
    if not LOGIC[name]:
        lines.append("xinv_eval EVAL_N EVAL VBENCH 0 sg13g2_inv_1")

    # A small charge on one side of each cell at t = 0, with the supplies still at zero, decides how it powers up.
    # The benches with logic write their weights; the mismatch bench reads the power-up states.
    # Every bench holds the whole array, so every cell gets its state, driven or not.
    states = power_up_states() if LOGIC[name] else [1] * ROWS
    sides = [CELL_SIDE[name].format(row=row, side="q" if states[row] else "qb") for row in range(ROWS)]
    nudges = [f"v({side})={NUDGE}" for side in sides]
    lines += [".ic " + " ".join(nudges[start:start + 4]) for start in range(0, len(nudges), 4)]
    lines.append(f".param tstop={(sequence.now + 1e-6) * 1e6:.6g}u ramp={RAMP * 1e6:.6g}u")
    if cycles := sequence.power_cycles:
        lines.append(f".param power_from={cycles[0].start * 1e6:.6g}u "
                     f"power_to={(cycles[-1].start + EVAL_PERIOD) * 1e6:.6g}u")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="writes a bench's stimulus")
    parser.add_argument("bench", choices=sorted(SEQUENCES))
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    arguments.output.write_text(sources(arguments.bench))


if __name__ == "__main__":
    main()
