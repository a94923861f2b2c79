#!/usr/bin/env python3
"""Line and slicer characterisation for the real-number model at one corner."""
import argparse
import math
import os
import re
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import channel  # noqa: E402
from scripts import corner as corners  # noqa: E402
from scripts import lane  # noqa: E402
from scripts import measure  # noqa: E402
from scripts import model_params  # noqa: E402
from scripts.measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LINE_DECK = ROOT / "benches" / "char_line.sp"
SLICER_DECK = ROOT / "benches" / "char_slicer.sp"
OP_FAILED = "The operating point could not be simulated successfully"
BENCH_PARTS = ["channel", "bench_tx"]
LEAVES = ["rx_frontend", "ctle", "bias", "strongarm"]
WORKERS = 6

UI = lane.UI
STEP_DT = UI / 16
SWING = lane.SWING
EDGE = lane.EDGE
COMMON_MODE = lane.COMMON_MODE
T_MAX = 1e-12

# Step runs: the EMF edge is centred at STEP_EDGE and the transistors run SIMULATED after it.
# Past that the CTLE sees only the slow skin and dielectric creep of the line, far below its
# zero, so the table goes on as the analytic pad step times the CTLE's gain over JOIN_WINDOW.
STEP_EDGE = 0.2e-9
SIMULATED = 3e-9
# The creep's gain fitted at the end of the simulated step overshoots the CTLE's DC gain, and
# the model's idle line level then sits 5 to 6 mV low against the lane's, so the table's
# final value is pinned to operating points at both static levels.
DC_STOP = 20e-12
JOIN_WINDOW = 1.5e-9
TABLE_POINTS = model_params.LIMITS["line_step_v"]
SETTLED = 0.01
SETTLED_BOUND = 0.03
ONSET = 1e-3

# PRBS7 check run
PRBS_EDGE = 0.2e-9
PRBS_BITS = 32
PRBS_TAIL = 0.5e-9

# Slicer thresholds. FULL_CODES are bisected over the whole span, the others over a bracket
# around the threshold that their trim current predicts from the first ones.
SPAN = 0.8
FULL_STEPS = 13
ZERO_SPAN = 0.2
ZERO_STEPS = 12
RESOLUTION = 1.5e-4
FULL_CODES = (-128, -64, 0, 64, 127)
BRACKET_CODES = (-96, -16, -1, 1, 16, 96)
BRACKET_FLOOR = 2e-3
BRACKET_SHARE = 0.3
CURRENT_GROUPS = ((-128, -65), (-64, -1), (0, 63), (64, 127))

ERRORS = (r"(?im)^\s*error", r"(?i)simulation interrupted", r"(?i)timestep too small",
          r"(?i)no convergence", r"(?i)op failed", r"(?i)could not be simulated",
          r"(?i)simulation\(s\) aborted", r"(?i)out of memory", r"(?im)^.*\bfailed!")


# ngspice

def run_deck(folder, marker):
    """Runs deck.sp in folder; returns its log and the CPU seconds of that ngspice alone."""
    log = folder / "deck.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if code != 0:
        raise MeasureError(f"ngspice exited {code} in {folder}")
    for pattern in ERRORS:
        match = re.search(pattern, text)
        if match:
            raise MeasureError(f"ngspice reported '{match.group(0).strip()}' in {log}")
    if marker not in text:
        raise MeasureError(f"{log} ends before {marker}")
    return text, usage.ru_utime + usage.ru_stime


def read_value(text, name):
    """The one `name = number` line of a log."""
    found = re.findall(rf"(?im)^\s*{name}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} values of {name} in the log, want 1")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{name} is not a number: {found[0]}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def res_scale(header):
    match = re.search(r"(?im)^\.param\s+res_scale\s*=\s*(\S+)", header)
    if not match:
        raise MeasureError("corner header has no res_scale")
    return float(match.group(1))


# Transmitter

