#!/usr/bin/env python3
"""Offset bench: slicer offsets after the logic's trim search, fixed-seed and carry mismatch draws."""
import argparse
import math
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import corner as corners  # noqa: E402
from scripts import lane  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "strongarm_offset.sp"
CARRY = ROOT / "benches" / "strongarm_offset_carry.txt"
SEEDS = 8
SIGMA = 0.015
# devices that a named draw leaves out take their values from this seed
FILL_SEED = 100
SEQUENCER = ROOT / "rtl" / "rx_sequencer.sv"
MARK = "* mismatch of the draw"


class OffsetError(RuntimeError):
    pass


# Draws

def devices(netlist):
    """The transistors of the strongarm cell, in netlist order."""
    match = re.search(r"(?ims)^\.subckt\s+strongarm\s.*?^\.ends\b", netlist)
    if not match:
        raise OffsetError("the netlist has no strongarm subcircuit")
    names = re.findall(r"(?im)^(n\S+)\s", match.group(0))
    if not names:
        raise OffsetError("the strongarm subcircuit has no transistors")
    return names


def seeded(seed, names):
    """Threshold shifts in volts, one for each device in order."""
    values = np.random.default_rng(seed).normal(0, SIGMA, len(names))
    return {name: float(value) for name, value in zip(names, values)}


def named(path, names):
    """A draw file's shifts in volts, with the fill seed's for the devices it leaves out."""
    values = seeded(FILL_SEED, names)
    cell = {name.lower(): name for name in names}
    given = set()
    for row, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split("#")[0].split()
        if not words:
            continue
        where = f"{Path(path).name} line {row}"
        if len(words) != 2:
            raise OffsetError(f"{where}: expected a device and its shift in mV")
        device, text = words[0].lower(), words[1]
        if device not in cell:
            raise OffsetError(f"{where}: the strongarm cell has no {words[0]}")
        if device in given:
            raise OffsetError(f"{where}: {words[0]} is given twice")
        values[cell[device]] = number(text, f"{where}: the shift of {words[0]}") * 1e-3
        given.add(device)
    return values


def draws(netlist, carry=CARRY):
    names = devices(netlist)
    found = {f"seed{seed}": seeded(seed, names) for seed in range(1, SEEDS + 1)}
    found["carry"] = named(carry, names)
    return found


def deck(values):
    """The bench deck with one draw's alter lines below its mismatch label."""
    text = DECK.read_text()
    label = rf"(?m)^{re.escape(MARK)}\n"
    if len(re.findall(label, text)) != 1:
        raise OffsetError(f"{DECK.name} needs the line '{MARK}' exactly once")
    lines = "".join(f"alter @n.x1.{name.lower()}[delvtrand] = {volts:.6g}\n"
                    for name, volts in values.items())
    lines += f"let window = {squelch() + 1}\n"
    return re.sub(label, lambda match: match.group(0) + lines, text)


# The logic's codes

def trim(code):
    """Signed trim code that the logic sends for threshold code x (x ^ 0x7F)."""
    return 127 - code


def squelch(source=SEQUENCER):
    """The idle squelch in threshold codes, as the sequencer declares it."""
    try:
        text = Path(source).read_text()
    except OSError as error:
        raise OffsetError(f"cannot read the squelch: {error}") from None
    found = re.findall(r"(?m)^\s*localparam\s+logic\s*\[7:0\]\s*SQUELCH\s*=\s*8'd(\d+)\s*;", text)
    if len(found) != 1:
        raise OffsetError(f"{Path(source).name} declares SQUELCH {len(found)} times, not once")
    return int(found[0])


def data_code(code, squelched=None):
    """The data slicers' squelched code; the search's ends stay as they are."""
    squelched = squelch() if squelched is None else squelched
    if code in (0, 255):
        return code
    return min(code + squelched, 255)


def window(code, squelched=None):
    """Threshold codes the deck measures after a search that ends on code."""
    squelched = squelch() if squelched is None else squelched
    if code in (0, 255):
        return [code]
    return list(range(code, min(code + squelched + 1, 256)))


# Logs

def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise OffsetError(f"{name} is garbled: {text!r}") from None
    if not math.isfinite(value):
        raise OffsetError(f"{name} is garbled: {text!r}")
    return value


