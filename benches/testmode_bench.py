#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import figures  # noqa: E402
from measure import MeasureError, figure, read_wrdata  # noqa: E402
from spice_run import BenchError, cpu_seconds, environment_of, ngspice  # noqa: E402
from stimulus import SEQUENCES  # noqa: E402

BENCHES = Path(__file__).resolve().parent


def main():
    environment = os.environ
    try:
        folder, vdd = environment_of(environment)

        # The normal-mode counts need nothing from the test run, so the two decks run side by side, each from its
        # own supply ramp at the same corner.
        runs = {}
        with ThreadPoolExecutor(max_workers=2) as pool:
            for name in ("testmode_normal", "testmode"):
                runs[name] = pool.submit(ngspice, BENCHES / f"{name}.sp", folder / name, environment)
            for run in runs.values():
                run.result()

        normal, test = ((read_wrdata(folder / name / f"{name}.dat"), SEQUENCES[name]().evaluations)
                        for name in ("testmode_normal", "testmode"))
        lines = figures.testmode(normal, test, vdd)
    except (BenchError, MeasureError, ValueError) as error:
        print(f"testmode_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines + [figure("cpu_s", cpu_seconds())]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