def emf_sources(times, levels):
    """Bench transmitter EMF on both sides; levels are differential volts."""
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        points = " ".join(f"{t:.6e} {COMMON_MODE + sign * level / 2:.6f}" for t, level in zip(times, levels))
        lines.append(f"vemf{side} emf{side} 0 pwl({points})\n")
    return "".join(lines)


def step_stimulus(amplitude, stop):
    times = [0.0, STEP_EDGE - EDGE / 2, STEP_EDGE + EDGE / 2]
    return emf_sources(times, [0.0, 0.0, amplitude]) + f".tran 1p {stop:.6e} 0 {T_MAX}\n"


def bits_stimulus(bits, first_edge, stop, swing=SWING):
    """Idle, then one bit a UI, edges centred on first_edge + k UI."""
    times, levels, previous = [0.0], [0.0], 0.0
    for index, bit in enumerate(bits):
        level = swing if bit else -swing
        if level != previous:
            edge = first_edge + index * UI
            times += [edge - EDGE / 2, edge + EDGE / 2]
            levels += [previous, level]
            previous = level
    return emf_sources(times, levels) + f".tran 1p {stop:.6e} 0 {T_MAX}\n"


# Line measurements

def sample(time, wave, instants):
    """Differential wave at the instants; instants outside the run are an error."""
    return measure.sample(np.asarray(time), np.asarray(wave), np.asarray(instants))


def superpose(bits, first_edge, table_start, table, times, dt=STEP_DT):
    """Linear sum at times: every change of the transmitter level times the step table.

    The transmitter starts idle (0), and a bit is +1 or -1 in units of the table's step;
    before table_start a step is zero and after the table its last value holds.
    """
    levels = np.concatenate(([0.0], np.where(np.asarray(bits) > 0, 1.0, -1.0)))
    grid = table_start + dt * np.arange(len(table))
    total = np.zeros(len(times))
    for index, change in enumerate(np.diff(levels)):
        if change:
            total += change * np.interp(times - (first_edge + index * UI), grid, table,
                                        left=0.0, right=table[-1])
    return total


def linear_step(half, full):
    """Linear step and cubic coefficient from steps at half and full swing.

    With output = x - c*x^3, half = u/2 - c*u^3/8 and full = u - c*u^3, so
    u = (8*half - full)/3 exactly, and c follows from full - 2*half = -(3/4)*c*u^3.
    """
    half = np.asarray(half, dtype=float)
    full = np.asarray(full, dtype=float)
    if half.shape != full.shape or len(half) < 4:
        raise MeasureError("half and full steps need the same samples, at least four")
    linear = (8 * half - full) / 3
    cube = linear ** 3
    if not np.any(cube):
        raise MeasureError("the step is zero")
    cubic = float(np.sum(-4 / 3 * (full - 2 * half) * cube) / np.sum(cube * cube))
    return linear, cubic


def compress(x, cubic):
    return x - cubic * x ** 3


def fit_cubic(linear, runs):
    """Least-squares c of output = x - c*x^3 over runs of (scale, output), x = scale*linear."""
    linear = np.asarray(linear, dtype=float)
    top, bottom = 0.0, 0.0
    for scale, output in runs:
        output = np.asarray(output, dtype=float)
        if output.shape != linear.shape:
            raise MeasureError("each run needs one output sample for each linear one")
        x = scale * linear
        top += np.sum((x - output) * x ** 3)
        bottom += np.sum(x ** 6)
    if bottom <= 0:
        raise MeasureError("the linear sum is zero")
    return float(top / bottom)


def onset_delay(times, step, dt=STEP_DT, fraction=ONSET):
    """Last grid time (a multiple of dt) before the step first passes fraction of its peak."""
    times = np.asarray(times, dtype=float)
    step = np.asarray(step, dtype=float)
    peak = np.max(np.abs(step))
    if peak <= 0:
        raise MeasureError("the step never leaves zero")
    first = int(np.argmax(np.abs(step) > fraction * peak))
    if first == 0:
        raise MeasureError("the step has moved before the first sample")
    return math.floor(times[first] / dt - 1e-9) * dt


