#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import modes_figures  # noqa: E402
from column_bench import power  # noqa: E402
import stimulus  # noqa: E402
from measure import MeasureError, figure, read_wrdata  # noqa: E402
from spice_run import BenchError, cpu_seconds, environment_of, ngspice  # noqa: E402

BENCHES = Path(__file__).resolve().parent

# IBIAS/4 at 25 kHz with one sleep and wake, and IBIAS/2 at 100 kHz, each with the logic's power at its rate
RUNS = {
    "quarter": (stimulus.LOW_RATE, stimulus.IBIAS / 4, True, "logic_power_25k_uw"),
    "half": (stimulus.NORMAL, stimulus.IBIAS / 2, False, "logic_power_uw"),
}


def sequences():
    return {name: stimulus.lowrate_sequence(timing, bias, sleep) for name, (timing, bias, sleep, _) in RUNS.items()}


def main():
    environment = os.environ
    try:
        folder, vdd = environment_of(environment)
        runs = sequences()

        # Each sweep runs the column deck with a stimulus of its own in its run folder, which the deck's include
        # finds before the committed one.
        for name, sequence in runs.items():
            (folder / name).mkdir(parents=True, exist_ok=True)
            (folder / name / "column_stimulus.inc").write_text(
                stimulus.deck_sources(sequence, f"lowrate {name}", cell_side=stimulus.CELL_SIDE["column"]))
        with ThreadPoolExecutor(max_workers=len(runs) + 1) as pool:
            logs = {name: pool.submit(ngspice, BENCHES / "column.sp", folder / name, environment) for name in runs}
            logic = pool.submit(ngspice, BENCHES / "logic_modes.sp", folder / "logic", environment)
            logs = {name: log.result() for name, log in logs.items()}
            logic_log = logic.result()

        lines = []
        for name, sequence in runs.items():
            record = read_wrdata(folder / name / "column.dat")
            figures = modes_figures.sweep(record, vdd, sequence.evaluations, sequence.wake)
            figures += power(logs[name], logic_log, RUNS[name][3])
            lines += [f"{name}_{line}" for line in figures]
    except (BenchError, MeasureError, ValueError) as error:
        print(f"lowrate_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines + [figure("cpu_s", cpu_seconds())]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