def single(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
    if len(found) != 1:
        raise OffsetError(f"{len(found)} values of {name}")
    return number(found[0], name)


def parse(log):
    """One draw's log: untrimmed offset, search result and offsets in mV by threshold code."""
    failures = single(log, "sim_failures")
    if failures != 0:
        raise OffsetError(f"{failures:g} failed transients")
    code = single(log, "code")
    if code != int(code) or not 0 <= code <= 255:
        raise OffsetError(f"search result {code:g} is not a code")
    code = int(code)
    pairs = re.findall(r"(?m)^offset_mv_at_(\d+) = (\S+)\s*$", log)
    offsets = {int(at): number(value, f"offset_mv_at_{at}") for at, value in pairs}
    if len(pairs) != len(offsets) or sorted(offsets) != window(code):
        raise OffsetError(f"offsets at codes {[int(at) for at, _ in pairs]} after a search "
                          f"ending on {code}")
    return {"untrimmed": single(log, "untrimmed_mv"), "code": code, "offsets": offsets}


def roles(parsed):
    """Residuals of one draw as an edge and as a data slicer, its steps and the squelch's move."""
    code, offsets = parsed["code"], parsed["offsets"]
    data = data_code(code)
    codes = sorted(offsets)
    return {"code": code, "data_code": data, "edge": offsets[code], "data": offsets[data],
            "steps": [offsets[at] - offsets[at + 1] for at in codes[:-1]],
            "squelch": offsets[code] - offsets[data] if data != code else None,
            "untrimmed": parsed["untrimmed"]}


def summarise(logs, names):
    """Figures over every draw, and each draw's results, from the draws' logs."""
    missing = [name for name in names if name not in logs]
    if missing:
        raise OffsetError(f"no log of draw {', '.join(missing)}")
    results = {}
    for name in names:
        try:
            results[name] = roles(parse(logs[name]))
        except OffsetError as error:
            raise OffsetError(f"draw {name}: {error}") from None

    edge = [result["edge"] for result in results.values()]
    data = [result["data"] for result in results.values()]
    worst = max(edge + data, key=abs)
    figures = {"residual_mv": abs(worst), "worst_signed_mv": worst,
               "residual_edge_mv": max(edge, key=abs), "residual_data_mv": max(data, key=abs)}

    # draws left at an end of the range have no steps and no squelch
    steps = [step for result in results.values() for step in result["steps"]]
    moves = [result["squelch"] for result in results.values() if result["squelch"] is not None]
    if steps:
        figures.update(trim_step_max_mv=max(steps), trim_step_min_mv=min(steps))
    if moves:
        figures.update(squelch_min_mv=min(moves), squelch_max_mv=max(moves))

    untrimmed = [result["untrimmed"] for result in results.values()]
    figures["untrimmed_rms_mv"] = math.sqrt(sum(value * value for value in untrimmed) / len(untrimmed))
    figures["draws"] = len(results)
    return figures, results


def describe(name, result):
    steps = " ".join(f"{step:.2f}" for step in result["steps"]) or "none"
    return (f"draw {name}: x {result['code']}, untrimmed {result['untrimmed']:+.1f} mV, "
            f"edge trim {trim(result['code']):+d} left {result['edge']:+.2f} mV, "
            f"data trim {trim(result['data_code']):+d} left {result['data']:+.2f} mV, "
            f"steps {steps} mV")


# Runs

def measure(folder, header, netlist, jobs=1):
    """Runs every draw, jobs at a time: the figures and each draw's results."""
    found = draws(netlist)

    def one(name):
        run_folder = lane.stage(Path(folder) / name, DECK, header, netlist)
        (run_folder / "deck.sp").write_text(deck(found[name]))
        return lane.run_deck(run_folder)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(one, name) for name in found}
        try:
            logs = {name: future.result() for name, future in futures.items()}
        except BaseException:
            for future in futures.values():
                future.cancel()
            raise
    return summarise(logs, list(found))


def run(folder, header, netlist, jobs=1):
    return measure(folder, header, netlist, jobs)[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(ROOT / "build" / "offset"))
    args = parser.parse_args()
    started = clock.monotonic()
    try:
        folder, header, netlist = corners.bench_setup(args.corner, args.dir, ["strongarm"])
        figures, results = measure(folder / "offset", header, netlist, corners.workers(3))
    except (OffsetError, lane.MeasureError, OSError, ValueError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    for name, result in results.items():
        print(describe(name, result))
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    corners.print_bench_times(started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