def pad_step(dt, count, load_r):
    """Analytic receive-pad step for a unit EMF step with the bench's edge, on a grid of dt from
    the centre of the edge; the last value is the settled one."""
    points = 1 << max(17, int(math.ceil(math.log2(4 * count))))
    freq = np.fft.rfftfreq(points, dt)
    lead = 100 * dt
    response = (channel.s21(freq, load_r=load_r) / 2 * np.sinc(freq * EDGE)
                * np.exp(-2j * np.pi * freq * lead))
    impulse = np.fft.irfft(response, points)
    step = np.cumsum(impulse)
    shift = int(round(lead / dt))
    settled = float(channel.s21(0.0, load_r=load_r)[0].real / 2)
    return step[shift:shift + count], settled


def extend_step(times, step, join, window, creep_times, creep, settled, count, dt=STEP_DT, final=None):
    """The step table: simulated up to join, then the analytic creep scaled to the CTLE.

    times/step are the simulated step on the table grid, creep the analytic pad step on the
    same grid (creep_times) with its settled value. The creep's gain is fitted inside the
    window, or, given the step's final value, set so that the table ends there. Returns the
    table, the settled value of the table, the worst misfit of the creep inside the window
    and the gain.
    """
    times = np.asarray(times, dtype=float)
    step = np.asarray(step, dtype=float)
    end = join - window
    if times[0] > end or times[-1] < join - 1e-15:
        raise MeasureError("the simulated step does not cover the join window")
    at = lambda grid, values, t: float(np.interp(t, grid, values))  # noqa: E731
    rise = at(creep_times, creep, join) - at(creep_times, creep, end)
    if abs(rise) <= 0:
        raise MeasureError("the analytic pad step does not creep inside the join window")
    if final is None:
        gain = (at(times, step, join) - at(times, step, end)) / rise
    else:
        gain = (final - at(times, step, join)) / (settled - at(creep_times, creep, join))
    inside = (times >= end) & (times <= join)
    model = at(times, step, join) + gain * (np.interp(times[inside], creep_times, creep)
                                            - at(creep_times, creep, join))
    misfit = float(np.max(np.abs(step[inside] - model)))

    grid = times[0] + dt * np.arange(count)
    table = np.where(grid <= join, np.interp(grid, times, step),
                     at(times, step, join) + gain * (np.interp(grid, creep_times, creep)
                                                     - at(creep_times, creep, join)))
    final = at(times, step, join) + gain * (settled - at(creep_times, creep, join))
    return table, final, misfit, gain


def line_runs(folder, header, cells):
    """Step runs at half and full swing and the PRBS7 check run, staged but not run."""
    stop = STEP_EDGE + SIMULATED + 5 * STEP_DT
    bits = measure.prbs7(PRBS_BITS)
    prbs_stop = PRBS_EDGE + PRBS_BITS * UI + PRBS_TAIL
    jobs = {
        "step_half": step_stimulus(SWING / 2, stop),
        "step_full": step_stimulus(SWING, stop),
        "prbs_full": bits_stimulus(bits, PRBS_EDGE, prbs_stop),
            "prbs_half": bits_stimulus(bits, PRBS_EDGE, prbs_stop, SWING / 2),
        "dc_high": emf_sources([0.0], [SWING]) + f".tran 1p {DC_STOP:.6e} 0 {T_MAX}\n",
        "dc_low": emf_sources([0.0], [-SWING]) + f".tran 1p {DC_STOP:.6e} 0 {T_MAX}\n",
    }
    return {name: lane.stage(folder / name, LINE_DECK, header, cells, stimulus)
            for name, stimulus in jobs.items()}, bits, (stop, prbs_stop)


def stop_of(name, stops):
    return DC_STOP if name.startswith("dc") else stops[0] if name.startswith("step") else stops[1]


