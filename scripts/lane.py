#!/usr/bin/env python3
"""Lane bench: VCO tuning, then the transistor lane with a PRBS7 burst."""
import argparse
import os
import re
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import corner as corners  # noqa: E402
from scripts import measure  # noqa: E402
from scripts.measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = 125e-12
F_VCO = 4e9
PREAMBLE = 32
PAYLOAD = 210
T_PRESET = 4e-9
T_STOP = T_PRESET + 232 * UI
GEAR_UI = 24
EDGE = 25e-12
SWING = 0.45
COMMON_MODE = 0.45
LEAVES = ["rx_frontend", "ctle", "strongarm", "alexander_pd", "charge_pump", "loop_filter",
          "centring_dac", "vco", "clock_buffer", "divider", "deser4", "bias"]
BENCH_PARTS = ["channel", "bench_tx"]
DATA = [f"data{index}" for index in range(8)]
EDGES = [f"edge{index}" for index in range(8)]
CAPTURE_DELAY = 500e-12
KVCO_ICP_TARGET = 2e9 * 43e-6
WAVE_COLUMNS = 1 + 6 + len(DATA) + len(EDGES)


def standin_netlist(blocks):
    """The behavioural stand-ins of the named blocks, with their shared models and flop."""
    if not blocks:
        return ""
    text = (ROOT / "benches" / "standins.sp").read_text()
    pieces = re.findall(r"(?ms)^\.subckt (\S+).*?^\.ends\b[^\n]*\n", text)
    bodies = re.findall(r"(?ms)^\.subckt \S+.*?^\.ends\b[^\n]*\n", text)
    unknown = set(blocks) - set(pieces)
    if unknown:
        raise MeasureError(f"no stand-in for {', '.join(sorted(unknown))}")
    keep = [body for name, body in zip(pieces, bodies) if name in blocks or name == "standin_dff"]
    models = "".join(re.findall(r"(?m)^\.model .*\n", text.split(".subckt")[0]))
    return models + "".join(keep)


class Corner:
    """Corner settings from signoff's environment, or from the locked corner table."""

    def __init__(self, name, folder, wire_scale=None, standins=()):
        if os.environ.get("SIGNOFF_HEADER"):
            self.name = os.environ["SIGNOFF_CORNER"]
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        else:
            self.name = name
            self.header = corners.header(name, wire_scale)
            self.netlist = standin_netlist(standins) + "".join(
                (ROOT / "spice" / f"{leaf}.sp").read_text() + "\n" for leaf in LEAVES if leaf not in standins)
            self.folder = Path(folder)
            self.vdd = corners.corners()[name]["vdd"]
            self.seed = 1
        self.folder.mkdir(parents=True, exist_ok=True)

    def prepare(self, step, deck, stimulus, parts=("narvo_rx",)):
        """A run folder for one step: header, cells, stimulus, deck and .spiceinit."""
        folder = self.folder / step
        folder.mkdir(parents=True, exist_ok=True)
        parts = [self.netlist] + [(ROOT / "spice" / f"{name}.sp").read_text() for name in parts]
        (folder / "header.spice").write_text(self.header)
        (folder / "cells.spice").write_text("\n".join(parts) + "\n")
        (folder / "stimulus.spice").write_text(stimulus)
        (folder / ".spiceinit").write_text(corners.spiceinit())
        (folder / "deck.sp").write_text((ROOT / "benches" / deck).read_text())
        return folder


def run_ngspice(folder, expect_stop):
    """Runs deck.sp in folder; fails on any error or on a short transient."""
    started = clock.process_time()
    log = folder / "deck.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited {result.returncode} in {folder}")
    for pattern in (r"(?im)^\s*error", r"(?i)simulation interrupted", r"(?i)timestep too small",
                    r"(?i)no convergence"):
        if re.search(pattern, text):
            raise MeasureError(f"ngspice reported '{pattern}' in {log}")
    data = measure.read_table(folder / "waves.txt", expect_stop[1])
    if data[-1, 0] < expect_stop[0] * 0.999:
        raise MeasureError(f"{folder}: transient stopped at {data[-1, 0]:.4g} s")
    return data, clock.process_time() - started + child_seconds()


