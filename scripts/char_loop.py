#!/usr/bin/env python3
"""Clock-recovery loop blocks on transistors, characterised for the real-number model."""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import corner as corners  # noqa: E402
from scripts import lane, measure  # noqa: E402
from scripts.measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = 125e-12
PERIOD = 2 * UI
F_VCO = 4e9
# Kvco times the acquisition pump current that the logic trims to
KVCO_ICP_TARGET = measure.KVCO_ICP_TARGET
T_MAX = 2e-12
COMMON_MODE = 0.5
SWING = 0.125
SMALL = 0.02
CHARGE_CODE = 7
LAGS = 4
PRBS_KINDS = ["late", "early", "late_after", "early_after", "none"]
LEAD_UI = 4
PREAMBLE_UI = 32
SEED = 7
GRID = 33
FINE_POINTS = 9
COARSE_POINTS = 3
FINE_BANDS = 2
START = 0.7e-9
COARSE_START = 1.2e-9
BAND_SETTLE = 0.55e-9
COARSE_WINDOW = 0.5e-9
SLOW_SETTLE = 1.5e-9
SLOW_WINDOW = 2.0e-9
FINE_SETTLE = 0.4e-9
FINE_WINDOW = 0.35e-9
CLOSE_SETTLE = 0.7e-9
CLOSE_WINDOW = 0.5e-9
DRIFT_SETTLE = 0.5e-9
DRIFT_WINDOW = 0.4e-9
COARSE_T_MAX = 3e-12
# the lane's window for the VCO frequency at preset
START_WINDOW = (lane.T_PRESET - 1.5e-9, lane.T_PRESET)
START_T_MAX = 10e-12
START_SAMPLE = 50e-12
START_TAIL = 20e-12
# beyond these a start or a stepped run has gone wrong, not drifted
START_OFFSET_LIMIT = 20e-3
START_SCALE_LIMIT = 0.01
SUPPLY_STEP = 0.02
TEMP_STEP = 40.0
DELAY_EDGE = 60e-12
DELAY_OFFSET = 5e-12
DELAY_TARGET = 0.65e-9
DELAY_TAIL = 0.55e-9
BUFFER_START = 0.45e-9
CLOCKS = ["clk0", "clk90", "clk180", "clk270"]
SLICERS = ["d0", "e90", "d180", "e270"]
# a deserialiser data input, one fin each way, as its old 1-fin clock pin measured
DESER_PIN_FF = 0.12
KEYS = ["pump_q_late_c", "pump_q_early_c", "pump_q_none_c", "pump_q_late_after_c", "pump_q_early_after_c",
        "pump_q_late_pre_c", "pump_q_early_pre_c",
        "loop_r_ohm", "loop_c1_f", "ctrl_cap_f", "loop_delay_s", "preset_tau_s", "vco_ctrl_v",
        "vco_freq_hz", "vco_supply_slope", "vco_temp_slope_per_c", "divider_delay_s", "dac_v"]