def dc_level(cubic, level):
    """Linear final value x of the step whose compressed output x - c*x^3 is level."""
    x = level
    for _ in range(50):
        x = level + cubic * x ** 3
    if not math.isfinite(x) or abs(x - cubic * x ** 3 - level) > 1e-9:
        raise MeasureError(f"no linear level for {level:.4g} V with cubic {cubic:.4g}")
    return x


def read_line(folder, stop):
    data = measure.read_table(folder / "waves.txt", 3)
    if data[-1, 0] < stop * 0.999:
        raise MeasureError(f"{folder}: transient stopped at {data[-1, 0]:.4g} s")
    return data[:, 0], data[:, 1] - data[:, 2]


def analyse_line(waves, bits, load_r, stops):
    """Step table, delay, offset and cubic term, and the PRBS7 check figures.

    The linear step comes from the steps at half and full swing. The cubic term is fitted on
    PRBS7 at half and full swing, because the CTLE compresses on fast swings and expands
    slightly once settled, and a step is mostly settled.
    """
    step_stop, prbs_stop = stops
    if "dc_high" not in waves or "dc_low" not in waves:
        raise MeasureError("the line's operating points at the static levels are missing")
    time_half, half = waves["step_half"]
    time_full, full = waves["step_full"]
    offset = float(full[0])
    if max(abs(wave[0] - offset) for name, (_, wave) in waves.items() if not name.startswith("dc")) > 1e-4:
        raise MeasureError("the idle output differs between runs")
    dc = float(waves["dc_high"][1][0] - waves["dc_low"][1][0]) / 2
    if dc <= 0:
        raise MeasureError(f"the line's static output {dc:.4g} V does not follow the transmitter")

    # simulated steps on a fine grid from the edge
    fine = np.arange(0.0, SIMULATED, STEP_DT)
    half_step = sample(time_half, half - half[0], STEP_EDGE + fine)
    full_step = sample(time_full, full - full[0], STEP_EDGE + fine)
    linear, step_cubic = linear_step(half_step, full_step)
    delay = onset_delay(fine, linear)

    # table on the grid from the delay, continued with the analytic creep up to the DC level
    grid = np.arange(delay, SIMULATED - STEP_DT / 2, STEP_DT)
    simulated = np.interp(grid, fine, linear)
    creep_grid = np.arange(4 * TABLE_POINTS) * STEP_DT
    creep, settled = pad_step(STEP_DT, len(creep_grid), load_r)
    _, free_final, _, free_gain = extend_step(grid, simulated, grid[-1], JOIN_WINDOW, creep_grid, creep,
                                              settled, 3 * TABLE_POINTS)
    instants = np.arange(PRBS_EDGE, prbs_stop - STEP_DT, STEP_DT)
    simulated_prbs = sample(*waves["prbs_full"], instants) - offset
    simulated_half = sample(*waves["prbs_half"], instants) - offset

    # The cubic is fitted on PRBS7 through the table, and the pinned final value through the
    # cubic, so we go round twice.
    cubic = step_cubic
    for _ in range(2):
        final = dc_level(cubic, dc)
        long_table, final, misfit, gain = extend_step(grid, simulated, grid[-1], JOIN_WINDOW, creep_grid,
                                                      creep, settled, 3 * TABLE_POINTS, final=final)
        table = long_table[:TABLE_POINTS]
        predicted = superpose(bits, PRBS_EDGE, delay, table, instants)
        cubic = fit_cubic(predicted, [(1.0, simulated_prbs), (0.5, simulated_half)])
    left = (final - table[-1]) / final
    short = np.abs(final - long_table) > SETTLED * abs(final)
    settle = (len(short) - int(np.argmax(short[::-1]))) * STEP_DT if short[-1] == 0 else math.inf

    # PRBS7 at half and full swing against superposition and the cubic term
    error = compress(predicted, cubic) - simulated_prbs
    linear_error = predicted - simulated_prbs

    params = {
        "line_delay_s": float(delay),
        "line_step_dt_s": STEP_DT,
        "line_step_v": [float(value) for value in table],
        "ctle_offset_v": offset,
        "ctle_cubic_per_v2": cubic,
    }
    figures = {
        "line_step_points": len(table),
        "line_span_ns": len(table) * STEP_DT * 1e9,
        "line_step_peak_mv": float(np.max(table)) * 1e3,
        "line_step_final_mv": final * 1e3,
        "line_tail_left_pct": left * 100,
        "line_settles_1pct_ns": (delay + settle) * 1e9,
        "line_join_misfit_mv": misfit * 1e3,
        "ctle_low_gain": gain,
        "ctle_window_gain": free_gain,
        "line_dc_mv": dc * 1e3,
        "line_step_unpinned_final_mv": free_final * 1e3,
        "step_compression_db": float(20 * np.log10(2 * np.max(half_step) / np.max(full_step))),
        "step_cubic_per_v2": step_cubic,
        "prbs_rms_error_mv": float(np.sqrt(np.mean(error ** 2))) * 1e3,
        "prbs_worst_error_mv": float(np.max(np.abs(error))) * 1e3,
        "prbs_linear_worst_error_mv": float(np.max(np.abs(linear_error))) * 1e3,
        "prbs_peak_mv": float(np.max(np.abs(simulated_prbs))) * 1e3,
    }
    if abs(left) > SETTLED_BOUND:
        raise MeasureError(f"step table ends {left * 100:.2f} % short of its settled value")
    return params, figures


