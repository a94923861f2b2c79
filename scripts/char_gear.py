#!/usr/bin/env python3
"""Gear timer on transistors, characterised for the real-number model."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import corner as corners  # noqa: E402
from scripts import lane, measure  # noqa: E402
from scripts.measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "gear_timer.sp"
LEAVES = ["gear_timer", "strongarm", "alexander_pd", "clock_buffer", "divider", "bias"]
UI = 125e-12
PERIOD = 2 * UI
PHASES = 8
# the code the logic resets to, which the bench drives
GEAR_AT = corners.GEAR_AT
# waves_N columns: time, slicer input (inp - inn), clk180, d0, d180, track, clk0
COLUMNS = 7
STOP = {0: 6.2e-9}
STOP_DEFAULT = 3.1e-9
# eight phases, three static lines and the preset case
RUNS = PHASES + 4
# a decision is read this far into its half-rate period, after the slicer and before the next edge
READ_AT = 0.8
FIGURES = ([f"track_ui_{phase}" for phase in range(PHASES)]
           + [f"track_held_{phase}" for phase in range(PHASES)]
           + ["power_uw", "no_start_one", "no_start_zero", "no_start_idle", "no_start_preset",
              "track_force_delay_ps", "track_after_release_ui"])
FLAGS = [name for name in FIGURES if name.startswith(("track_held_", "no_start_"))]
FIGURE_LINE = re.compile(r"^\s*([a-z_]+\d*)\s*=\s*(.*?)\s*$")


# log

def parse_figures(text):
    """The bench's printed figures by name; a missing, repeated or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"unparsed line: {line.strip()}") from None
        if not math.isfinite(number):
            raise MeasureError(f"{name} is not finite")
        found[name] = number
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MeasureError(f"missing {', '.join(missing)}")
    for name in FLAGS:
        if found[name] not in (0.0, 1.0):
            raise MeasureError(f"{name} = {found[name]:g} is not a flag")
    return found


# waveforms

def clock_edges(time, clock, vdd, after=-np.inf):
    """Rising vdd/2 crossings of a half-rate clock after a time; its period must be the half-rate
    period."""
    edges = measure.crossings(time, clock, vdd / 2)
    edges = edges[edges > after]
    if len(edges) < 3:
        raise MeasureError("fewer than three clock edges")
    periods = np.diff(edges)
    if np.any(np.abs(periods - PERIOD) > 0.05 * PERIOD):
        raise MeasureError(f"clock periods from {periods.min():.4g} to {periods.max():.4g} s")
    return edges


def decisions(time, output, edges, vdd):
    """The slicer's decision at each clock edge, read late in the period it is held for."""
    instants = edges + READ_AT * PERIOD
    instants = instants[instants <= time[-1]]
    return measure.sample(time, output, instants) > vdd / 2


def first_edge(time, line):
    edges = measure.crossings(time, line, 0.0)
    if not len(edges):
        raise MeasureError("the slicer input never crosses zero upward")
    return float(edges[0])


def start_instant(time, line, clk0, clk180, d0, d180, vdd):
    """The clk180 edge of the D180 decision that completes the start: the second of the first two
    half-rate cycles in a row in which D0 and the D180 decision after it differ."""
    edge = first_edge(time, line)
    # the clocks are judged from a few periods ahead of the first edge, after the ring has started
    zero = clock_edges(time, clk0, vdd, edge - 4 * PERIOD)
    half = clock_edges(time, clk180, vdd, edge - 4 * PERIOD)
    pairs = []
    for rising in zero[zero > edge - 2 * PERIOD]:
        later = half[(half > rising) & (half < rising + PERIOD)]
        if len(later) != 1:
            continue
        pairs.append((rising, float(later[0])))
    if len(pairs) < 2:
        raise MeasureError("fewer than two decision pairs after the first edge")
    first = decisions(time, d0, np.array([pair[0] for pair in pairs]), vdd)
    second = decisions(time, d180, np.array([pair[1] for pair in pairs]), vdd)
    count = min(len(first), len(second))
    differ = first[:count] != second[:count]
    for index in range(1, count):
        if differ[index - 1] and differ[index]:
            return pairs[index][1]
    raise MeasureError("D0 and D180 never differ on two cycles in a row")


