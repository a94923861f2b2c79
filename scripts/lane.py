#!/usr/bin/env python3
"""Model and lane benches: characterisation, bring-up on the model, then the transistor lane."""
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
T_MAX = 2e-12
EDGE = 25e-12
SWING = 0.45
COMMON_MODE = 0.45
LEAVES = ["rx_frontend", "ctle", "strongarm", "alexander_pd", "charge_pump", "loop_filter",
          "centring_dac", "vco", "clock_buffer", "divider", "deser4", "bias", "gear_timer"]
BENCH_PARTS = ["channel", "bench_tx"]
SLICERS = ["d0", "d180", "e90", "e270"]
# The recovered clock follows the payload's pattern by a few hundredths of a UI, so the
# settled phase is the mean over one whole PRBS7 period at the end of the burst.
SETTLE_UI = 127
# That wander can touch the 0.05-UI lock window anywhere in the payload, so a burst's lock is
# judged over its preamble, where the specification places acquisition.
LOCK_SPAN_UI = PREAMBLE
DATA = [f"data{index}" for index in range(8)]
EDGES = [f"edge{index}" for index in range(8)]
CAPTURE_DELAY = 500e-12
WAVE_COLUMNS = 1 + 6 + len(DATA) + len(EDGES) + 1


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

    def __init__(self, name, folder, wire_scale=None, standins=(), overrides=None):
        self.name, self.wire_scale, self.overrides = name, wire_scale, dict(overrides or {})
        leaves = [leaf for leaf in LEAVES if leaf not in standins]
        self.folder, self.header, self.netlist = corners.bench_setup(name, folder, leaves, wire_scale,
                                                                     self.overrides)
        self.netlist = standin_netlist(standins) + self.netlist
        self.vdd = corners.values(name, wire_scale, self.overrides)["vdd"]
        self.seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        self.folder.mkdir(parents=True, exist_ok=True)

    def prepare(self, step, deck, stimulus, parts=("narvo_rx",)):
        """A run folder for one step: header, cells, stimulus, deck and .spiceinit."""
        parts = [self.netlist] + [(ROOT / "spice" / f"{name}.sp").read_text() for name in parts]
        return stage(self.folder / step, ROOT / "benches" / deck, self.header, "\n".join(parts) + "\n",
                     stimulus)


def stage(folder, deck, header, netlist, stimulus=None):
    """Writes a run folder: the deck, its header, cells, stimulus and .spiceinit."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    if stimulus is not None:
        (folder / "stimulus.spice").write_text(stimulus)
    (folder / ".spiceinit").write_text(corners.spiceinit())
    (folder / "deck.sp").write_text(Path(deck).read_text())
    return folder


def run_deck(folder):
    """Runs deck.sp in folder and returns its log; fails on any error ngspice reports."""
    log = folder / "deck.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited {result.returncode} in {folder}")
    for pattern in (r"(?im)^\s*error", r"(?i)simulation interrupted", r"(?i)timestep too small",
                    r"(?i)no convergence", r"(?i)op failed", r"(?i)could not be simulated",
                    r"(?i)simulation\(s\) aborted"):
        if re.search(pattern, text):
            raise MeasureError(f"ngspice reported '{pattern}' in {log}")
    return text


def run_ngspice(folder, expect_stop):
    """Runs a transient deck; fails on any error or on a short transient."""
    started = clock.process_time()
    run_deck(folder)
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


def source(name, node, level):
    """A static code or control level through a source impedance."""
    return f"v{name} {node}_drive 0 {level}\nr{name} {node}_drive {node} 1k\n"


def pwl(name, node, points):
    text = " ".join(f"{t:.6e} {v}" for t, v in points)
    return f"v{name} {node}_drive 0 pwl({text})\nr{name} {node}_drive {node} 100\n"


def codes(band, centre, gain, trims, vdd, band_steps=None, centre_steps=None,
          buses=("band", "centre", "cp_gain")):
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

    if "band" in buses:
        bus("band", 4, band, band_steps)
    if "centre" in buses:
        bus("centre", 8, centre, centre_steps)
    if "cp_gain" in buses:
        bus("cp_gain", 4, gain, None)
    for slicer, code in trims.items():
        bus(f"trim_{slicer}_", 8, code & 0xFF, None)
    return "".join(lines)


# clock pin loads at tt with the junctions in, from the charge of a full swing at 4 GHz
CLOCK_PIN_FF = {"strongarm": 1.76, "deser4": 0.23}
CLOCK_LOADS_FF = {
    "clk0": CLOCK_PIN_FF["strongarm"] + CLOCK_PIN_FF["deser4"],
    "clk90": CLOCK_PIN_FF["strongarm"],
    "clk180": CLOCK_PIN_FF["strongarm"] + 5 * CLOCK_PIN_FF["deser4"],
    "clk270": CLOCK_PIN_FF["strongarm"] + 2 * CLOCK_PIN_FF["deser4"],
    "clk_1g": 4 * CLOCK_PIN_FF["deser4"] + 2.0,
}


def dac_table(corner):
    """Centring DAC output at every code, from operating points."""
    lines = [f"vcentre{bit} centre{bit} 0 0\n" for bit in range(8)]
    lines.append(".control\n")
    previous = 0
    for code in range(256):
        for bit in range(8):
            if code == 0 or ((code ^ previous) >> bit) & 1:
                lines.append(f"alter vcentre{bit} = {corner.vdd * ((code >> bit) & 1)}\n")
        lines.append("op\nprint v(dac)\n")
        previous = code
    lines.append("quit\n.endc\n")
    folder = corner.prepare("dac_table", "lane_dac.sp", "".join(lines), ())
    started = clock.process_time()
    log = run_deck(folder)
    values = [float(value) for value in re.findall(r"(?m)^v\(dac\) = (\S+)", log)]
    if len(values) != 256:
        raise MeasureError(f"DAC table: {len(values)} operating points of 256 in {folder}")
    table = np.array(values)
    if not np.all(np.diff(table) > 0):
        raise MeasureError("centring DAC is not monotonic")
    return table, clock.process_time() - started + child_seconds()


def idle_line():
    """The far end's static level before the preamble, a run of zeros, as EMF sources."""
    return "".join(f"vemf{side} emf{side} 0 {COMMON_MODE - sign * SWING / 2:.5f}\n"
                   for side, sign in (("p", 1), ("n", -1)))