# Slicer measurements

def slicer_stimulus(mode, vdd, code=0, last=0, centre=0.0, span=SPAN, steps=FULL_STEPS, q_start=None,
                    shunt=False):
    q_start = vdd / 2 if q_start is None else q_start
    return (f".csparam mode={mode}\n.csparam code={code}\n.csparam last={last}\n"
            f".csparam centre={centre:.9g}\n.csparam span={span:.9g}\n.csparam steps={steps}\n"
            f".csparam supply={vdd}\n.csparam shunt={int(shunt)}\n.param q_start={q_start}\n")


def read_threshold(text):
    """Threshold of one bisection; one that ends at either end of its span is an error."""
    threshold = read_value(text, "threshold_v")
    resolution = read_value(text, "resolution_v")
    failures = read_value(text, "sim_failures")
    if failures != 0:
        raise MeasureError(f"{failures:g} transients of the bisection ended early")
    if resolution <= 0:
        raise MeasureError("bisection resolution is not positive")
    return threshold, resolution


def read_currents(text, count):
    values = [float(value) for value in re.findall(r"(?m)^i\(vground\) = (\S+)\s*$", text)]
    if len(values) != count:
        raise MeasureError(f"{len(values)} trim currents of {count}")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("trim currents that are not finite")
    return values


def signed_currents(currents):
    """Trim current with sign: positive codes sink from one side, negative from the other.

    currents maps every code from -128 to 127 to the slicer's ground current, which is the
    active bank's current plus a fixed bias. The half unit, (I(1) - I(0))/2, is always on,
    so the fixed part is I(0) less half a unit.
    """
    base = currents[0] - (currents[1] - currents[0]) / 2
    return {code: (value - base) if code >= 0 else -(value - base) for code, value in currents.items()}


