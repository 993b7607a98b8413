#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import modes_figures  # noqa: E402
from measure import MeasureError, figure, read_wrdata  # noqa: E402
from model_figures import printed  # noqa: E402
from spice_run import BenchError, cpu_seconds, environment_of, ngspice  # noqa: E402
from stimulus import SEQUENCES  # noqa: E402

BENCHES = Path(__file__).resolve().parent


def sleep_current(column_log, logic_log):
    """Current asleep with every input idle: the analog supply and the ACT lines from the column run, and the
    logic's own supply from its transistor run held in power-down."""
    analog = printed(column_log, ["sleep_analog_na", "asleep_running_na"])
    logic = printed(logic_log, ["logic_sleep_na"])["logic_sleep_na"]
    if analog["sleep_analog_na"] < 0 or logic < 0:
        raise MeasureError(f"a supply gives current back while asleep ({analog['sleep_analog_na']} nA analog, "
                           f"{logic} nA logic), so the sleep window has not settled")
    return [
        figure("sleep_current_na", analog["sleep_analog_na"] + logic),
        figure("sleep_analog_na", analog["sleep_analog_na"]),
        figure("sleep_logic_na", logic),
        figure("asleep_running_na", analog["asleep_running_na"]),
    ]


def main():
    environment = os.environ
    try:
        folder, vdd = environment_of(environment)
        with ThreadPoolExecutor(max_workers=2) as pool:
            column = pool.submit(ngspice, BENCHES / "powerdown.sp", folder / "powerdown", environment)
            logic = pool.submit(ngspice, BENCHES / "logic_modes.sp", folder / "logic", environment)
            column_log, logic_log = column.result(), logic.result()
        record = read_wrdata(folder / "powerdown" / "powerdown.dat")
        lines = modes_figures.powerdown(record, vdd, SEQUENCES["powerdown"]()) + sleep_current(column_log, logic_log)
    except (BenchError, MeasureError, ValueError) as error:
        print(f"powerdown_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines + [figure("cpu_s", cpu_seconds())]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