def transmitter(arrival):
    """EMF waveforms of the bench transmitter: a run of zeros, 1010 preamble, PRBS7."""
    preamble = np.array([1, 0] * (PREAMBLE // 2), dtype=np.int8)
    payload = measure.prbs7(PAYLOAD)
    bits = np.concatenate((preamble, payload))
    start = arrival
    levels = [-1.0]
    times = [0.0]
    previous = -1.0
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


def control_sources(logic, vdd):
    """Codes, wake, preset, the gear timer's code and cal_short as the logic drives them in a
    burst; track comes from the macro's own gear timer."""
    trims = {slicer: int(logic[f"trim_{slicer}"]) for slicer in SLICERS}
    lines = codes(int(logic["band"]), int(logic["centre"]), int(logic["cp_gain"]), trims, vdd)
    gear_at = int(logic.get("gear_at", corners.GEAR_AT))
    lines += "".join(source(f"gear_at{bit}", f"gear_at{bit}", vdd * ((gear_at >> bit) & 1))
                     for bit in range(3))
    lines += source("wake", "wake", vdd)
    lines += pwl("preset", "preset", [(0, vdd), (T_PRESET - 10e-12, vdd), (T_PRESET + 10e-12, 0)])
    lines += source("track_force", "track_force", 0)
    lines += source("cal_short", "cal_short", 0)
    return lines


def channel_state(current_p=0.0, current_n=0.0, via_p=0.0, via_n=0.0):
    """Parameters of the channel instance in the lane's decks: each side's DC current and its
    voltage at the input via, which set the line's inductors and T lines in a run from zero
    state."""
    return "".join(f".param idle_{name}={value:.9g}\n" for name, value in
                   (("ip", current_p), ("in", current_n), ("vp", via_p), ("vn", via_n)))


def initial_state(corner, logic, idle):
    """.ic lines for the static blocks and the channel, and the channel's DC state, from their
    operating point with the line idle."""
    stimulus = idle + control_sources(logic, corner.vdd) + channel_state()
    folder = corner.prepare("lane_op", "lane_op.sp", stimulus, ["narvo_rx"] + BENCH_PARTS)
    started = clock.process_time()
    log = run_deck(folder)
    values = re.findall(r"(?m)^(xrx\.[\w.]+|xchannel\.[\w.]+|rxp|rxn|txp|txn) = (\S+)$", log)
    if sum(name.startswith("xrx.") for name, _ in values) < 20:
        raise MeasureError(f"operating point of the static blocks not found in {folder}")
    lines = "".join(f".ic v({name})={float(value):.9g}\n" for name, value in values)
    lines += channel_state(*idle_channel(log, "xchannel"))
    return lines, clock.process_time() - started + child_seconds()


def idle_channel(log, instance):
    """Each side's DC current and input-via voltage of the channel instance, from an operating
    point's printout."""
    names = [f"l.{instance}.xp.lvia_a#branch", f"l.{instance}.xn.lvia_a#branch",
             f"{instance}.xp.v1", f"{instance}.xn.v1"]
    found = dict(re.findall(r"(?m)^(\S+) = (\S+)$", log))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the idle line's operating point lacks {', '.join(missing)}")
    try:
        return [float(found[name]) for name in names]
    except ValueError as error:
        raise MeasureError(f"the idle line's operating point is garbled: {error}") from error


def arrivals(seed, delay_ui=None):
    """First preamble edge at the pads, a seeded 0 to 2 UI after preset falls (or the given
    delay), and at the EMF."""
    if delay_ui is None:
        delay_ui = np.random.default_rng(seed).uniform(0, 2)
    arrival_pads = T_PRESET + delay_ui * UI
    return arrival_pads, arrival_pads - channel_delay()


def lane_run(corner, logic, arrival_pads, arrival):
    child_seconds()  # the CPU time counted below is this run's alone
    emf, bits = transmitter(arrival)
    idle = idle_line()
    ic_lines, op_seconds = initial_state(corner, logic, idle)
    stimulus = emf + control_sources(logic, corner.vdd) + ic_lines
    stimulus += f".tran 1p {T_STOP:.6e} 0 {T_MAX} uic\n"
    folder = corner.prepare("lane", "lane.sp", stimulus, ["narvo_rx"] + BENCH_PARTS)
    data, seconds = run_ngspice(folder, (T_STOP, WAVE_COLUMNS))
    return folder, data, bits, seconds + op_seconds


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

    # lock from the waveforms
    edge = measure.first_edge(time, diff, arrival_pads, UI, edges=PREAMBLE)
    clock_edges = np.sort(np.concatenate((measure.crossings(time, clk0, threshold),
                                          measure.crossings(time, clk180, threshold))))
    clock_edges = clock_edges[clock_edges > T_PRESET - 4 * UI]
    phase = measure.sampling_phase(clock_edges, edge, UI)
    results["lane_lock_ui"] = measure.lock_time(clock_edges, phase, edge, UI, settle_ui=SETTLE_UI,
                                                span_ui=LOCK_SPAN_UI)
    results["lane_start_phase_ui"] = measure.start_phase(clock_edges, phase, edge, UI, settle_ui=SETTLE_UI)
    results["lane_settled_phase_ui"] = measure.settled_phase(clock_edges, phase, UI, settle_ui=SETTLE_UI,
                                                        after=edge)[0] % 1
    results["lane_payload_wander_uipp"] = measure.wander(clock_edges, phase, payload_start, time[-1])
    traces["first_edge"] = edge
    traces["clock_edges"] = clock_edges
    rises = measure.crossings(time, data[:, -1], threshold, rising=True)
    rises = rises[rises > T_PRESET]
    if len(rises) == 0:
        raise MeasureError("the gear timer never raised track")
    results["track_ui"] = (rises[0] - edge) / UI
    traces["phase"] = phase

    stop = time[-1]
    count = int((stop - payload_start) / UI)
    results["energy_pj"] = measure.energy_per_bit(time, supply, vdd, payload_start,
                                                  payload_start + count * UI, count) * 1e12
    return results, traces


def model_bench(corner):
    """Characterisation at the corner, then bring-up, lock budget, jitter and margin scan on the model."""
    from scripts import characterise, model_run
    values = corners.values(corner.name, corner.wire_scale)
    params, report, seconds = characterise.characterise(corner.folder / "characterise", corner.header,
                                                        corner.netlist, values)
    comment = [f"characterised at {values['name']} in {corner.folder}"]
    figures = model_run.run(params, corner.folder / "model", comment=comment)
    figures["characterise_cpu_s"] = seconds
    figures.update({f"char_{key}": value for key, value in report.items()})
    figures["loop_gain_error_pct"] = loop_gain_error(figures, values["res_scale"])
    return params, figures


def loop_gain_error(figures, res_scale):
    """Kvco the logic measured times the pump current the characterisation measured at the gain
    code the logic chose, times the corner's loop resistor, against the loop's target, in
    percent."""
    code = int(figures["cp_gain"])
    try:
        current = figures[f"char_icp_acq_a_code{code}"]
    except KeyError:
        raise MeasureError(f"no acquisition current for gain code {code}") from None
    return measure.gain_error_pct(current, figures["kvco_hz_per_v"], res_scale)


def model_burst(params, folder, binary, logic, arrival_ui):
    """One burst on the model from an arrival in UI after preset falls, with the logic's codes."""
    from scripts import model_run
    found = model_run.run(params, folder, modes=[], codes=logic, arrival_ui=arrival_ui, binary=binary)
    return found


def same_start(params, folder, binary, logic, arrival_ui, start_phase, tries=3):
    """The model's burst moved in arrival until it starts from the transistor lane's phase."""
    for attempt in range(tries):
        found = model_burst(params, folder / f"start{attempt}", binary, logic, arrival_ui)
        miss = measure.wrap(found["burst_start_phase_ui"] - start_phase)
        if abs(miss) <= 0.02:
            return found
        arrival_ui += miss
    raise MeasureError(f"the model's start phase stays {miss:+.3f} UI from the lane's after {tries} tries")


def lane_bench(corner, params, figures, delay_ui=None, codes=None, compare=True):
    """The transistor lane on the codes the logic found on the model, and the comparison.

    delay_ui sets the first preamble edge after preset falls in place of the seeded draw, codes
    replaces some of the logic's codes, and compare=False leaves out the model's runs from the
    same start (for a lane whose conditions the model was not characterised at).
    """
    from scripts import model_run
    logic = {name: figures[name] for name in model_run.CODES}
    logic.update(codes or {})
    binary = Path(figures["binary"])
    arrival_pads, arrival = arrivals(corner.seed, delay_ui)
    arrival_ui = (arrival - T_PRESET) / UI

    folder, data, bits, seconds = lane_run(corner, logic, arrival_pads, arrival)
    results, traces = analyse(data, bits, arrival_pads, corner.vdd)
    np.savez(folder / "eye.npz", **traces)
    results["lane_cpu_s"] = seconds
    results["delay_ui"] = (arrival_pads - T_PRESET) / UI
    if not compare:
        return results

    start = same_start(params, corner.folder / "model_start", binary, logic, arrival_ui,
                       results["lane_start_phase_ui"])
    results["model_start_phase_ui"] = start["burst_start_phase_ui"]
    results["model_lock_ui"] = start["burst_lock_ui"]
    results["model_track_ui"] = start["burst_track_ui"]
    results["lock_agreement_ui"] = abs(start["burst_lock_ui"] - results["lane_lock_ui"])
    results["height_agreement_pct"] = measure.agreement_pct(figures["scan_height_mv"],
                                                            results["eye_height_mv"])
    results["width_agreement_pct"] = measure.agreement_pct(figures["model_eye_width_ui"],
                                                           results["eye_width_ui"])
    return results


MODEL_FIGURES = ["band", "centre", "cp_gain", "trim_d0", "trim_d180", "trim_e90", "trim_e270",
                 "kvco_hz_per_v", "lock_ui", "lock_worst_target_phase_ui", "lock_worst_offset_mhz",
                 "peaking_db", "peaking_formula_db", "bandwidth_mhz", "tolerance_uipp",
                 "scan_low", "scan_high", "scan_clipped", "scan_height_mv", "model_eye_height_mv",
                 "model_eye_width_ui", "loop_gain_error_pct", "phases_lock_ui", "phases_no_track_bursts",
                 "phases_track_earliest_ui", "phases_track_latest_ui", "payload_wander_uipp",
                 "zero_idle_lock_ui", "zero_idle_c1_moved_mhz", "characterise_cpu_s", "model_cpu_s"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", choices=["model", "lane"], default="lane")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(ROOT / "build" / "lane"))
    parser.add_argument("--wire-scale", type=float)
    parser.add_argument("--standin", action="append", default=[], choices=LEAVES,
                        help="use this block's behavioural stand-in from benches/standins.sp (bring-up only)")
    args = parser.parse_args()
    from scripts import model_run
    started = clock.monotonic()
    try:
        corner = Corner(args.corner, args.dir, args.wire_scale, args.standin)
        params, figures = model_bench(corner)
        for key in MODEL_FIGURES:
            print(f"{key} = {figures[key]:.6g}")
        print(f"loop_delay_ui = {params['loop_delay_s'] / UI:.4g}")
        print(f"ctrl_cap_ff = {params['ctrl_cap_f'] * 1e15:.4g}")
        print(f"ctrl_cap_total_ff = {figures['char_ctrl_cap_total_f'] * 1e15:.4g}")
        if args.bench == "lane":
            results = lane_bench(corner, params, figures)
            for key, value in results.items():
                print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    except (MeasureError, model_run.RunError, OSError, KeyError, ValueError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    corners.print_bench_times(started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