def transfer(thresholds, currents, beyond=(), limit=SPAN):
    """Threshold against signed trim current through the measured codes, monotone cubic.

    The transfer bends upward toward the ends of the range, where a straight line between
    measured codes misses by up to a quarter of the step between them. Codes in beyond
    have no threshold inside +-limit (the input can't flip the slicer there), so the
    innermost of them on each side is taken at the limit and every code past it is held
    there."""
    signed = signed_currents(currents)
    points = dict(thresholds)
    ends = {}
    for side in (1, -1):
        past = [code for code in beyond if (code >= 0) == (side > 0)]
        if past:
            inner = min(past, key=lambda code: abs(signed[code]))
            points[inner] = side * limit
            ends[side] = abs(signed[inner])
    known = sorted(points, key=lambda code: signed[code])
    x = np.array([signed[code] for code in known])
    y = np.array([points[code] for code in known])
    if len(known) < 2 or not np.all(np.diff(x) > 0):
        raise MeasureError("measured codes need distinct trim currents, at least two")
    if not np.all(np.diff(y) > 0):
        raise MeasureError("measured thresholds do not rise with the trim current")
    curve = PchipInterpolator(x, y, extrapolate=False)

    def at(codes):
        current = np.array([signed[code] for code in codes])
        values = curve(current)
        for side, end in ends.items():
            values = np.where(side * current >= end, side * limit, values)
        if np.any(np.isnan(values)):
            raise MeasureError("codes outside the measured ones")
        return values
    return at


def predict(code, thresholds, currents):
    """Predicted threshold at code, or None where the measured codes do not surround it."""
    signed = signed_currents(currents)
    inside = [signed[known] for known in thresholds]
    if not min(inside) < signed[code] < max(inside):
        return None
    return float(transfer(thresholds, currents)([code])[0])


def fill_thresholds(thresholds, currents, beyond=()):
    """Threshold at every code from a few measured codes and the trim current at every code.

    Each code's signed trim current (from its operating point) is mapped to a threshold
    through the measured codes, so every code keeps its own current step. The end codes and
    both codes next to zero must be measured (or in beyond, see transfer), and the currents
    must rise with code (the negative bank's current falls as the code rises to -1), and so
    must the thresholds, except where they are held at the limit.
    """
    if set(currents) != set(range(-128, 128)):
        raise MeasureError("trim current missing at some codes")
    for needed in (-128, -1, 0, 127):
        if needed not in thresholds and needed not in beyond:
            raise MeasureError(f"threshold at code {needed} not measured")
    for codes, sign in ((range(0, 128), 1), (range(-128, 0), -1)):
        current = np.array([currents[code] for code in codes]) * sign
        if not np.all(np.diff(current) > 0):
            bank = "positive" if sign > 0 else "negative"
            raise MeasureError(f"trim current not monotonic in the {bank} bank")
    table = transfer(thresholds, currents, beyond)(range(-128, 128))
    held = np.abs(table) >= SPAN
    if not np.all((np.diff(table) > 0) | (held[:-1] & held[1:])):
        worst = int(np.argmin(np.diff(table))) - 128
        raise MeasureError(f"trim threshold not monotonic between codes {worst} and {worst + 1}")
    return table


def bracket(code, thresholds, currents):
    """Centre, span and step count for a bisection around the predicted threshold; the
    whole span where the measured codes do not surround the code."""
    centre = predict(code, thresholds, currents)
    if centre is None:
        return 0.0, SPAN, FULL_STEPS
    half = BRACKET_FLOOR + BRACKET_SHARE * abs(centre - thresholds[0])
    steps = max(1, math.ceil(math.log2(2 * half / (2 * RESOLUTION))))
    return centre, half, steps


# Characterisation

def run_group(name):
    """The CPU-time group of a slicer run's folder name: its codes and any retry suffix dropped."""
    return re.sub(r"(_-?\d+)+(_shunted)?$", "", name)


