#!/usr/bin/env python3
"""Block characterisation for the real-number model at one corner."""
import argparse
import os
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import char_gear, char_line, char_loop, model_params  # noqa: E402
from scripts import corner as corners  # noqa: E402
from scripts.measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["rx_frontend", "ctle", "strongarm", "alexander_pd", "charge_pump", "loop_filter",
          "centring_dac", "vco", "clock_buffer", "divider", "deser4", "bias", "gear_timer"]

def check(params):
    """The set as the model's parameter file takes it: every key once, sized and finite."""
    try:
        model_params.check(params)
    except model_params.ParamsError as error:
        raise MeasureError(f"characterisation: {error}") from error
    return params


def scalars(report, prefix=""):
    """The numbers of a nested report as one flat dict, names joined by underscores."""
    flat = {}
    for key, value in report.items():
        part = "_".join(str(item) for item in key) if isinstance(key, tuple) else str(key)
        name = f"{prefix}{part}"
        if isinstance(value, dict):
            flat.update(scalars(value, f"{name}_"))
        elif isinstance(value, (int, float)) and not isinstance(value, bool):
            flat[name] = float(value)
    return flat


def characterise(folder, header, netlist, corner):
    """The line, the loop and the gear timer side by side, each in a folder of its own."""
    folder = Path(folder)
    started = clock.process_time()
    children = os.times()
    with ThreadPoolExecutor(max_workers=corners.workers(3)) as pool:
        line = pool.submit(char_line.characterise, folder / "line", header, netlist, corner["vdd"])
        loop = pool.submit(char_loop.characterise, folder / "loop", header, netlist, corner["vdd"])
        gear = pool.submit(char_gear.characterise, folder / "gear", header, netlist, corner["vdd"])
        loop_params, report = loop.result()
        gear_params, gear_report = gear.result()
        params = {**line.result(), **loop_params, **gear_params}
        report.update({f"gear_{key}": value for key, value in gear_report.items()})
    after = os.times()
    params.update({
        "ui_s": 125e-12, "vdd_v": corner["vdd"], "temp_c": corner["temp"],
        "res_scale": corner["res_scale"], "cap_scale": corner["cap_scale"],
        "wire_scale": corner["wire_scale"],
    })
    seconds = (clock.process_time() - started + after.children_user - children.children_user
               + after.children_system - children.children_system)
    return check(params), scalars(report), seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(ROOT / "build" / "characterise"))
    parser.add_argument("--wire-scale", type=float)
    parser.add_argument("--params", help="also write the model's parameter file here")
    args = parser.parse_args()
    try:
        folder, header, netlist = corners.bench_setup(args.corner, args.dir, LEAVES, args.wire_scale)
        corner = corners.values(args.corner, args.wire_scale)
        params, report, seconds = characterise(folder / "characterise", header, netlist, corner)
    except (MeasureError, OSError, ValueError, KeyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    if args.params:
        command = "python3 scripts/characterise.py --corner " + args.corner + \
            (f" --wire-scale {args.wire_scale}" if args.wire_scale else "") + f" --params {args.params}"
        model_params.write(args.params, params, [
            f"Model parameters characterised on the schematic at {corner['name']}, generated file.",
            f"Made by: {command}",
            f"Run folder: {folder / 'characterise'}"])
    for key, value in params.items():
        if not isinstance(value, (list, tuple)):
            print(f"{key} = {value:.6g}")
    for key, value in report.items():
        print(f"{key} = {value:.6g}")
    print(f"characterise_cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