_children = [0.0]


def child_seconds():
    usage = os.times()
    spent = usage.children_user + usage.children_system - _children[0]
    _children[0] = usage.children_user + usage.children_system
    return spent


def bits_of(code, width):
    return [(code >> index) & 1 for index in range(width)]


def source(name, node, level):
    """A static code or control level through a source impedance."""
    return f"v{name} {node}_drive 0 {level}\nr{name} {node}_drive {node} 1k\n"


def pwl(name, node, points):
    text = " ".join(f"{t:.6e} {v}" for t, v in points)
    return f"v{name} {node}_drive 0 pwl({text})\nr{name} {node}_drive {node} 100\n"


def codes(band, centre, gain, trims, vdd, band_steps=None, centre_steps=None):
    """Stimulus lines for the macro's code inputs; steps are (time, code) lists."""
    lines = []

    def bus(prefix, width, value, steps):
        for bit in range(width):
            node = f"{prefix}{bit}"
            if steps:
                points = []
                for start, code in steps:
                    level = vdd * ((code >> bit) & 1)
                    if points:
                        points.append((start, points[-1][1]))
                    points.append((start + 20e-12, level))
                lines.append(pwl(node, node, points))
            else:
                lines.append(source(node, node, vdd * ((value >> bit) & 1)))

    bus("band", 4, band, band_steps)
    bus("centre", 8, centre, centre_steps)
    bus("cp_gain", 4, gain, None)
    for slicer, code in trims.items():
        bus(f"trim_{slicer}_", 8, code & 0xFF, None)
    return "".join(lines)


START = 1e-9


def schedule(values, dwell):
    """(time, code) steps: the first from time zero, then one every dwell after START."""
    return [(START + index * dwell if index else 0.0, value) for index, value in enumerate(values)]


def tuning_run(corner, name, band_steps, centre_steps, dwell):
    """VCO, buffers, dividers, slicers and centring DAC with codes stepped in time."""
    stop = START + dwell * max(len(band_steps), len(centre_steps))
    stimulus = codes(0, 0, 0, {"d0": 0, "d180": 0, "e90": 0, "e270": 0}, corner.vdd,
                     band_steps, centre_steps)
    stimulus += pwl("wake", "wake", [(0, 0), (300e-12, 0), (320e-12, corner.vdd)])
    stimulus += f".tran 1p {stop:.6e} uic\n"
    folder = corner.prepare(name, "lane_tune.sp", stimulus)
    data, seconds = run_ngspice(folder, (stop, 4))
    time, clk0, ctrl = data[:, 0], data[:, 1], data[:, 3]
    result = []
    for index in range(max(len(band_steps), len(centre_steps))):
        start = START + index * dwell
        freq = measure.frequency(time, clk0, corner.vdd / 2, start + 0.4 * dwell, start + dwell - 20e-12)
        level = float(np.interp(start + dwell - 20e-12, time, ctrl))
        result.append((freq, level))
    return result, seconds