def measure_all(folder, header, netlist, vdd):
    """All runs and figures at one corner; returns the model's values and the check figures."""
    folder = Path(folder)
    started = clock.thread_time()
    seconds = {"line": 0.0, "trim_current": 0.0, "threshold": 0.0, "clk_to_q": 0.0}
    cells = netlist + "\n" + "".join((ROOT / "spice" / f"{part}.sp").read_text() for part in BENCH_PARTS)

    def run(stage_folder, marker, group):
        text, cpu = run_deck(stage_folder, marker)
        seconds[group] += cpu
        return text

    def slicer(name, stimulus):
        group = run_group(name)
        return run(lane.stage(folder / name, SLICER_DECK, header, netlist, stimulus), "char_slicer_done",
                   group)

    def lost_operating_point(name):
        log = folder / name / "deck.log"
        return log.is_file() and OP_FAILED in log.read_text(errors="replace")

    def trim_current(first, last):
        name = f"trim_current_{first}"
        try:
            return slicer(name, slicer_stimulus(1, vdd, first, last, q_start=0.0))
        except MeasureError:
            if not lost_operating_point(name):
                raise
        # the same codes once more, with every node shunted
        try:
            return slicer(f"{name}_shunted", slicer_stimulus(1, vdd, first, last, q_start=0.0, shunt=True))
        except MeasureError:
            if not lost_operating_point(f"{name}_shunted"):
                raise
        # An operating point also depends on the ones solved before it in the same run, so
        # a code lost in both group runs is solved in a run of its own, plain and then shunted.
        texts = []
        for code in range(first, last + 1):
            single = f"{name}_{code}"
            try:
                texts.append(slicer(single, slicer_stimulus(1, vdd, code, code, q_start=0.0)))
            except MeasureError:
                if not lost_operating_point(single):
                    raise
                texts.append(slicer(f"{single}_shunted",
                                    slicer_stimulus(1, vdd, code, code, q_start=0.0, shunt=True)))
        return "".join(texts)

    def threshold(code, centre=0.0, span=SPAN, steps=FULL_STEPS):
        name = f"threshold_{code}"
        try:
            text = slicer(name, slicer_stimulus(0, vdd, code, centre=centre, span=span, steps=steps))
        except MeasureError:
            if not lost_operating_point(name):
                raise
            text = slicer(f"{name}_shunted", slicer_stimulus(0, vdd, code, centre=centre, span=span,
                                                             steps=steps, shunt=True))
        value, resolution = read_threshold(text)
        return value, resolution

    line_folders, bits, stops = line_runs(folder, header, cells)
    with ThreadPoolExecutor(max_workers=corners.workers(WORKERS)) as pool:
        line_jobs = {name: pool.submit(run, path, "char_line_done", "line")
                     for name, path in line_folders.items()}
        current_jobs = [pool.submit(trim_current, first, last) for first, last in CURRENT_GROUPS]
        full_jobs = {code: pool.submit(threshold, code, 0.0, *((ZERO_SPAN, ZERO_STEPS) if code == 0 else
                                                              (SPAN, FULL_STEPS)))
                     for code in FULL_CODES}
        timing_job = pool.submit(slicer, "clk_to_q", slicer_stimulus(2, vdd, q_start=0.0))

        currents = {}
        for (first, last), job in zip(CURRENT_GROUPS, current_jobs):
            values = read_currents(job.result(), last - first + 1)
            currents.update(zip(range(first, last + 1), values))
        thresholds, resolutions, beyond = {}, {}, []
        for code, job in full_jobs.items():
            value, resolution = job.result()
            span = ZERO_SPAN if code == 0 else SPAN
            if abs(value) <= span - 2 * resolution:
                thresholds[code], resolutions[code] = value, resolution
            elif code != 0 and value * code > 0:
                beyond.append(code)
            else:
                raise MeasureError(f"threshold at code {code} lies at the end of the +-{span} V span")

        brackets = {code: bracket(code, thresholds, currents) for code in BRACKET_CODES}
        bracket_jobs = {code: pool.submit(threshold, code, centre, half, steps)
                        for code, (centre, half, steps) in brackets.items()}
        rerun = []
        for code, job in bracket_jobs.items():
            value, resolution = job.result()
            centre, half, _ = brackets[code]
            if abs(value - centre) <= half - 2 * resolution:
                thresholds[code], resolutions[code] = value, resolution
            elif half < SPAN:
                rerun.append(code)
            elif value * code > 0:
                beyond.append(code)
            else:
                raise MeasureError(f"threshold at code {code} lies at the end of the +-{SPAN} V span")
        for code, job in {code: pool.submit(threshold, code) for code in rerun}.items():
            value, resolution = job.result()
            if abs(value) <= SPAN - 2 * resolution:
                thresholds[code], resolutions[code] = value, resolution
            elif value * code > 0:
                beyond.append(code)
            else:
                raise MeasureError(f"threshold at code {code} lies at the end of the +-{SPAN} V span")

        timing = timing_job.result()
        for job in line_jobs.values():
            job.result()

    waves = {name: read_line(path, stop_of(name, stops)) for name, path in line_folders.items()}
    params, figures = analyse_line(waves, bits, 50 * res_scale(header), stops)
    trim = fill_thresholds(thresholds, currents, beyond)
    rise = read_value(timing, "clk_to_q_rise_s")
    fall = read_value(timing, "clk_to_qb_fall_s")
    if not (0 < rise < 100e-12 and 0 < fall < 100e-12):
        raise MeasureError(f"clock to Q out of range: {rise:.3g} and {fall:.3g} s")

    offset = thresholds[0]
    params.update({
        "slicer_offset_v": offset,
        "trim_threshold_v": [float(value - offset) for value in trim],
        "clk_to_q_s": (rise + fall) / 2,
        "channel_loss_db": float(-20 * np.log10(abs(channel.channel_s21(4e9)[0]))),
    })
    figures.update({
        "trim_m128_mv": (trim[0] - offset) * 1e3,
        "trim_p127_mv": (trim[255] - offset) * 1e3,
        "trim_lsb_near_zero_mv": (trim[129] - trim[127]) / 2 * 1e3,
        "trim_lsb_average_mv": (trim[255] - trim[0]) / 255 * 1e3,
        "trim_codes_bisected": len(thresholds),
        "trim_codes_rerun": len(rerun),
        "trim_codes_beyond_span": len(beyond),
        "trim_codes_held": int(np.count_nonzero(np.abs(trim) >= SPAN)),
        "trim_resolution_mv": max(resolutions.values()) * 1e3,
        "clk_to_q_rise_ps": rise * 1e12,
        "clk_to_qb_fall_ps": fall * 1e12,
    })
    figures.update({f"{group}_cpu_s": value for group, value in seconds.items()})
    figures["cpu_s"] = sum(seconds.values()) + clock.thread_time() - started
    measured = {**thresholds, **{code: math.copysign(math.inf, code) for code in beyond}}
    return params, figures, {code: measured[code] for code in sorted(measured)}