class Setup(lane.Corner):
    """A corner given as header and leaf netlist text, laid out as lane.Corner lays it out."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.header, self.netlist, self.vdd, self.seed = header, netlist, float(vdd), SEED
        self.folder.mkdir(parents=True, exist_ok=True)
        self.res_scale = header_param(header, "res_scale")
        self.cap_scale = header_param(header, "cap_scale")
        self.temp = header_temp(header)

    def stage_with(self, step, deck, stimulus, header=None, parts=("narvo_rx",)):
        parts = [self.netlist] + [(ROOT / "spice" / f"{name}.sp").read_text() for name in parts]
        return lane.stage(self.folder / step, ROOT / "benches" / deck, header or self.header,
                          "\n".join(parts) + "\n", stimulus)


def header_param(header, name):
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", header)
    if len(found) != 1:
        raise MeasureError(f"corner header: {name} not given exactly once")
    return float(found[0])


def header_temp(header):
    found = re.findall(r"(?im)^\.temp\s+([-+0-9.eE]+)\s*$", header)
    if len(found) != 1:
        raise MeasureError("corner header: .temp not given exactly once")
    return float(found[0])


def shifted_header(header, delta):
    """The header with .temp moved by delta degrees."""
    temp = header_temp(header)
    return re.sub(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp + delta:g}", header)


def run_table(folder, stop, columns):
    data, _ = lane.run_ngspice(folder, (stop, columns))
    return data


def pwl_text(points):
    pairs = [f"{t:.6e} {v:.6f}" for t, v in points]
    lines = []
    for start in range(0, len(pairs), 6):
        lines.append(("pwl(" if start == 0 else "+ ") + " ".join(pairs[start:start + 6]))
    return "\n".join(lines) + ")"


# edge timing

def edge_times(time, value, level, start=-np.inf, stop=np.inf, rising=True):
    edges = measure.crossings(time, value, level, rising)
    return edges[(edges >= start) & (edges <= stop)]


def common_period(edge_lists, least=4):
    """One period fitted to several lists of consecutive edge times, each with its own phase."""
    numerator = denominator = 0.0
    count = 0
    for edges in edge_lists:
        edges = np.asarray(edges, dtype=float)
        if len(edges) < 2:
            continue
        index = np.arange(len(edges)) - (len(edges) - 1) / 2
        numerator += float(np.sum(index * (edges - edges.mean())))
        denominator += float(np.sum(index ** 2))
        count += len(edges)
    if count < least or denominator == 0:
        raise MeasureError(f"only {count} edges for a period fit")
    period = numerator / denominator
    if period <= 0:
        raise MeasureError("edges do not advance in time")
    return period


def clock_frequency(time, pairs, start, stop, least=4):
    """Frequency from the zero crossings, both ways, of complementary clock pairs in [start, stop].

    Each pair (true, complement) crosses twice a period at even spacing, so a window of two half
    periods is enough in every band down to 2 GHz.
    """
    lists = []
    for true, complement in pairs:
        difference = np.asarray(true) - np.asarray(complement)
        edges = np.sort(np.concatenate((edge_times(time, difference, 0.0, start, stop, True),
                                        edge_times(time, difference, 0.0, start, stop, False))))
        lists.append(edges)
    return 0.5 / common_period(lists, least)


def follow_delay(time, reference, output, level_reference, level_output, start, stop, rising=True):
    """Mean delay from each reference edge to the next output edge in the same direction."""
    references = edge_times(time, reference, level_reference, start, stop, rising)
    outputs = edge_times(time, output, level_output, start, stop + 1e-9, rising)
    delays = []
    for edge in references:
        later = outputs[outputs > edge]
        if len(later):
            delays.append(later[0] - edge)
    if len(delays) < 2:
        raise MeasureError("fewer than two edge pairs for a delay")
    delays = np.array(delays)
    if np.ptp(delays) > 0.5 * np.median(delays) + 2e-12:
        raise MeasureError(f"edge delays spread from {delays.min():.3g} to {delays.max():.3g} s")
    return float(delays.mean())


def divider_delay(time, clk0, clk1g, level, start, stop):
    """clk0 rising to clk_1g rising: each clk_1g edge against the last clk0 edge before it."""
    fast = edge_times(time, clk0, level, start - 1e-9, stop)
    slow = edge_times(time, clk1g, level, start, stop)
    delays = []
    for edge in slow:
        earlier = fast[fast < edge]
        if len(earlier):
            delays.append(edge - earlier[-1])
    if len(delays) < 2:
        raise MeasureError("fewer than two clk_1g edges for the divider delay")
    delays = np.array(delays)
    if np.ptp(delays) > 5e-12:
        raise MeasureError(f"divider delay spreads from {delays.min():.3g} to {delays.max():.3g} s")
    return float(delays.mean())


# slicer timing

def slicer_pattern(cycles, vdd):
    """Differential input that alternates sign every clock, small for the first half, large after."""
    values = []
    for cycle in range(cycles):
        amplitude = SMALL if cycle < cycles // 2 else SWING
        values.append(amplitude if cycle % 2 == 0 else -amplitude)
    points = [(0.0, values[0])]
    for cycle in range(1, cycles):
        change = 50e-12 + cycle * PERIOD
        points += [(change - 10e-12, values[cycle - 1]), (change + 10e-12, values[cycle])]
    return values, points


def clock_to_q(time, clk, q, qb, vdd, values, first=1):
    """Clock to Q and Q-bar for each output direction and input size, and the output edge time.

    values[k] is the input of the k-th rising clock edge. Returns a dict keyed by
    (output, direction, 'small' or 'large') with the mean delay, and 'edge' with the mean
    20-80 % transition time of q, stretched to a full ramp.
    """
    level = vdd / 2
    edges = edge_times(time, clk, level)
    if len(edges) < len(values):
        raise MeasureError(f"{len(edges)} clock edges for {len(values)} decisions")
    result = {}
    samples = {}
    ramps = []
    for index in range(first, len(values)):
        size = "small" if abs(values[index]) < (SMALL + SWING) / 2 else "large"
        stop = edges[index] + 0.8 * PERIOD
        for name, wave, sign in (("q", q, 1), ("qb", qb, -1)):
            rising = (values[index] > 0) == (sign > 0)
            found = edge_times(time, wave, level, edges[index], stop, rising)
            if len(found) != 1:
                raise MeasureError(f"{name} did not switch once after clock edge {index}")
            key = (name, "rise" if rising else "fall", size)
            samples.setdefault(key, []).append(found[0] - edges[index])
            if name == "q":
                low = edge_times(time, wave, 0.2 * vdd, edges[index], stop, rising)
                high = edge_times(time, wave, 0.8 * vdd, edges[index], stop, rising)
                if len(low) != 1 or len(high) != 1:
                    raise MeasureError(f"q edge after clock edge {index} not monotonic")
                ramps.append(abs(high[0] - low[0]) / 0.6)
    for name in ("q", "qb"):
        for direction in ("rise", "fall"):
            for size in ("small", "large"):
                key = (name, direction, size)
                if key not in samples:
                    raise MeasureError(f"no {name} {direction} edge at {size} input")
                result[key] = float(np.mean(samples[key]))
    result["edge"] = float(np.mean(ramps))
    # q and qb move within a picosecond of each other, so both get their mean and the
    # detector's drivers share breakpoints
    for size in ("small", "large"):
        result[("out", "rise", size)] = (result[("q", "rise", size)] + result[("qb", "fall", size)]) / 2
        result[("out", "fall", size)] = (result[("q", "fall", size)] + result[("qb", "rise", size)]) / 2
    if result[("q", "rise", "small")] <= result[("q", "rise", "large")]:
        raise MeasureError("clock to Q at 20 mV is not longer than at full swing")
    return result


def slicer_timing(setup):
    cycles = 8
    values, points = slicer_pattern(cycles, setup.vdd)
    stop = 100e-12 + cycles * PERIOD + 150e-12
    differential = [(t, COMMON_MODE + v / 2) for t, v in points]
    complement = [(t, COMMON_MODE - v / 2) for t, v in points]
    stimulus = (f".param deser_pin={DESER_PIN_FF}f*cap_scale\n"
                f"vinp inp_drive 0 {pwl_text(differential)}\n"
                f"vinn inn_drive 0 {pwl_text(complement)}\n"
                f".tran 1p {stop:.6e} 0 {T_MAX}\n")
    folder = setup.stage_with("slicer_timing", "char_slicer_timing.sp", stimulus, parts=())
    data = run_table(folder, stop, 5)
    return clock_to_q(data[:, 0], data[:, 1], data[:, 2], data[:, 3], setup.vdd, values)


# detector decisions and charge

def decisions(bits, late):
    """Class of each edge decision between bits n and n+1: 'late', 'early' or 'none'.

    late[n] says whether a transition at n is sampled after it (edge sample equals the new bit).
    """
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 1 or len(bits) < 2 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be a sequence of 0 and 1")
    classes = []
    for index in range(len(bits) - 1):
        if bits[index] == bits[index + 1]:
            classes.append("none")
        else:
            classes.append("late" if late[index] else "early")
    return classes


def edge_samples(bits, classes):
    """The edge slicer's decision between consecutive bits, as the class implies."""
    samples = []
    for index, kind in enumerate(classes):
        if kind == "late":
            samples.append(bits[index + 1])
        else:
            samples.append(bits[index])
    return samples


def slicer_waves(bits, classes, timing, first, vdd):
    """PWL points of d0, e90, d180, e270 and their complements, one data bit per UI from first.

    Bit n is sampled at first + n*UI by d0 (n even) or d180 (n odd); the edge decision between
    bits n and n+1 at half a UI later, by e90 (n even) or e270 (n odd). A slicer's output moves
    at its clock to Q, which for an edge slicer on a transition is that of a 20 mV input.
    """
    edges = edge_samples(bits, classes)
    events = {name: [] for name in SLICERS}
    for index, bit in enumerate(bits):
        events["d0" if index % 2 == 0 else "d180"].append((first + index * UI, bit, "large"))
    for index, bit in enumerate(edges):
        size = "large" if classes[index] == "none" else "small"
        events["e90" if index % 2 == 0 else "e270"].append((first + (index + 0.5) * UI, bit, size))
    ramp = timing["edge"]
    waves = {}
    for name, samples in events.items():
        for output, invert in ((name, False), (name + "b", True)):
            state = samples[0][1]
            level = (1 - state) if invert else state
            points = [(0.0, level * vdd)]
            for when, bit, size in samples[1:]:
                if bit == state:
                    continue
                state = bit
                new = (1 - bit) if invert else bit
                centre = when + timing[("out", "rise" if bit else "fall", size)]
                points += [(centre - ramp / 2, (1 - new) * vdd), (centre + ramp / 2, new * vdd)]
            waves[output] = points
    return waves


def window_charges(time, current, starts, width):
    """Charge of current over [start, start + width) for each start, by the trapezoid rule."""
    starts = np.asarray(starts, dtype=float)
    if len(starts) == 0:
        raise MeasureError("no charge windows")
    if starts[0] < time[0] or starts[-1] + width > time[-1]:
        raise MeasureError("charge window outside the waveform")
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    return np.interp(starts + width, time, cumulative) - np.interp(starts, time, cumulative)