def tune(corner):
    """Band, centring code and gain code, as bring-up would choose them."""
    dwell = 2.5e-9
    band_table, seconds = tuning_run(corner, "tune_band", schedule(range(16), dwell), [(0.0, 128)], dwell)
    band = int(np.argmin([abs(freq - F_VCO) for freq, _ in band_table]))

    sweep = [0, 32, 64, 96, 128, 160, 192, 224, 255]
    centre_table, more = tuning_run(corner, "tune_centre", [(0.0, band)], schedule(sweep, dwell), dwell)
    seconds += more
    freqs = np.array([freq for freq, _ in centre_table])
    if not np.all(np.diff(freqs) > 0):
        raise MeasureError(f"VCO frequency not monotonic in the centring code: {freqs}")
    guess = int(np.clip(round(np.interp(F_VCO, freqs, sweep)), 2, 253))

    fine = [guess + offset for offset in (-2, -1, 0, 1, 2)]
    fine_table, more = tuning_run(corner, "tune_fine", [(0.0, band)], schedule(fine, dwell), dwell)
    seconds += more
    pick = int(np.argmin([abs(freq - F_VCO) for freq, _ in fine_table]))
    centre = fine[pick]
    freq, level = fine_table[pick]

    volts = np.array([level for _, level in centre_table])
    kvco = float((np.interp(centre + 32, sweep, freqs) - np.interp(centre - 32, sweep, freqs))
                 / (np.interp(centre + 32, sweep, volts) - np.interp(centre - 32, sweep, volts)))
    icp = KVCO_ICP_TARGET / kvco
    gain = int(np.clip(round((icp - 30e-6) / 2e-6), 0, 15))
    return {
        "band": band, "centre": centre, "cp_gain": gain, "kvco": kvco, "ctrl": level,
        "tuned_mhz": freq / 1e6, "band_table": band_table, "centre_table": centre_table,
        "seconds": seconds,
    }


