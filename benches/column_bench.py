#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import figures  # noqa: E402
from measure import MeasureError, figure, read_wrdata  # noqa: E402
from model_figures import printed  # noqa: E402
from spice_run import BenchError, cpu_seconds, environment_of, ngspice  # noqa: E402
from stimulus import SEQUENCES  # noqa: E402

BENCHES = Path(__file__).resolve().parent


def power(column_log, logic_log, logic_name="logic_power_uw"):
    """Column power: the analog supply and the ACT lines from the column run, with column_ctrl in Icarus, plus the
    logic's own supply from its transistor run over the same kind of cycles, printed under logic_name."""
    analog = printed(column_log, ["analog_power_uw"])["analog_power_uw"]
    logic = printed(logic_log, [logic_name])[logic_name]
    if analog <= 0 or logic < 0:
        raise MeasureError(f"supply power must be drawn, not {analog} uW (analog) and {logic} uW (logic)")
    return [figure("power_uw", analog + logic), figure("analog_power_uw", analog), figure("logic_power_uw", logic)]


def main():
    environment = os.environ
    try:
        folder, vdd = environment_of(environment)

        # The logic's transistor run is short, so it goes beside the column run. It gives the logic's supply current
        # and its own write and read of rows 0 and 15.
        with ThreadPoolExecutor(max_workers=2) as pool:
            column = pool.submit(ngspice, BENCHES / "column.sp", folder / "column", environment)
            logic = pool.submit(ngspice, BENCHES / "logic_spice.sp", folder / "logic", environment)
            column_log, logic_log = column.result(), logic.result()

        columns = read_wrdata(folder / "column" / "column.dat")
        lines = figures.column(columns, vdd, SEQUENCES["column"]().evaluations) + power(column_log, logic_log)
        lines += [f"logic_{line}" for line in figures.logic_spice(read_wrdata(folder / "logic" / "logic_spice.dat"),
                                                                  vdd, SEQUENCES["logic_spice"]().evaluations)]
        # The logic's current held in power-down at the end of its run, beside the array and the core asleep
        lines.append(figure("logic_sleep_na", printed(logic_log, ["logic_sleep_na"])["logic_sleep_na"]))
    except (BenchError, MeasureError, ValueError) as error:
        print(f"column_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines + [figure("cpu_s", cpu_seconds())]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