def attribute(charges, classes, first, kinds, lags=LAGS):
    """Charge per decision of each kind, by a causal distributed-lag fit over the pattern.

    charges[i] is the charge of the UI that starts at the edge sample of decision first + i.
    Each decision is taken to put a charge that depends only on its kind into each of the lags
    UIs from its own sample on, and a kind's charge per decision is the sum over its lags.
    Decisions of other kinds (the lead-in before a preamble) contribute nothing.
    """
    charges = np.asarray(charges, dtype=float)
    matrix = np.zeros((len(charges), len(kinds) * lags))
    for row in range(len(charges)):
        for lag in range(lags):
            index = first + row - lag
            if index < 0 or index >= len(classes):
                raise MeasureError("charge slot outside the decisions")
            if classes[index] in kinds:
                matrix[row, kinds.index(classes[index]) * lags + lag] = 1
    # On the preamble single lags cannot be told apart, but each kind's sum over its lags can
    # as long as it lies in the row space of the pattern
    projection = np.linalg.pinv(matrix) @ matrix
    totals = {}
    solution, *_ = np.linalg.lstsq(matrix, charges, rcond=None)
    for index, kind in enumerate(kinds):
        selector = np.zeros(matrix.shape[1])
        selector[index * lags:(index + 1) * lags] = 1
        if np.linalg.norm(selector - projection @ selector) > 1e-6:
            raise MeasureError(f"the pattern does not separate {kind} decisions from the others")
        totals[kind] = float(selector @ solution)
    residual = charges - matrix @ solution
    return totals, float(np.sqrt(np.mean(residual ** 2)))


def split_after(classes):
    """Classes with a transition that follows a transition marked '_after'.

    The detector's stale windows give such a decision more charge, so on PRBS7 we fit it apart
    from a transition after a run, and the model's pump picks its table the same way.
    """
    marked = []
    for index, kind in enumerate(classes):
        after = index > 0 and kind != "none" and classes[index - 1] != "none"
        marked.append(kind + "_after" if after else kind)
    return marked