def transmitter(seed, arrival):
    """EMF waveforms of the bench transmitter: idle, 1010 preamble, PRBS7."""
    preamble = np.array([1, 0] * (PREAMBLE // 2), dtype=np.int8)
    payload = measure.prbs7(PAYLOAD)
    bits = np.concatenate((preamble, payload))
    start = arrival
    levels = [0.0]
    times = [0.0]
    previous = 0.0
    for index, bit in enumerate(bits):
        target = 1.0 if bit else -1.0
        edge = start + index * UI
        if target != previous:
            times += [edge - EDGE / 2, edge + EDGE / 2]
            levels += [previous, target]
            previous = target
    times.append(T_STOP)
    levels.append(previous)
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        text = " ".join(f"{t:.6e} {COMMON_MODE + sign * SWING / 2 * level:.5f}"
                        for t, level in zip(times, levels))
        lines.append(f"vemf{side} emf{side} 0 pwl({text})\n")
    return "".join(lines), bits


def channel_delay():
    try:
        from scripts import channel
        return channel.channel_delay_ps() * 1e-12
    except (ImportError, AttributeError):
        raise MeasureError("channel delay unavailable: scripts/channel.py has no channel_delay_ps()")


def lane_run(corner, tuning):
    rng = np.random.default_rng(corner.seed)
    arrival_pads = T_PRESET + rng.uniform(0, 2) * UI
    arrival = arrival_pads - channel_delay()
    emf, bits = transmitter(corner.seed, arrival)
    vdd = corner.vdd
    stimulus = emf
    stimulus += codes(tuning["band"], tuning["centre"], tuning["cp_gain"],
                      {"d0": 0, "d180": 0, "e90": 0, "e270": 0}, vdd)
    stimulus += pwl("wake", "wake", [(0, 0), (300e-12, 0), (320e-12, vdd)])
    stimulus += pwl("preset", "preset", [(0, vdd), (T_PRESET - 10e-12, vdd), (T_PRESET + 10e-12, 0)])
    gear = T_PRESET + GEAR_UI * UI
    stimulus += pwl("track", "track", [(0, 0), (gear - 10e-12, 0), (gear + 10e-12, vdd)])
    stimulus += source("cal_short", "cal_short", 0)
    stimulus += f".ic v(xrx.xlf.plate)={tuning['ctrl']:.5f} v(xrx.ctrl)={tuning['ctrl']:.5f}\n"
    stimulus += f".tran 1p {T_STOP:.6e} uic\n"
    folder = corner.prepare("lane", "lane.sp", stimulus, ["narvo_rx"] + BENCH_PARTS)
    data, seconds = run_ngspice(folder, (T_STOP, WAVE_COLUMNS))
    return folder, data, bits, arrival_pads, seconds


def analyse(data, bits, arrival_pads, vdd):
    time = data[:, 0]
    diff = data[:, 1] - data[:, 2]
    clk0, clk180, clk1g, supply = data[:, 3], data[:, 4], data[:, 5], -data[:, 6]
    words = data[:, 7:7 + len(DATA)]
    threshold = vdd / 2

    results = {}
    results["vco_error_mhz"] = (measure.frequency(time, clk0, threshold, T_PRESET - 1.5e-9, T_PRESET)
                                - F_VCO) / 1e6

    # deserialised words
    captures = measure.crossings(time, clk1g, threshold) + CAPTURE_DELAY
    captures = captures[(captures > T_PRESET) & (captures < time[-1])]
    sampled = np.array([measure.sample(time, words[:, column], captures)
                        for column in range(len(DATA))]).T
    decided = (sampled > threshold).astype(np.int8)
    even, odd = decided[:, 0:4], decided[:, 4:8]

    first = PREAMBLE
    received_start = captures[0] - 4 * 2 * UI
    nominal = int(round((received_start - arrival_pads) / UI))
    best = None
    for even_first in (True, False):
        stream = measure.serialise(even, odd, even_first)
        latencies = range(-nominal - 8, -nominal + 40)
        count = min(len(bits) - first, len(stream) - first - max(latencies))
        if count < 1:
            continue
        errors, latency = measure.compare(stream, bits, first, count, latencies)
        if best is None or errors < best[0]:
            best = (errors, latency, count)
    if best is None:
        raise MeasureError("no comparison possible: too few deserialised words")
    results["errors"], _, results["bits_compared"] = best

    # eye at the data-slicer inputs
    instants = np.sort(np.concatenate((measure.crossings(time, clk0, threshold),
                                       measure.crossings(time, clk180, threshold))))
    payload_start = arrival_pads + first * UI
    instants = instants[(instants > payload_start + UI) & (instants < time[-1] - UI)]
    signs = (measure.sample(time, diff, instants) > 0).astype(np.int8)
    index0 = int(round((instants[0] - arrival_pads) / UI))
    best_offset = max(range(index0 - 6, index0 + 6),
                      key=lambda offset: np.count_nonzero(signs == bits[offset:offset + len(signs)])
                      if 0 <= offset and offset + len(signs) <= len(bits) else -1)
    reference = bits[best_offset:best_offset + len(signs)]
    if len(reference) != len(signs):
        raise MeasureError("eye: sampling instants run past the sent bits")
    height, width = measure.eye(time, diff, instants, reference, UI)
    traces = {"instants": instants, "bits": reference, "arrival": arrival_pads}
    results["eye_height_mv"] = height * 1e3
    results["eye_width_ui"] = width

    stop = time[-1]
    count = int((stop - payload_start) / UI)
    results["energy_pj"] = measure.energy_per_bit(time, supply, vdd, payload_start,
                                                  payload_start + count * UI, count) * 1e12
    return results, traces


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(ROOT / "build" / "lane"))
    parser.add_argument("--wire-scale", type=float)
    parser.add_argument("--standin", action="append", default=[], choices=LEAVES,
                        help="use this block's behavioural stand-in from benches/standins.sp (bring-up only)")
    args = parser.parse_args()
    try:
        corner = Corner(args.corner, Path(args.dir) / args.corner, args.wire_scale, args.standin)
        tuning = tune(corner)
        for key in ("band", "centre", "cp_gain"):
            print(f"{key}_code = {tuning[key]}")
        print(f"kvco_ghz_per_v = {tuning['kvco'] / 1e9:.4f}")
        print(f"tuned_error_mhz = {tuning['tuned_mhz'] - F_VCO / 1e6:.3f}")
        print(f"tune_cpu_s = {tuning['seconds']:.1f}")
        folder, data, bits, arrival, seconds = lane_run(corner, tuning)
        results, traces = analyse(data, bits, arrival, corner.vdd)
        np.savez(folder / "eye.npz", **traces)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    for key, value in results.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    print(f"lane_cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
