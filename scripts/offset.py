#!/usr/bin/env python3
"""Offset bench: slicer offset before and after the trim search, fixed-seed mismatch."""
import argparse
import re
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import corner as corners  # noqa: E402
from scripts import lane  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "strongarm_offset.sp"
SEEDS = 8


class OffsetError(RuntimeError):
    pass


def parse(log):
    """Per-seed residuals and the summary lines of the offset deck's log."""
    residuals = [float(value) for value in re.findall(r"(?m)^seed \d+ residual_mv = (\S+)$", log)]
    untrimmed = [float(value) for value in re.findall(r"(?m)^seed \d+ untrimmed_mv = (\S+)$", log)]
    failures = re.findall(r"(?m)^sim_failures = (\S+)$", log)
    if len(residuals) != SEEDS or len(untrimmed) != SEEDS:
        raise OffsetError(f"{len(residuals)} residuals and {len(untrimmed)} offsets of {SEEDS} seeds")
    if len(failures) != 1 or float(failures[0]) != 0:
        raise OffsetError(f"failed transients in the bisection: {failures}")
    worst = max(residuals, key=abs)
    rms = (sum(value * value for value in untrimmed) / SEEDS) ** 0.5
    return {"residual_mv": abs(worst), "worst_signed_mv": worst, "untrimmed_rms_mv": rms}


def run(folder, header, netlist):
    return parse(lane.run_deck(lane.stage(folder, DECK, header, netlist)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(ROOT / "build" / "offset"))
    args = parser.parse_args()
    started = clock.monotonic()
    try:
        folder, header, netlist = corners.bench_setup(args.corner, args.dir, ["strongarm"])
        results = run(folder / "offset", header, netlist)
    except (OffsetError, lane.MeasureError, OSError, ValueError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    for key, value in results.items():
        print(f"{key} = {value:.4g}")
    print(f"seeds = {SEEDS}")
    corners.print_bench_times(started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