def charge_pattern(rng):
    """Bits of the charge run: lead-in, 1010 preamble, lead-in, one PRBS7 period."""
    lead = [0] * LEAD_UI
    preamble = [1, 0] * (PREAMBLE_UI // 2)
    prbs = list(measure.prbs7(128))
    bits = lead + preamble + lead + prbs + [prbs[-1]] * LEAD_UI
    late = rng.integers(0, 2, len(bits)).astype(bool)
    segments = {"pre": (LEAD_UI, PREAMBLE_UI - 1), "prbs": (2 * LEAD_UI + PREAMBLE_UI, 127)}
    return np.array(bits), late, segments


def code_sources(code, track, vdd):
    lines = [f"vg{bit} g{bit} 0 {vdd * ((code >> bit) & 1)}\n" for bit in range(4)]
    lines.append(f"vtrack track 0 {vdd * track}\nvpreset preset 0 0\n")
    return "".join(lines)


def charge_run(setup, track, timing, ctrl_v):
    rng = np.random.default_rng(SEED)
    bits, late, segments = charge_pattern(rng)
    classes = decisions(bits, late)
    first = 1e-9
    waves = slicer_waves(bits, classes, timing, first, setup.vdd)
    stop = first + (len(bits) + 1) * UI
    stimulus = f".param ctrl_v={ctrl_v:.6f}\n" + code_sources(CHARGE_CODE, track, setup.vdd)
    stimulus += "".join(f"vdrive_{name} {name} 0 {pwl_text(points)}\n" for name, points in waves.items())
    # A longer step than 5 ps fails with 'timestep too small' in the detector's stacks
    stimulus += (f".tran 1p {stop:.6e} 0 5p\n.control\nset wr_singlescale\nrun\n"
                 "wrdata waves.txt i(vprobe)\nquit\n.endc\n")
    folder = setup.stage_with(f"charge_track{track}", "char_pump.sp", stimulus, parts=())
    data = run_table(folder, stop, 2)
    time, current = data[:, 0], data[:, 1]
    result = {}
    for name, (start, count) in segments.items():
        starts = first + (start + 0.5 + np.arange(count)) * UI
        charges = window_charges(time, current, starts, UI)
        if name == "pre":
            result[name], result[name + "_rms"] = attribute(charges, classes, start, ["late", "early"])
        else:
            result[name], result[name + "_rms"] = attribute(charges, split_after(classes), start, PRBS_KINDS)
    return result


# pump currents and control-node capacitance

def sweep_bit(bit):
    return f"(floor(v(code)/{2 ** bit}) - 2*floor(v(code)/{2 ** (bit + 1)}))"


def gray_bit(bit):
    """Bit of the Gray code of the swept count, so one input changes from each point to the next."""
    return f"({sweep_bit(bit)} + {sweep_bit(bit + 1)} - 2*{sweep_bit(bit)}*{sweep_bit(bit + 1)})"


def pump_currents(setup, ctrl_v):
    """UP and DN current into ctrl at every gain code, acquisition and tracking.

    The operating points are the points of one DC sweep of a count. Gray-coded gain and track
    bits and a binary UP/DN bit follow the count, so each point starts from its neighbour's
    solution, which takes a fifth of the time of separate operating points.
    """
    vdd = setup.vdd
    lines = [f".param ctrl_v={ctrl_v:.6f}\nvcode code 0 0\nvpreset preset 0 0\n"]
    lines += [f"bg{bit} g{bit} 0 v = {vdd}*{gray_bit(bit)}\n" for bit in range(4)]
    lines.append(f"btrack track 0 v = {vdd}*{gray_bit(4)}\n")
    lines.append(f"vdrive_d0 d0 0 {vdd}\nvdrive_d0b d0b 0 0\nvdrive_d180 d180 0 0\nvdrive_d180b d180b 0 {vdd}\n")
    lines.append(f"bdrive_e90 e90 0 v = {vdd}*{sweep_bit(5)}\n")
    lines.append(f"bdrive_e90b e90b 0 v = {vdd}*(1 - {sweep_bit(5)})\n")
    lines.append(f"bdrive_e270 e270 0 v = {vdd}*(1 - {sweep_bit(5)})\n")
    lines.append(f"bdrive_e270b e270b 0 v = {vdd}*{sweep_bit(5)}\n")
    lines.append(".control\ndc vcode 0.5 63.5 1\nset wr_singlescale\nwrdata currents.txt i(vprobe)\nquit\n.endc\n")
    folder = setup.stage_with("pump_currents", "char_pump.sp", "".join(lines), parts=())
    lane.run_deck(folder)
    try:
        data = np.loadtxt(folder / "currents.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"pump currents: {error}") from error
    return pump_table(data)


def pump_table(data):
    """UP and DN currents by track and code from the sweep's (count, current) rows."""
    if data.shape != (64, 2) or not np.all(np.isfinite(data)):
        raise MeasureError(f"pump currents: {data.shape} values, want 64 rows of two")
    table = {"up": np.full((2, 16), np.nan), "dn": np.full((2, 16), np.nan)}
    for count, current in data:
        index = int(count)
        if abs(count - index - 0.5) > 1e-6:
            raise MeasureError(f"pump currents: sweep point {count} is not a count")
        gray = index ^ (index >> 1)
        state = "dn" if index & 32 else "up"
        table[state][(gray >> 4) & 1, gray & 15] = current
    for state, values in table.items():
        if np.isnan(values).any():
            raise MeasureError(f"pump currents: {state} points missing")
    if np.any(table["up"] <= 0) or np.any(table["dn"] >= 0):
        raise MeasureError("pump currents of the wrong sign")
    return table


def scale_charges(charge, currents):
    """Charges measured at CHARGE_CODE, scaled to every code by the pump's pulse current.

    charge[track] is the charge at CHARGE_CODE; returns 32 values, index track*16 + code.
    """
    pulse = pulse_currents(currents)
    out = []
    for track in (0, 1):
        out += [charge[track] * pulse[track, code] / pulse[track, CHARGE_CODE] for code in range(16)]
    return out


def pulse_currents(currents):
    """Current of a pump pulse by track and code: the DN current.

    The replica sets the UP pulse's current equal to DN with the drains where a pulse puts them.
    At a static operating point ctrl's filtered copy sits on ctrl itself, the replica's UP side
    runs out of headroom and the static UP current reads far high (101 against 57 uA at ss, code
    7), so UP is not averaged in.
    """
    return -np.asarray(currents["dn"])


def ctrl_capacitance(setup, ctrl_v, band):
    stimulus = f".param ctrl_v={ctrl_v:.6f}\n" + code_sources(CHARGE_CODE, 0, setup.vdd)
    stimulus += "".join(f"vband{bit} band{bit} 0 {setup.vdd * ((band >> bit) & 1)}\n" for bit in range(4))
    folder = setup.stage_with("ctrl_cap", "char_ctrl_cap.sp", stimulus, parts=())
    return parse_capacitance(lane.run_deck(folder))


# preset

def settling_tau(time, value, final, high=0.6, low=0.06):
    """Time constant from a log-linear fit of |value - final| between high and low of its start."""
    error = np.abs(np.asarray(value) - final)
    start = error[0]
    if start <= 0:
        raise MeasureError("no initial error to settle")
    keep = (error <= high * start) & (error >= low * start)
    if np.count_nonzero(keep) < 5:
        raise MeasureError("too few points in the settling fit")
    slope, _ = np.polyfit(time[keep], np.log(error[keep]), 1)
    if slope >= 0:
        raise MeasureError("the error does not decay")
    return -1.0 / slope


def preset_tau(setup, dac_mid, ctrl_cap):
    stop = 150e-9
    stimulus = (f".param ctrl_cap={ctrl_cap:.4e}\n"
                f".ic v(xlf_up.plate)={dac_mid + 0.05:.6f} v(xlf_dn.plate)={dac_mid - 0.05:.6f}\n"
                f".tran 0.1n {stop:.4e} 0 0.5n\n")
    folder = setup.stage_with("preset", "char_preset.sp", stimulus, parts=())
    data = run_table(folder, stop, 3)
    return [settling_tau(data[:, 0], data[:, column], dac_mid) for column in (1, 2)]


# VCO

def vco_stimulus(vdd, steps, loads=True, supply=None, ctrl_wave=None):
    """Band, ctrl and supply stepped in time; each step is (start, band, ctrl, supply scale).
    ctrl_wave, a list of (time, ctrl), replaces the stepped ctrl."""
    band_steps = [(start, band) for start, band, _, _ in steps]
    stimulus = lane.codes(0, 0, 0, {}, vdd, band_steps, None, buses=("band",))
    stimulus += lane.source("wake", "wake", vdd)
    ctrl_points, supply_points = [], []
    for start, _, ctrl, scale in steps:
        for points, level in ((ctrl_points, ctrl), (supply_points, vdd * scale)):
            if points:
                points.append((start, points[-1][1]))
            points.append((start + 20e-12, level))
    stimulus += f"vctrl ctrl_drive 0 {pwl_text(ctrl_wave or ctrl_points)}\n"
    stimulus += f"vsupply vdd 0 {pwl_text(supply_points)}\n"
    if loads:
        stimulus += "".join(f"cload_{net} {net} 0 {{{load}f*cap_scale}}\n"
                            for net, load in lane.CLOCK_LOADS_FF.items())
    return stimulus


def vco_run(setup, name, points, t_max=T_MAX, header=None, divider=None, slow=False):
    """Frequency at each point (band, ctrl, supply scale, settle, window), stepped in one run.

    Returns the frequencies and, if divider names two points, the divider delay from a
    nanosecond before the first to the end of the second. With slow set, a window with too few
    edges gives NaN instead of failing, for the caller to measure again over a longer window.
    """
    steps, windows = [], []
    start = 0.0
    for band, ctrl, scale, settle, window in points:
        steps.append((start, band, ctrl, scale))
        windows.append((start + settle, start + settle + window))
        start += settle + window
    stimulus = vco_stimulus(setup.vdd, steps)
    folder = setup.stage_with(name, "char_vco.sp", stimulus + f".tran 1p {start:.6e} 0 {t_max} uic\n",
                              header=header)
    try:
        data = run_table(folder, start, 6)
    except MeasureError as error:
        # A step above 2 ps sometimes collapses at a band edge; the lane's step always converges
        if "timestep too small" not in str(error) or t_max <= T_MAX:
            raise
        folder = setup.stage_with(name, "char_vco.sp", stimulus + f".tran 1p {start:.6e} 0 {T_MAX} uic\n",
                                  header=header)
        data = run_table(folder, start, 6)
    time, level = data[:, 0], setup.vdd / 2
    pairs = [(data[:, 1], data[:, 3]), (data[:, 2], data[:, 4])]
    freqs = []
    for low, high in windows:
        try:
            freqs.append(clock_frequency(time, pairs, low, high))
        except MeasureError:
            if not slow:
                raise
            freqs.append(np.nan)
    freqs = np.array(freqs)
    delay = None
    if divider is not None:
        first, last = divider
        begin = max(windows[first][0] - points[first][3] - 1e-9, START)
        delay = divider_delay(time, data[:, 1], data[:, 5], level, begin, windows[last][1])
    return freqs, delay


def window_mean(time, value, start, stop):
    """Time average of value over [start, stop] by the trapezoid rule."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError("window mean: time and value must be one-dimensional and of equal length")
    if not start < stop or time[0] > start or time[-1] < stop:
        raise MeasureError(f"window mean: {start:.3g} to {stop:.3g} s not inside the waveform")
    if not np.all(np.diff(time) > 0) or not np.all(np.isfinite(value)):
        raise MeasureError("window mean: time not rising or value not finite")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("window mean: fewer than three samples in the window")
    points = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(points, time, value), points) / (stop - start))


def start_codes(grid, levels):
    """The centre codes whose DAC output lies nearest each level, taking the DAC as a straight
    line between the grid's ends, which is within a code of the real transfer."""
    span = grid[-1] - grid[0]
    return [int(np.clip(round((level - grid[0]) / span * 255), 0, 255)) for level in levels]


START_CONTROL = """.control
set wr_singlescale
run
wrdata waves.txt v(xrx.ctrl) v(xrx.dac)
quit
.endc"""

def start_ctrl(setup, code, name):
    """ctrl after the lane's start at one centre code: the DAC's operating point, and the time
    and ctrl of a run of the static blocks alone.

    The lane starts from zero state with the static blocks' nodes set, but the devices' internal
    nodes start at zero. The centring DAC's output then jumps by 1.5 to 2.5 mV within 20 ps and
    takes some 300 ns to return, and C1 follows it through the preset switch, while from a
    computed operating point both hold to 1 uV. This run repeats the lane's start with its own
    initial state and sources, so it follows any change to them.
    """
    folder = Setup(setup.folder / name, setup.header, setup.netlist, setup.vdd)
    logic = {"band": 0, "centre": code, "cp_gain": CHARGE_CODE}
    logic.update({f"trim_{slicer}": 0 for slicer in lane.SLICERS})
    idle = lane.idle_line()
    state, _ = lane.initial_state(folder, logic, idle)
    found = re.findall(r"(?m)^\.ic v\(xrx\.dac\)=(\S+)$", state)
    if len(found) != 1:
        raise MeasureError(f"no DAC operating point in the lane's initial state at code {code}")
    stop = START_WINDOW[1]
    stimulus = idle + lane.control_sources(logic, setup.vdd) + state
    stimulus += f".option klu\n.tran 1p {stop:.6e} 0 {START_T_MAX} uic\n"
    # the lane's operating-point deck, run in time from its own initial state
    run = folder.prepare("start", "lane_op.sp", stimulus, lane.BENCH_PARTS)
    deck = run / "deck.sp"
    text, count = re.subn(r"(?ms)^\.control$.*?^\.endc$", START_CONTROL, deck.read_text())
    if count != 1:
        raise MeasureError("the operating-point deck has no single control block")
    deck.write_text(text)
    data = run_table(run, stop, 3)
    return float(found[0]), data[:, 0], data[:, 1]


def start_offset(setup, code):
    """Mean ctrl over the lane's frequency window after its start, less the DAC's operating point."""
    dac_v, time, ctrl = start_ctrl(setup, code, f"vco_start{code}")
    return window_mean(time, ctrl, *START_WINDOW) - dac_v


def start_run(setup, band, code):
    """The VCO from a start as the lane's at one band and centre code, with ctrl following the
    static blocks' run, measured as the lane measures it (clk0's rising edges over the lane's
    window). Returns the frequency and the mean ctrl over the window.

    The clocks keep the deck's linear loads, because the slicers' and deserialisers' real clock
    pins moved the frequency by under 0.02 MHz against them.
    """
    _, time, ctrl = start_ctrl(setup, code, f"vco_anchor{band}_static")
    # the first sample skips the start's own spike, which is over within a few picoseconds
    samples = np.arange(START_SAMPLE, START_WINDOW[1], START_SAMPLE)
    wave = [(0.0, float(np.interp(samples[0], time, ctrl)))]
    wave += [(float(t), float(v)) for t, v in zip(samples, np.interp(samples, time, ctrl))]
    stop = START_WINDOW[1] + START_TAIL
    stimulus = vco_stimulus(setup.vdd, [(0.0, band, wave[0][1], 1.0)], ctrl_wave=wave)
    folder = setup.stage_with(f"vco_anchor{band}", "char_vco.sp",
                              stimulus + f".tran 1p {stop:.6e} 0 {T_MAX} uic\n")
    data = run_table(folder, stop, 6)
    freq = measure.frequency(data[:, 0], data[:, 1], setup.vdd / 2, *START_WINDOW)
    return freq, window_mean(time, ctrl, *START_WINDOW)


def start_shift(levels, measured_levels, offsets):
    """The lane's ctrl offset at each level, by a spline through the offsets measured at some of
    them. The offset moves smoothly with the code (1.4 to 4.9 mV over the range at ff), and a
    parabola through the ends and the middle misses the rest by under 0.1 mV."""
    from scipy.interpolate import CubicSpline
    offsets = np.asarray(offsets, dtype=float)
    if len(offsets) != len(measured_levels) or len(offsets) < 3 or not np.all(np.isfinite(offsets)):
        raise MeasureError(f"start offsets: {len(offsets)} values for {len(measured_levels)} levels")
    if np.max(np.abs(offsets)) > START_OFFSET_LIMIT:
        raise MeasureError(f"start offsets up to {np.max(np.abs(offsets)) * 1e3:.1f} mV")
    return CubicSpline(measured_levels, offsets)(levels)


def lane_start_points(levels, freqs, shift, anchor_freq, anchor_ctrl):
    """Frequencies of a fine band at the DAC's levels as the lane sees them at preset.

    The stepped run's spline is read at the lane's ctrl (level plus shift), then scaled by the
    start at the anchor, which the stepped run reads some tenths of a MHz off after each step.
    """
    from scipy.interpolate import CubicSpline
    levels, freqs = np.asarray(levels, dtype=float), np.asarray(freqs, dtype=float)
    if not np.all(np.diff(freqs) > 0):
        raise MeasureError(f"VCO frequency not rising with ctrl: {freqs / 1e6} MHz")
    stepped = CubicSpline(levels, freqs)
    scale = anchor_freq / float(stepped(anchor_ctrl))
    if abs(scale - 1) > START_SCALE_LIMIT:
        raise MeasureError(f"the start at {anchor_ctrl:.4f} V reads {(scale - 1) * 100:+.2f} % "
                           "off the stepped run")
    return stepped(levels + np.asarray(shift, dtype=float)) * scale


def coarse_points(bands, level):
    """Bands stepped upward at one ctrl level. A step leaves the ring settling for about half a
    nanosecond, and upward steps all leave it slightly slow, so the fine bands, measured the
    same way, give one ratio that corrects every coarse band."""
    return [(band, level, 1.0, COARSE_START if index == 0 else BAND_SETTLE, COARSE_WINDOW)
            for index, band in enumerate(bands)]


def fine_points(band, grid, estimate):
    """Nine ctrl points of one band. The ring keeps settling for about half a nanosecond after a
    ctrl step, so the two points around the estimated 4 GHz point get a longer settling time and
    window than the rest."""
    levels = grid[np.linspace(0, len(grid) - 1, FINE_POINTS).astype(int)]
    # two neighbouring points always take the long window, also with 4 GHz off the grid's ends
    above = int(np.clip(np.searchsorted(levels, estimate), 1, len(levels) - 1))
    points = []
    for index, level in enumerate(levels):
        close = index in (above - 1, above)
        settle = CLOSE_SETTLE if close else FINE_SETTLE
        window = CLOSE_WINDOW if close else FINE_WINDOW
        points.append((band, level, 1.0, START + settle if index == 0 else settle, window))
    return points


def fill_band(grid, measured_index, measured, shape=None):
    """A band's table on the whole grid from its measured points.

    With four or more points, a cubic spline through them. With three, a line plus a multiple of
    a finely measured band's curve (shape, on the grid) through them, so the fill is exact at the
    measured points and borrows its curvature from the nearest fine band.
    """
    from scipy.interpolate import CubicSpline
    measured = np.asarray(measured, dtype=float)
    x = grid[measured_index]
    if not np.all(np.diff(measured) > 0):
        raise MeasureError(f"VCO frequency not rising with ctrl: {measured / 1e6} MHz")
    if shape is None:
        if len(measured) < 4:
            raise MeasureError("a spline fill needs at least four points")
        return CubicSpline(x, measured)(grid)
    if len(measured) != 3:
        raise MeasureError("a shape fill takes exactly three points")
    basis = np.column_stack((np.ones(3), x, shape[measured_index]))
    if np.linalg.cond(basis / np.abs(basis).max(axis=0)) > 1e8:
        raise MeasureError("the fine band's curve is a straight line, no shape to borrow")
    offset, slope, scale = np.linalg.solve(basis, measured)
    return offset + slope * grid + scale * shape


def nearest_bands(freqs, count):
    """The count bands whose frequency is nearest F_VCO, nearest first."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or len(freqs) < count:
        raise MeasureError("too few bands to choose from")
    return [int(band) for band in np.argsort(np.abs(freqs - F_VCO))[:count]]


def crossing_ctrl(grid, freqs):
    """ctrl at which one band's table reaches F_VCO, by linear interpolation on the grid."""
    freqs = np.asarray(freqs, dtype=float)
    if not np.all(np.diff(freqs) > 0):
        raise MeasureError("VCO table not monotonic")
    if not freqs[0] <= F_VCO <= freqs[-1]:
        raise MeasureError(f"{F_VCO / 1e9:g} GHz outside {freqs[0] / 1e9:.3f} to {freqs[-1] / 1e9:.3f} GHz")
    return float(np.interp(F_VCO, freqs, grid))


def kvco_at(grid, freqs, ctrl):
    index = int(np.clip(np.searchsorted(grid, ctrl) - 1, 0, len(grid) - 2))
    return float((freqs[index + 1] - freqs[index]) / (grid[index + 1] - grid[index]))


# loop delay

def delay_points(edge_time, late, offset=DELAY_OFFSET, ramp=DELAY_EDGE):
    """Differential line PWL with one 0-to-1 edge centred offset before (late) or after the instant.

    Both runs list the same time points, so their time steps agree until the edges part.
    """
    early_edge, late_edge = edge_time - offset, edge_time + offset
    low, high = -SWING, SWING
    first = high if late else low
    return [(0.0, low), (early_edge - ramp / 2, low), (early_edge + ramp / 2, first),
            (late_edge - ramp / 2, first), (late_edge + ramp / 2, high)]


def parting(edges_late, edges_early, since):
    """Edge time differences late minus early, per clock edge, in time order of the early run.

    Each argument maps an edge class to its edge times; edges before `since` are dropped and the
    rest paired in order.
    """
    pairs = []
    for key, late in edges_late.items():
        early = edges_early.get(key)
        if early is None:
            raise MeasureError(f"edge class {key} missing in one run")
        late, early = late[late >= since], early[early >= since]
        count = min(len(late), len(early))
        if count < 2:
            raise MeasureError(f"fewer than two {key} edges to compare")
        pairs += list(zip(early[:count], late[:count] - early[:count]))
    pairs.sort()
    return np.array(pairs)


def slope_change(pairs, low=0.1, high=0.6):
    """Time at which the parting starts, and its slope.

    A line through the points from the first above `low` of the largest parting up to the first
    above `high` (three at least) is extrapolated to zero. The late run has to run ahead, so the
    parting (late minus early) must be negative.
    """
    times, parted = pairs[:, 0], -pairs[:, 1]
    peak = parted.max()
    if peak <= 0 or -parted.min() > 0.5 * peak:
        raise MeasureError("the late run does not run ahead of the early run")
    first = int(np.argmax(parted >= low * peak))
    last = first + int(np.argmax(parted[first:] > high * peak))
    last = min(max(last, first + 2), len(parted) - 1)
    x, y = times[first:last + 1], parted[first:last + 1]
    if len(x) < 3:
        raise MeasureError("fewer than three points on the parting line")
    slope, intercept = np.polyfit(x, y, 1)
    if slope <= 0:
        raise MeasureError("the parting does not grow")
    return -intercept / slope, slope


def parse_capacitance(log, points=17, top=3):
    """Capacitance on ctrl from the printed AC vector 'cap' (ngspice prints it as complex), swept
    1 MHz to 10 GHz: what sits directly on the node, the mean of the top decade's last points, and
    the whole at the lowest frequency, which adds what hangs behind a resistor (the pump's
    filtered replica input)."""
    rows = re.findall(r"(?m)^\d+\s+([-+0-9.eE]+)\s+([-+0-9.eE]+),\s+\S+\s*$", log)
    if len(rows) != points:
        raise MeasureError(f"control-node capacitance: {len(rows)} of {points} points")
    freqs = np.array([float(freq) for freq, _ in rows])
    values = np.array([float(value) for _, value in rows])
    if not np.all(np.diff(freqs) > 0):
        raise MeasureError("control-node capacitance: frequencies not rising")
    direct = values[-top:]
    if min(values) <= 0 or np.ptp(direct) > 0.05 * np.mean(direct):
        raise MeasureError(f"control-node capacitance not a capacitance at the top: {direct}")
    if values[0] < np.mean(direct) * 0.95:
        raise MeasureError(f"control-node capacitance lower at {freqs[0]:g} Hz than at the top")
    return float(np.mean(direct)), float(values[0])


def clock_edges(time, columns, level, since):
    edges = {}
    for name, column in zip(CLOCKS, columns):
        for rising in (True, False):
            edges[(name, rising)] = edge_times(time, column, level, since, rising=rising)
    return edges


def deser_loads():
    """Deserialiser pins that the slicers' own clock pins and outputs leave out, as capacitors."""
    lines = []
    for net, load in lane.CLOCK_LOADS_FF.items():
        extra = load - (lane.CLOCK_PIN_FF["strongarm"] if net in CLOCKS else 0.0)
        if extra > 0:
            lines.append(f"cdes_{net} {net} 0 {{{extra:.4f}f*cap_scale}}\n")
    lines += [f"cdes_{name} {name} 0 {{{DESER_PIN_FF}f*cap_scale}}\n" for name in SLICERS]
    return "".join(lines)


def static_state(setup, ctrl_v, gain, track):
    """.ic lines for the bias and pump, from their operating point at idle with ctrl held."""
    lines = [f".param ctrl_v={ctrl_v:.6f}\n", code_sources(gain, track, setup.vdd)]
    for name in SLICERS:
        lines.append(f"vdrive_{name} {name} 0 0\nvdrive_{name}b {name}b 0 {setup.vdd}\n")
    lines.append(".control\nop\nprint all\nquit\n.endc\n")
    folder = setup.stage_with("loop_state", "char_pump.sp", "".join(lines), parts=())
    log = lane.run_deck(folder)
    values = re.findall(r"(?m)^((?:xcp|xbias)\.[\w.]+|vbn) = (\S+)\s*$", log)
    if len(values) < 20:
        raise MeasureError(f"bias and pump operating point not found in {folder}")
    return "".join(f".ic v({name})={float(value):.6g}\n" for name, value in values)


def delay_stimulus(setup, band, gain, ctrl_v, state, line, stop):
    stimulus = lane.codes(band, 0, gain, {}, setup.vdd, buses=("band", "cp_gain"))
    stimulus += lane.source("wake", "wake", setup.vdd) + lane.source("track", "track", 0)
    stimulus += f"vdac dac 0 {ctrl_v:.6f}\n" + deser_loads() + state
    stimulus += f".ic v(ctrl)={ctrl_v:.6f} v(xlf.plate)={ctrl_v:.6f}\n"
    stimulus += f"vinp inp_drive 0 {pwl_text([(t, COMMON_MODE + v / 2) for t, v in line])}\n"
    stimulus += f"vinn inn_drive 0 {pwl_text([(t, COMMON_MODE - v / 2) for t, v in line])}\n"
    stimulus += f".tran 1p {stop:.6e} 0 {T_MAX} uic\n"
    return stimulus


def loop_delay(setup, band, gain, ctrl_v):
    """Loop delay, clock buffer delay and the sampling instant, from three runs of the loop.

    The first run, with a quiet line, gives the edge slicer's sampling instant. The other two
    differ only in one data edge placed just before or just after that instant.
    """
    state = static_state(setup, ctrl_v, gain, 0)
    quiet = [(0.0, -SWING)]
    stop = DELAY_TARGET + PERIOD + 20e-12
    folder = setup.stage_with("delay_quiet", "loop_delay.sp",
                              delay_stimulus(setup, band, gain, ctrl_v, state, quiet, stop))
    data = run_table(folder, stop, 12)
    level = setup.vdd / 2
    instants = edge_times(data[:, 0], data[:, 2], level, DELAY_TARGET)
    if len(instants) == 0:
        raise MeasureError("no clk90 edge after the settling time")
    instant = float(instants[0])

    stop = instant + DELAY_TAIL
    runs = {}
    for name, late in (("late", True), ("early", False)):
        line = delay_points(instant, late)
        runs[name] = setup.stage_with(f"delay_{name}", "loop_delay.sp",
                                      delay_stimulus(setup, band, gain, ctrl_v, state, line, stop))
    with ThreadPoolExecutor(corners.workers(2)) as pool:
        tables = dict(zip(runs, pool.map(lambda folder: run_table(folder, stop, 12), runs.values())))
    for name, expected in (("late", 1), ("early", 0)):
        check_decisions(tables[name], instant, expected, level)
    edges = {name: clock_edges(table[:, 0], [table[:, index] for index in range(1, 5)], level,
                               instant - UI) for name, table in tables.items()}
    pairs = parting(edges["late"], edges["early"], instant - UI)
    before = pairs[pairs[:, 0] < instant, 1]
    if len(before) and np.max(np.abs(before)) > 0.05e-12:
        raise MeasureError("the two runs part before the data edge")
    start, slope = slope_change(pairs)
    buffer = buffer_delay(tables["early"], level, BUFFER_START, stop)
    return {"loop_delay_s": start - instant, "buffer_delay_s": buffer, "instant_s": instant,
            "parting_slope": slope, "pairs": pairs}


def check_decisions(table, instant, edge_bit, level):
    """The edge slicer took edge_bit, the data slicers 0 before and 1 after the edge."""
    time = table[:, 0]
    after = instant + 0.6 * PERIOD
    e90 = np.interp(after, time, table[:, 8]) > level
    d180 = np.interp(after + UI, time, table[:, 9]) > level
    d0 = np.interp(instant + 0.2 * PERIOD, time, table[:, 7]) > level
    if (int(e90), int(d180), int(d0)) != (edge_bit, 1, 0):
        raise MeasureError(f"decisions e90={int(e90)} d180={int(d180)} d0={int(d0)}, "
                           f"want {edge_bit}, 1, 0")


def buffer_delay(data, level, start, stop):
    """Ring stage crossing to clock buffer output, mean over the four rising outputs."""
    time = data[:, 0]
    stage1, stage3 = data[:, 5], data[:, 6]
    delays = [follow_delay(time, stage1, data[:, 1], 0.0, level, start, stop),
              follow_delay(time, -stage1, data[:, 3], 0.0, level, start, stop),
              follow_delay(time, stage3, data[:, 2], 0.0, level, start, stop),
              follow_delay(time, -stage3, data[:, 4], 0.0, level, start, stop)]
    return float(np.mean(delays))


# whole characterisation

def vco_table(setup, grid, pool):
    """VCO table on the grid, the bands measured finely, and the 4 GHz point.

    Each band's shape comes from runs stepped in band or ctrl. The fine bands are then moved to
    the frequency that the lane sees at preset: by the ctrl offset that the lane's start leaves on
    C1 at each point, and by the ratio of one start as the lane's, near 4 GHz, to the stepped run.
    """
    bands = list(range(16))
    fine_index = np.linspace(0, len(grid) - 1, FINE_POINTS).astype(int)
    levels = grid[fine_index]
    offset_levels = levels[::(FINE_POINTS - 1) // 2]
    offset_jobs = [pool.submit(start_offset, setup, code) for code in start_codes(grid, offset_levels)]

    coarse_index = np.linspace(0, len(grid) - 1, COARSE_POINTS).astype(int)
    jobs = {}
    for column, index in enumerate(coarse_index):
        for half in (bands[:8], bands[8:]):
            name = f"vco_coarse{column}_{half[0]}"
            jobs[(column, half[0])] = pool.submit(vco_run, setup, name, coarse_points(half, grid[index]),
                                                  COARSE_T_MAX, slow=True)
    coarse = np.full((16, COARSE_POINTS), np.nan)
    for (column, first), job in jobs.items():
        freqs, _ = job.result()
        coarse[first:first + len(freqs), column] = freqs

    # the lowest bands at a slow corner run below 2 GHz and need a longer window
    slow_jobs = {(band, column): pool.submit(vco_run, setup, f"vco_slow{column}_{band}",
                                             [(band, grid[coarse_index[column]], 1.0, SLOW_SETTLE,
                                               SLOW_WINDOW)], COARSE_T_MAX)
                 for band, column in zip(*np.nonzero(np.isnan(coarse)))}
    for (band, column), job in slow_jobs.items():
        coarse[band, column] = job.result()[0][0]
    mid = COARSE_POINTS // 2
    fine_bands = nearest_bands(coarse[:, mid], FINE_BANDS)

    estimates = {}
    for band in fine_bands:
        try:
            estimates[band] = float(np.interp(F_VCO, coarse[band], grid[coarse_index]))
        except ValueError:
            estimates[band] = float(grid[len(grid) // 2])
    fine_jobs, anchor_jobs = {}, {}
    for band in fine_bands:
        points = fine_points(band, grid, estimates[band])
        close = [index for index, point in enumerate(points) if point[4] == CLOSE_WINDOW]
        fine_jobs[band] = pool.submit(vco_run, setup, f"vco_fine{band}", points, T_MAX, None,
                                      (close[0], close[-1]))
        anchor_jobs[band] = pool.submit(start_run, setup, band, start_codes(grid, [estimates[band]])[0])
    offsets = [job.result() for job in offset_jobs]
    shift = start_shift(levels, offset_levels, offsets)
    table = np.zeros((16, len(grid)))
    dividers, anchors = {}, {}
    for band, job in fine_jobs.items():
        freqs, dividers[band] = job.result()
        anchors[band] = anchor_jobs[band].result()
        table[band] = fill_band(grid, fine_index, lane_start_points(levels, freqs, shift, *anchors[band]))

    # the 4-ps step of the coarse runs reads a little low; the fine bands give the ratio
    ratio = float(np.mean([table[band, coarse_index] / coarse[band] for band in fine_bands]))
    for band in bands:
        if band in fine_bands:
            continue
        reference = min(fine_bands, key=lambda other: abs(other - band))
        table[band] = fill_band(grid, coarse_index, coarse[band] * ratio, table[reference])
    if not np.all(np.diff(table[:, len(grid) // 2]) > 0):
        raise MeasureError("VCO bands out of order at mid-scale")
    nearest = fine_bands[0]
    ctrl = crossing_ctrl(grid, table[nearest])
    return {"table": table, "coarse": coarse, "fine_bands": fine_bands, "band": nearest, "ctrl": ctrl,
            "kvco": kvco_at(grid, table[nearest], ctrl), "ratio": ratio, "divider_delay_s": dividers[nearest],
            "start_offsets_v": offsets, "anchors": anchors}


def drift_jobs(setup, band, ctrl, pool):
    """Runs for the supply slope (-2 % and +2 %), the temperature slope (40 C away) and the
    divider delay, all at the 4 GHz point."""
    steps = [(band, ctrl, 1.0, START + DRIFT_SETTLE, DRIFT_WINDOW),
             (band, ctrl, 1 - SUPPLY_STEP, DRIFT_SETTLE, DRIFT_WINDOW),
             (band, ctrl, 1 + SUPPLY_STEP, DRIFT_SETTLE, DRIFT_WINDOW)]
    delta = TEMP_STEP if setup.temp < 42.5 else -TEMP_STEP
    supply = pool.submit(vco_run, setup, "vco_supply", steps)
    temp = pool.submit(vco_run, setup, "vco_temp", steps[:1], T_MAX, shifted_header(setup.header, delta))
    return supply, temp, delta


def drift_slopes(supply, temp, delta):
    (nominal, low, high), _ = supply.result()
    (warm,), _ = temp.result()
    return {"vco_supply_slope": (high - low) / nominal / (2 * SUPPLY_STEP),
            "vco_temp_slope_per_c": (warm - nominal) / nominal / delta, "nominal_hz": nominal}


def acquisition_currents(currents):
    """Pulse current at acquisition gain, by gain code."""
    return pulse_currents(currents)[0]


def choose_gain(currents, kvco):
    """Gain code whose acquisition current times Kvco is nearest the loop's target."""
    return int(np.argmin(np.abs(acquisition_currents(currents) * kvco - KVCO_ICP_TARGET)))


def characterise(folder, header, netlist, vdd):
    """Every loop figure of the model at the corner of header and netlist (see the model's
    parameter file for the keys); extra figures for the report under the key 'report'."""
    setup = Setup(folder, header, netlist, vdd)
    with ThreadPoolExecutor(corners.workers(8)) as pool:
        dac_job = pool.submit(lane.dac_table, setup)
        timing_job = pool.submit(slicer_timing, setup)
        ends = quick_dac(setup)
        grid = np.linspace(ends[0], ends[2], GRID)
        currents_job = pool.submit(pump_currents, setup, ends[1])
        timing = timing_job.result()
        charge_jobs = [pool.submit(charge_run, setup, track, timing, ends[1]) for track in (0, 1)]
        vco = vco_table(setup, grid, pool)
        currents = currents_job.result()
        gain = choose_gain(currents, vco["kvco"])
        drift_runs = drift_jobs(setup, vco["band"], vco["ctrl"], pool)
        cap_job = pool.submit(ctrl_capacitance, setup, vco["ctrl"], vco["band"])
        delay = loop_delay(setup, vco["band"], gain, vco["ctrl"])
        ctrl_cap, ctrl_cap_total = cap_job.result()
        preset_job = pool.submit(preset_tau, setup, ends[1], ctrl_cap)
        charges = [job.result() for job in charge_jobs]
        drift = drift_slopes(*drift_runs)
        taus = preset_job.result()
        dac, _ = dac_job.result()
    if abs(dac[0] - ends[0]) > 1e-4 or abs(dac[255] - ends[2]) > 1e-4:
        raise MeasureError("the DAC's end codes moved between runs")

    params = {
        "pump_q_late_c": scale_charges([charges[t]["prbs"]["late"] for t in (0, 1)], currents),
        "pump_q_early_c": scale_charges([charges[t]["prbs"]["early"] for t in (0, 1)], currents),
        "pump_q_none_c": scale_charges([charges[t]["prbs"]["none"] for t in (0, 1)], currents),
        "pump_q_late_after_c": scale_charges([charges[t]["prbs"]["late_after"] for t in (0, 1)], currents),
        "pump_q_early_after_c": scale_charges([charges[t]["prbs"]["early_after"] for t in (0, 1)], currents),
        "pump_q_late_pre_c": scale_charges([charges[t]["pre"]["late"] for t in (0, 1)], currents),
        "pump_q_early_pre_c": scale_charges([charges[t]["pre"]["early"] for t in (0, 1)], currents),
        "loop_r_ohm": 1.2e3 * setup.res_scale,
        "loop_c1_f": 16e-12 * setup.cap_scale,
        "ctrl_cap_f": ctrl_cap,
        "loop_delay_s": delay["loop_delay_s"],
        "preset_tau_s": float(np.mean(taus)),
        "vco_ctrl_v": [float(value) for value in grid],
        "vco_freq_hz": [float(value) for value in vco["table"].reshape(-1)],
        "vco_supply_slope": drift["vco_supply_slope"],
        "vco_temp_slope_per_c": drift["vco_temp_slope_per_c"],
        "divider_delay_s": vco["divider_delay_s"],
        "dac_v": [float(value) for value in dac],
    }
    check_params(params)
    report = {"delay": delay, "vco": vco, "drift": drift, "currents": currents, "charges": charges,
              "gain": gain, "taus": taus, "timing": timing, "ctrl_cap_total_f": ctrl_cap_total,
              "icp_acq_a": {f"code{code}": float(value)
                            for code, value in enumerate(acquisition_currents(currents))}}
    return params, report


def quick_dac(setup):
    """DAC output at codes 0, 128 and 255, so the other runs need not wait for the whole table."""
    lines = [f"vcentre{bit} centre{bit} 0 0\n" for bit in range(8)]
    lines.append(".control\n")
    for code in (0, 128, 255):
        lines += [f"alter vcentre{bit} = {setup.vdd * ((code >> bit) & 1)}\n" for bit in range(8)]
        lines.append("op\nprint v(dac)\n")
    lines.append("quit\n.endc\n")
    folder = setup.stage_with("dac_ends", "lane_dac.sp", "".join(lines), parts=())
    log = lane.run_deck(folder)
    values = [float(value) for value in re.findall(r"(?m)^v\(dac\) = (\S+)", log)]
    if len(values) != 3 or not values[0] < values[1] < values[2]:
        raise MeasureError(f"DAC end codes: {values}")
    return values


def check_params(params):
    sizes = {"vco_ctrl_v": GRID, "vco_freq_hz": 16 * GRID, "dac_v": 256}
    for key in KEYS:
        if key not in params:
            raise MeasureError(f"{key} missing")
        value = params[key]
        size = sizes.get(key, 32 if key.startswith("pump_q") else 1)
        values = np.atleast_1d(np.asarray(value, dtype=float))
        if values.size != size or not np.all(np.isfinite(values)):
            raise MeasureError(f"{key}: {values.size} values, want {size} finite")
    if set(params) != set(KEYS):
        raise MeasureError(f"unexpected keys {sorted(set(params) - set(KEYS))}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(ROOT / "build" / "char_loop"))
    args = parser.parse_args()
    started = os.times()
    try:
        folder, header, netlist = corners.bench_setup(args.corner, args.dir, lane.LEAVES)
        if os.environ.get("SIGNOFF_HEADER"):
            vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            vdd = corners.corners()[args.corner]["vdd"]
        params, report = characterise(folder, header, netlist, vdd)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"char_loop: {error}", file=sys.stderr)
        return 1
    finished = os.times()
    cpu = (finished.children_user + finished.children_system + finished.user + finished.system
           - started.children_user - started.children_system - started.user - started.system)
    print_report(params, report, cpu)
    return 0


def print_report(params, report, cpu):
    for key in KEYS:
        if np.ndim(params[key]) == 0:
            print(f"{key} = {params[key]:.6g}")
    print(f"loop_delay_ui = {params['loop_delay_s'] / UI:.4g}")
    print(f"clock_buffer_delay_s = {report['delay']['buffer_delay_s']:.6g}")
    for name in ("late", "early", "none", "late_after", "early_after", "late_pre", "early_pre"):
        values = params[f"pump_q_{name}_c"]
        for track, mode in ((0, "acq"), (1, "track")):
            for code in (0, 7, 15):
                print(f"q_{name}_{mode}_code{code}_fc = {values[track * 16 + code] * 1e15:.4g}")
    currents = report["currents"]
    for track, mode in ((0, "acq"), (1, "track")):
        for code in (0, 7, 15):
            print(f"icp_{mode}_code{code}_ua = {pulse_currents(currents)[track, code] * 1e6:.4g}")
    vco = report["vco"]
    print(f"vco_band = {vco['band']}")
    print(f"vco_ctrl_4ghz_v = {vco['ctrl']:.6g}")
    print(f"kvco_hz_per_v = {vco['kvco']:.6g}")
    print(f"vco_coarse_step_ratio = {vco['ratio']:.6f}")
    print(f"loop_gain_code = {report['gain']}")
    print(f"ctrl_cap_total_f = {report['ctrl_cap_total_f']:.6g}")
    print(f"char_loop_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    sys.exit(main())