def track_rise(time, track, vdd, after):
    rises = measure.crossings(time, track, vdd / 2)
    rises = rises[rises > after]
    if not len(rises):
        raise MeasureError("track never rises")
    return float(rises[0])


def phase_figures(data, vdd, gear_at=GEAR_AT):
    """Track's rise after the first preamble edge, in UI, and the gear latency of one start phase."""
    time, line, clk180, d0, d180, track, clk0 = (data[:, column] for column in range(COLUMNS))
    edge = first_edge(time, line)
    start = start_instant(time, line, clk0, clk180, d0, d180, vdd)
    rise = track_rise(time, track, vdd, edge)
    latency = rise - start - gear_at * PERIOD
    if latency <= 0:
        raise MeasureError(f"track rose {latency:.3g} s after the start and gear_at cycles")
    return (rise - edge) / UI, latency


def spread(values):
    """Lowest, highest and mean of a figure taken at several phases."""
    values = np.asarray(values, dtype=float)
    if not len(values) or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to summarise")
    return float(values.min()), float(values.max()), float(values.mean())


def check_agreement(printed, measured, tolerance=0.05):
    """The deck's own track figure against the waveform's, in UI."""
    if abs(printed - measured) > tolerance:
        raise MeasureError(f"the deck gives track at {printed:.3f} UI, the waveform {measured:.3f} UI")


# runs

def check_runs(log):
    """Every transient of the deck ran to its end (ngspice prints its row count only then), and
    no measure failed."""
    finished = len(re.findall(r"(?m)^No\. of Data Rows\s*:", log))
    if finished != RUNS:
        raise MeasureError(f"{finished} of {RUNS} transients finished")
    failed = re.search(r"(?im)^\s*(error: measure\s+\w+|meas .* failed!)", log)
    if failed:
        raise MeasureError(f"a measure failed: {failed.group(1).strip()}")


# The latency spreads by well under a picosecond over the start phases, so the model's
# characterisation runs the bench's second start phase alone, the first that stops early.
MODEL_PHASE = 1
MODEL_CONTROL = f"""
.control
set noaskquit
set wr_singlescale
save inp inn clk0 clk180 d0 d180 track
alterparam t_first = {1.1e-9 + MODEL_PHASE * 31.25e-12:.6e}
alterparam pre = 1
alterparam level = 0
alterparam t_release = 0.6n
alterparam t_force = 100n
reset
tran 1p {STOP_DEFAULT:.6e} 0 2p uic
let line = v(inp) - v(inn)
wrdata waves_{MODEL_PHASE} line clk180 d0 d180 track clk0
quit
.endc
"""


def coded_deck(text, gear_at=GEAR_AT):
    """The bench deck with its gear_at drivers set to the code that the latency is taken at."""
    line = re.compile(r"(?m)^\.param gear0=\S+ gear1=\S+ gear2=\S+$")
    if len(line.findall(text)) != 1:
        raise MeasureError("the gear timer deck has no single .param line for gear_at")
    bits = " ".join(f"gear{bit}={(gear_at >> bit) & 1}" for bit in range(3))
    return line.sub(f".param {bits}", text)


def staged(folder, header, netlist):
    """A run folder holding the bench deck at the logic's reset code."""
    lane.stage(folder, DECK, header, netlist)
    deck = folder / "deck.sp"
    deck.write_text(coded_deck(deck.read_text()))
    return deck


def model_deck(text):
    """The bench deck with its control block cut down to one start phase and its waveforms."""
    control = re.compile(r"(?ms)^\.control$.*?^\.endc$\n?")
    if len(control.findall(text)) != 1:
        raise MeasureError("the gear timer deck has no single control block")
    return control.sub(lambda _: MODEL_CONTROL.lstrip("\n"), text)