def characterise(folder, header, netlist, vdd):
    """The line and slicer values of the model's parameter file at one corner."""
    params, _, _ = measure_all(folder, header, netlist, vdd)
    return params


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(ROOT / "build" / "char_line"))
    parser.add_argument("--wire-scale", type=float)
    args = parser.parse_args()
    try:
        folder, header, netlist = corners.bench_setup(args.corner, args.dir, LEAVES, args.wire_scale)
        vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_HEADER") else \
            corners.corners()[args.corner]["vdd"]
        params, figures, thresholds = measure_all(folder / "char_line", header, netlist, vdd)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"char_line: {error}", file=sys.stderr)
        return 1
    for key, value in params.items():
        if not isinstance(value, list):
            print(f"{key} = {value:.6g}")
    step = params["line_step_v"]
    print(f"line_step_v: {len(step)} points from {params['line_delay_s'] * 1e12:.1f} ps, "
          f"peak {max(step) * 1e3:.2f} mV, last {step[-1] * 1e3:.2f} mV")
    print("trim_threshold_v: " + ", ".join(
        f"{code:+d}: {(value - params['slicer_offset_v']) * 1e3:.2f} mV" if math.isfinite(value)
        else f"{code:+d}: beyond +-{SPAN:g} V" for code, value in thresholds.items()))
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
