#!/usr/bin/env python3
"""Second-review cases on the front end and the pump: calibration residual, pump current in preset."""
import argparse
import re
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import corner as corners  # noqa: E402
from scripts import lane  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = {
    "rx_frontend": ["rx_frontend", "ctle", "bias"],
    "pd_cp": ["alexander_pd", "charge_pump"],
}


class ReviewError(RuntimeError):
    pass


def values(log, names):
    """The printed 'name = number' values of a deck's log, each exactly once."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
        if len(hits) != 1:
            raise ReviewError(f"{name}: {len(hits)} values printed")
        found[name] = float(hits[0])
    return found


def run(deck, folder, header, netlist):
    return lane.run_deck(lane.stage(folder, ROOT / "benches" / f"{deck}.sp", header, netlist))


def figures(frontend_log, pump_log):
    front = values(frontend_log, ["residual_one_uv", "residual_zero_uv"])
    pump = values(pump_log, ["i_preset_worst"])
    return {
        "cal_residual_uv": max(abs(front["residual_one_uv"]), abs(front["residual_zero_uv"])),
        "preset_current_na": abs(pump["i_preset_worst"]) * 1e9,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(ROOT / "build" / "review"))
    args = parser.parse_args()
    started = clock.monotonic()
    try:
        logs = {}
        for deck, cells in CELLS.items():
            folder, header, netlist = corners.bench_setup(args.corner, args.dir, cells)
            logs[deck] = run(deck, folder / deck, header, netlist)
        results = figures(logs["rx_frontend"], logs["pd_cp"])
    except (ReviewError, lane.MeasureError, OSError, ValueError) as error:
        print(f"review: {error}", file=sys.stderr)
        return 1
    for key, value in results.items():
        print(f"{key} = {value:.4g}")
    corners.print_bench_times(started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