def characterise(folder, header, netlist, vdd):
    """gear_latency_s for the model from one start phase, and that phase's track as a report."""
    folder = Path(folder)
    deck = staged(folder, header, netlist)
    deck.write_text(model_deck(deck.read_text()))
    log = lane.run_deck(folder)
    finished = len(re.findall(r"(?m)^No\. of Data Rows\s*:", log))
    if finished != 1:
        raise MeasureError(f"{finished} of 1 transient finished")
    data = measure.read_table(folder / f"waves_{MODEL_PHASE}", COLUMNS)
    if data[-1, 0] < STOP_DEFAULT * 0.999:
        raise MeasureError(f"transient stopped at {data[-1, 0]:.4g} s")
    rise, latency = phase_figures(data, vdd)
    return {"gear_latency_s": latency}, {"gear_at": GEAR_AT, "track_ui": rise}


def bench(folder, header, netlist, vdd):
    """Every figure of the whole bench: eight start phases, the static lines and preset."""
    folder = Path(folder)
    staged(folder, header, netlist)
    return measure_run(folder, lane.run_deck(folder), vdd)


def measure_run(folder, log, vdd):
    """The figures of a finished run of the deck in folder, from its log and waveforms."""
    check_runs(log)
    figures = parse_figures(log)
    rises, latencies = [], []
    for phase in range(PHASES):
        data = measure.read_table(folder / f"waves_{phase}", COLUMNS)
        stop = STOP.get(phase, STOP_DEFAULT)
        if data[-1, 0] < stop * 0.999:
            raise MeasureError(f"phase {phase}: transient stopped at {data[-1, 0]:.4g} s")
        rise, latency = phase_figures(data, vdd)
        check_agreement(figures[f"track_ui_{phase}"], rise)
        rises.append(rise)
        latencies.append(latency)
    low, high, _ = spread(rises)
    latency_low, latency_high, latency_mean = spread(latencies)
    params = {"gear_latency_s": latency_mean}
    report = {
        "gear_at": GEAR_AT,
        "track_ui": rises,
        "track_ui_min": low,
        "track_ui_max": high,
        "gear_latency_each_s": latencies,
        "gear_latency_spread_s": latency_high - latency_low,
        "power_mw": figures["power_uw"] * 1e-3,
        "track_force_delay_ps": figures["track_force_delay_ps"],
        "track_after_release_ui": figures["track_after_release_ui"],
        "track_held": all(figures[f"track_held_{phase}"] == 1 for phase in range(PHASES)),
    }
    report.update({name: figures[name] == 1 for name in FIGURES if name.startswith("no_start_")})
    return params, report


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(ROOT / "build" / "char_gear"))
    args = parser.parse_args()
    try:
        folder, header, netlist = corners.bench_setup(args.corner, args.dir, LEAVES)
        if os.environ.get("SIGNOFF_HEADER"):
            vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            vdd = corners.values(args.corner)["vdd"]
        params, report = bench(folder, header, netlist, vdd)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"char_gear: {error}", file=sys.stderr)
        return 1
    print(f"gear_latency_s = {params['gear_latency_s']:.6g}")
    print(f"gear_latency_spread_s = {report['gear_latency_spread_s']:.6g}")
    print(f"gear_at = {report['gear_at']}")
    for phase, value in enumerate(report["track_ui"]):
        print(f"track_ui_{phase} = {value:.4g}")
    print(f"track_ui_min = {report['track_ui_min']:.4g}")
    print(f"track_ui_max = {report['track_ui_max']:.4g}")
    for name in ("no_start_one", "no_start_zero", "no_start_idle", "no_start_preset", "track_held"):
        print(f"{name} = {int(report[name])}")
    print(f"track_force_delay_ps = {report['track_force_delay_ps']:.4g}")
    print(f"track_after_release_ui = {report['track_after_release_ui']:.4g}")
    print(f"power_mw = {report['power_mw']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
