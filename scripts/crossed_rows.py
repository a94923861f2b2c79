#!/usr/bin/env python3
"""Crossed-corner cases that were mended, kept as rows: a locked corner with settings moved."""
import argparse
import os
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import corner as corners  # noqa: E402
from scripts import crossed  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# figure name: (crossing, bench, how the bench's values give the figure)
ROWS = {
    "preset_error_mv": ("ss_cold", "preset", crossed.worst(crossed.SETTLING, 1e3)),
}


class RowError(RuntimeError):
    pass


def figure(log, case, compute):
    """The row's figure from a bench log; a failed, missing or garbled measure fails."""
    failed = crossed.failed_measures(log)
    errors = [line for line in crossed.log_errors(log) if not crossed.FAILED_MEASURE.match(line)]
    if errors:
        raise RowError(f"ngspice: {errors[0]}")
    values = crossed.parse_log(log)

    def get(name):
        if name.lower() in failed:
            raise RowError(f"{name} failed")
        try:
            return crossed.lookup(values, name)
        except crossed.FigureError as error:
            raise RowError(str(error)) from None

    return compute(get, corners.values(case))


def run(name, folder):
    case, bench_name, compute = ROWS[name]
    base = corners.CROSSINGS[case][0]
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner is not None and corner != base:
        raise RowError(f"{case} is a crossing of {base}, not of {corner}")
    bench = crossed.BENCHES[bench_name]
    run_folder, header, netlist = corners.bench_setup(case, folder, bench.cells)
    log, code = crossed.run_deck(run_folder / name, bench, header, netlist)
    if code != 0:
        raise RowError(f"ngspice exited {code} in {run_folder / name}")
    return figure(log, case, compute)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=str(ROOT / "build" / "runs" / "crossed_rows"))
    args = parser.parse_args()
    started = clock.monotonic()
    try:
        for name in ROWS:
            print(f"{name} = {run(name, args.dir):.4g}")
    except (RowError, crossed.FigureError, OSError, ValueError) as error:
        print(f"crossed_rows: {error}", file=sys.stderr)
        return 1
    corners.print_bench_times(started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
