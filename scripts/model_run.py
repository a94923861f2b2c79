#!/usr/bin/env python3
"""Model bench at one parameter set: bring-up, lock sweeps, jitter transfer and tolerance, margin scan and eye,
and one re-centring count after a supply drift."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import measure, model_params  # noqa: E402
from scripts.measure import MeasureError  # noqa: E402
from scripts.model_params import ParamsError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = "model_bench"
UI = 125e-12
MODES = ["bringup", "lock", "phases", "zero_idle", "wander", "transfer", "tolerance", "scan"]
CODES = ["band", "centre", "cp_gain", "trim_d0", "trim_d180", "trim_e90", "trim_e270"]
RJ_RMS_UI = 0.02
# counts of VCO/8 over 2048 reference cycles of 4 ns, per DAC code, across 64 codes
KVCO_COUNT_HZ = 1 / (8 * 2048 * 4e-9)

# what each mode must print
PRINTED = {
    "bringup": ["status", "kvco_count"] + CODES,
    "lock": ["bursts", "settled_position_ui"],
    "phases": ["phases_bursts", "phases_settled_position_ui"],
    "zero_idle": ["zero_idle_bursts"],
    "wander": ["wander_payload_bits"],
    "transfer": ["points", "sj_amp_uipp"],
    "tolerance": ["tolerance_uipp", "tolerance_failing_uipp", "tolerance_bits", "tolerance_points"],
    "tolerance_sweep": ["tolerance_sweep_points", "tolerance_sweep_bits", "tolerance_sweep_bound_uipp",
                        "tolerance_sweep_step_uipp", "tolerance_sweep_rj_rms_ui"],
    "bathtub": ["bathtub_points", "bathtub_bits", "bathtub_rj_rms_ui"],
    "scan": ["scan_done", "status", "scan_clipped", "scan_low", "scan_high", "eye_samples"],
    "burst": ["samples", "track_after_tx_edge_ui"],
    "recentre": ["recentre_kvco_count", "recentre_status", "recentred_band", "recentred_centre",
                 "recentre_error_before_mhz", "recentre_error_after_mhz", "recentre_counted_error_mhz"],
}
# modes that print figures only
NO_TRACE = ("recentre", "tolerance_sweep", "bathtub")
FIGURE = re.compile(r"([A-Za-z_]\w*) = (\S+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class RunError(RuntimeError):
    pass


def parse_figures(text, required):
    """`name = value` lines as floats; a garbled, repeated or missing figure fails."""
    figures = {}
    for line in text.splitlines():
        if " = " not in line or line.startswith(("-", "tolerance_point = ")):
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match or not NUMBER.fullmatch(match.group(2)):
            raise RunError(f"garbled figure line: {line!r}")
        name, value = match.groups()
        if name in figures:
            raise RunError(f"{name} printed twice")
        figures[name] = float(value)
    missing = [name for name in required if name not in figures]
    if missing:
        raise RunError(f"bench printed no {', '.join(missing)}")
    return figures


def read_trace(path):
    """Trace lines as a list of (tag, fields), each field a float."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RunError(f"cannot read trace {path}: {error}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append((fields[0], [float(f) for f in fields[1:]]))
        except ValueError as error:
            raise RunError(f"{path}:{number}: garbled trace line {line!r}") from error
    if not rows:
        raise RunError(f"trace {path} is empty")
    return rows


# bring-up trace: rx_sequencer's steps and the measurement engine's modes
TRACE_CODES = CODES + ["status"]
CODE_RANGES = {"band": (0, 15), "centre": (0, 255), "cp_gain": (0, 15), "trim_d0": (-128, 127),
               "trim_d180": (-128, 127), "trim_e90": (-128, 127), "trim_e270": (-128, 127), "status": (0, 255)}
COUNT_FIELDS = ["step", "mode", "window", "result", "ok"]
COUNT_RANGES = {"step": (0, 2), "mode": (0, 3), "window": (1, 8191), "result": (0, 2 ** 20 - 1), "ok": (0, 1)}
STEP_BAND, STEP_CENTRE, STEP_OFFSET = 0, 1, 2
MODE_FREQ, MODE_ONES = 0, 1
WINDOW_COARSE, WINDOW_GAIN, WINDOW_FINE = 1024, 2048, 4096
# VCO/8 at 4 GHz counts twice in each 4 ns reference cycle
COUNTS_PER_CYCLE = 2


def whole_fields(number, names, values, ranges):
    found = {}
    for name, value in zip(names, values):
        low, high = ranges[name]
        if value != int(value) or not low <= value <= high:
            raise RunError(f"bring-up trace row {number}: {name} = {value} is not a code")
        found[name] = int(value)
    return found


def bringup_steps(path, printed=None):
    """The bring-up trace as code changes and as the sequencer's counts by step.

    Every row starts with its time in seconds. codes holds the codes and status;
    band rows are (time, band, count, target), centre rows (time, centre, count,
    target) for the coarse and fine counts, gain rows (time, centre, count) and
    offset rows (time, ones). Given the figures the bench printed, a trace whose
    last codes or Kvco count differ from them, or that lacks a count of a
    successful bring-up's search, fails.
    """
    codes, band, centre, gain, offset = [], [], [], [], []
    last_time = -math.inf
    for number, (name, fields) in enumerate(read_trace(path), start=1):
        names = {"codes": TRACE_CODES, "count": COUNT_FIELDS}.get(name)
        if names is None or len(fields) != 1 + len(names):
            raise RunError(f"bring-up trace row {number}: unexpected {name} with {len(fields)} fields")
        time = fields[0] * 1e-12
        if not math.isfinite(time) or time < last_time:
            raise RunError(f"bring-up trace row {number}: time {fields[0]} ps runs backwards")
        last_time = time
        if name == "codes":
            found = whole_fields(number, names, fields[1:], CODE_RANGES)
            codes.append([time] + [found[code] for code in TRACE_CODES])
            continue

        count = whole_fields(number, names, fields[1:], COUNT_RANGES)
        if not codes:
            raise RunError(f"bring-up trace row {number}: a count before any codes")
        now = dict(zip(TRACE_CODES, codes[-1][1:]))
        target = COUNTS_PER_CYCLE * count["window"]
        if not count["ok"]:
            continue
        if count["step"] == STEP_BAND and count["mode"] == MODE_FREQ:
            band.append([time, now["band"], count["result"], target])
        elif count["step"] == STEP_CENTRE and count["mode"] == MODE_FREQ and count["window"] == WINDOW_GAIN:
            gain.append([time, now["centre"], count["result"]])
        elif count["step"] == STEP_CENTRE and count["mode"] == MODE_FREQ:
            centre.append([time, now["centre"], count["result"], target])
        elif count["step"] == STEP_OFFSET and count["mode"] == MODE_ONES:
            offset.append([time, count["result"]])
        else:
            raise RunError(f"bring-up trace row {number}: mode {count['mode']} in step {count['step']}")
    if not codes:
        raise RunError(f"bring-up trace {path} holds no codes")
    steps = {"codes": np.array(codes), "band": np.array(band).reshape(-1, 4),
             "centre": np.array(centre).reshape(-1, 4), "gain": np.array(gain).reshape(-1, 3),
             "offset": np.array(offset).reshape(-1, 2)}
    if printed is not None:
        last = dict(zip(TRACE_CODES, steps["codes"][-1, 1:]))
        differ = [name for name in TRACE_CODES if last[name] != printed[name]]
        if differ:
            raise RunError(f"bring-up trace ends with {', '.join(differ)} other than printed")
        if int(printed["status"]) & 1:
            coarse = np.count_nonzero(steps["centre"][:, 3] == COUNTS_PER_CYCLE * WINDOW_COARSE)
            fine = len(steps["centre"]) - coarse
            if len(steps["band"]) != 16 or coarse != 8 or fine not in (1, 2) or len(steps["gain"]) != 2 \
                    or len(steps["offset"]) < 4:
                raise RunError(f"bring-up trace holds {len(steps['band'])} band, {coarse} coarse, {fine} fine, "
                               f"{len(steps['gain'])} gain and {len(steps['offset'])} offset counts")
            kvco = max(steps["gain"][0, 2] - steps["gain"][1, 2], 1)
            if "kvco_count" in printed and kvco != printed["kvco_count"]:
                raise RunError(f"bring-up trace gives a Kvco count of {kvco:.0f}, "
                               f"the bench {printed['kvco_count']:.0f}")
    return steps


def groups(rows, tag, width):
    """Rows split at each header `tag`, as (header fields, sample times)."""
    found = []
    for name, fields in rows:
        if name == tag:
            if len(fields) != width:
                raise RunError(f"{tag} header with {len(fields)} fields, want {width}")
            found.append((fields, []))
        elif name == "s":
            if not found or len(fields) != 2:
                raise RunError("sample line outside a group or garbled")
            found[-1][1].append(fields[0] * 1e-12)
        else:
            raise RunError(f"unexpected trace line {name}")
    return [(header, np.array(times)) for header, times in found]


def half_step_delay(params):
    """Time from a transmitter edge to its step's half-way point at the slicer inputs."""
    step = np.asarray(params["line_step_v"], dtype=float)
    half = step[-1] / 2
    if half <= 0:
        raise RunError("line_step_v does not settle positive")
    index = int(np.argmax(step >= half))
    if index == 0:
        return params["line_delay_s"]
    before = step[index - 1]
    return params["line_delay_s"] + params["line_step_dt_s"] * (index - 1 + (half - before) / (step[index] - before))


# bits a lock or single burst sends: the preamble and its 200-bit continuation or payload
BURST_UI = 232
BURST_PREAMBLE_UI = 32


# settled phase of a preamble burst over 64 UI; of a PRBS7 burst over one whole period,
# since there the recovered clock follows the pattern by a few hundredths of a UI
SETTLE_PREAMBLE_UI = 64
SETTLE_PRBS7_UI = 127


def burst_lock(times, first_edge, settle_ui=SETTLE_PREAMBLE_UI, span_ui=None):
    """Lock time, start phase and phase of one burst, over the instants while data arrives."""
    times = times[times <= first_edge + (BURST_UI - 1) * UI]
    phase = measure.sampling_phase(times, first_edge, UI)
    return (measure.lock_time(times, phase, first_edge, UI, settle_ui=settle_ui, span_ui=span_ui),
            measure.start_phase(times, phase, first_edge, UI, settle_ui=settle_ui), phase)


def single_lock(times, first_edge):
    """Lock time of one PRBS7 burst, judged as the transistor lane's is; a burst that never
    settles has no finite lock time."""
    from scripts import lane
    try:
        return burst_lock(times, first_edge, SETTLE_PRBS7_UI, lane.LOCK_SPAN_UI)[0]
    except MeasureError as error:
        if "never settles" not in str(error):
            raise RunError(f"single burst: {error}") from error
        return float("inf")


def lock_figures(bursts, latency):
    """Worst lock time over the sweep, with the start phase and offset of that burst.

    bursts holds (header, times) with header (index, first edge at the
    transmitter in ps, target phase, residual frequency in Hz).
    """
    if not bursts:
        raise RunError("no bursts in the lock trace")
    worst = None
    unsettled = []
    for header, times in bursts:
        first_edge = header[1] * 1e-12 + latency
        try:
            lock, start, _ = burst_lock(times, first_edge)
        except MeasureError as error:
            if "never settles" not in str(error):
                raise RunError(f"burst {int(header[0])}: {error}") from error
            unsettled.append(f"{header[2]:+.2f} UI at {header[3] / 1e6:+.0f} MHz")
            continue
        if worst is None or lock > worst[0]:
            worst = (lock, header[2], start, header[3])
    if worst is None:
        raise RunError("no burst of the lock sweep settles")
    return {"lock_ui": worst[0], "lock_worst_target_phase_ui": worst[1],
            "lock_worst_start_phase_ui": worst[2], "lock_worst_offset_mhz": worst[3] / 1e6,
            "lock_bursts": len(bursts), "lock_unsettled_bursts": len(unsettled)}, unsettled


def phase_figures(bursts, latency):
    """Worst lock over start phases across the whole UI, and when track rose.

    bursts holds (header, times) with the lock sweep's header and a fifth field,
    the time track rose in ps or -1 if it never did. Track times count from the
    first edge at the slicers.
    """
    result, unsettled = lock_figures([(header[:4], times) for header, times in bursts], latency)
    figures = {"phases_lock_ui" if name == "lock_ui" else name.replace("lock_", "phases_", 1): value
               for name, value in result.items()}
    rose = [(header[4] - header[1]) * 1e-12 - latency for header, _ in bursts if header[4] >= 0]
    figures["phases_no_track_bursts"] = len(bursts) - len(rose)
    if rose:
        figures["phases_track_earliest_ui"] = min(rose) / UI
        figures["phases_track_latest_ui"] = max(rose) / UI
    return figures, unsettled


def zero_idle_figures(bursts, latency):
    """Worst lock, earliest track and largest move of C1 over the bursts after a 0 V idle.

    Each header holds the index, the first edge at the transmitter in ps, the
    start phase, 0, the time track rose in ps (-1 if never) and the VCO move of
    C1 from preset falling to the first edge in Hz. A burst that never settles
    reads an infinite lock, and a track time before 0 means the timer started on
    the idle line.
    """
    if not bursts:
        raise RunError("no bursts in the zero-idle trace")
    locks, rose, moved = [], [], []
    for header, times in bursts:
        first_edge = header[1] * 1e-12 + latency
        try:
            locks.append(burst_lock(times, first_edge)[0])
        except MeasureError as error:
            if "never settles" not in str(error):
                raise RunError(f"zero-idle burst {int(header[0])}: {error}") from error
            locks.append(math.inf)
        if header[4] >= 0:
            rose.append((header[4] * 1e-12 - first_edge) / UI)
        moved.append(header[5])
    figures = {"zero_idle_lock_ui": max(locks), "zero_idle_no_track_bursts": len(bursts) - len(rose),
               "zero_idle_c1_moved_mhz": max(moved, key=abs) / 1e6}
    if rose:
        figures["zero_idle_track_earliest_ui"] = min(rose)
    return figures


def payload_wander(times, first_edge, payload_bits):
    """Peak-to-peak phase of the recovered clock over the payload, in UI."""
    start = first_edge + BURST_PREAMBLE_UI * UI
    stop = start + payload_bits * UI
    times = times[(times >= start) & (times < stop)]
    if len(times) < payload_bits // 2:
        raise RunError(f"{len(times)} sampling instants over a payload of {payload_bits} bits")
    try:
        phase = measure.sampling_phase(times, first_edge, UI)
    except MeasureError as error:
        raise RunError(f"payload wander: {error}") from error
    return float(np.max(phase) - np.min(phase))


def transfer_gain(times, freq, amplitude_uipp, periods, neighbours=4):
    """Recovered-clock phase modulation over the input's, at freq, from whole periods.

    The phase is detrended with a straight line, then taken through one DFT bin.
    The rms of the bins on either side, over the same input amplitude, is
    returned beside the gain as its noise.
    """
    if len(times) < 16:
        raise RunError(f"{len(times)} samples at {freq:.3g} Hz")
    span = periods / freq
    if times[-1] - times[0] < span - 2 * UI:
        raise RunError(f"samples at {freq:.3g} Hz cover {(times[-1] - times[0]) * freq:.2f} of {periods} periods")
    keep = times < times[0] + span
    times = times[keep]
    phase = measure.sampling_phase(times, times[0], UI)
    fit = np.polyfit(times - times[0], phase, 1)
    residual = phase - np.polyval(fit, times - times[0])

    def bin_at(f):
        return abs(2 / len(times) * np.sum(residual * np.exp(-2j * np.pi * f * times))) / (amplitude_uipp / 2)

    side = [bin_at(freq * (periods + j) / periods) for j in range(-neighbours, neighbours + 1)
            if j != 0 and periods + j > 0]
    return bin_at(freq), float(np.sqrt(np.mean(np.square(side))))


def transfer_figures(points):
    """Peaking (0 dB if the gain never exceeds 1) and the -3 dB bandwidth, interpolated in log frequency."""
    if len(points) < 3:
        raise RunError(f"{len(points)} jitter-transfer points")
    points = sorted(points)
    freq = np.array([p[0] for p in points])
    gain = np.array([p[1] for p in points])
    if not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise RunError("jitter-transfer gains must be finite and positive")
    peaking = max(0.0, 20 * math.log10(gain.max()))
    below = np.nonzero(gain < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise RunError("the transfer never crosses -3 dB inside the swept range")
    k = below[0]
    level = 1 / math.sqrt(2)
    fraction = (gain[k - 1] - level) / (gain[k - 1] - gain[k])
    bandwidth = math.exp(math.log(freq[k - 1]) + fraction * (math.log(freq[k]) - math.log(freq[k - 1])))
    return {"peaking_db": peaking, "bandwidth_mhz": bandwidth / 1e6}


def dac_lsb(params, centre):
    low = min(max(int(centre) - 32, 0), 191)
    return (params["dac_v"][low + 64] - params["dac_v"][low]) / 64


def kvco_hz_per_v(params, codes, count):
    """Kvco from the sequencer's count across 64 DAC codes about the trained centre."""
    lsb = dac_lsb(params, codes["centre"])
    if lsb <= 0:
        raise RunError("centring DAC does not rise about the trained code")
    return count * KVCO_COUNT_HZ / lsb


def peaking_formula_db(params, codes, kvco):
    """20 log10(1 + 1/(w3dB R C1)), w3dB = R * Kvco * Kpd * Kcp at tracking gain on PRBS7.

    Kvco is counted in UI per second per volt (twice the VCO's Hz/V at half
    rate), Kpd = 0.5 * 2/(0.02 sqrt(2 pi)) per UI and Kcp the mean of the late
    and early charge per decision over one UI. Half the transitions of PRBS7
    follow a transition, so the two PRBS7 tables count equally.
    """
    index = 16 + int(codes["cp_gain"])
    late = (params["pump_q_late_c"][index] + params["pump_q_late_after_c"][index]) / 2
    early = (params["pump_q_early_c"][index] + params["pump_q_early_after_c"][index]) / 2
    kcp = (late - early) / (2 * params["ui_s"])
    kpd = 0.5 * 2 / (RJ_RMS_UI * math.sqrt(2 * math.pi))
    w3db = params["loop_r_ohm"] * 2 * kvco * kpd * kcp
    if w3db <= 0:
        raise RunError("loop gain is not positive")
    return 20 * math.log10(1 + 1 / (w3db * params["loop_r_ohm"] * params["loop_c1_f"]))


def scan_height_mv(params, codes, low, high):
    """Eye height from the scan, in mV through the trim table.

    Both data trims step by the same codes, and each direction stops at the first slicer
    to see errors. On a convex table two slicers calibrated to different codes move by
    different millivolts, so each direction takes the slicer that moved furthest.
    """
    table = params["trim_threshold_v"]

    def threshold(code):
        code = int(code)
        if not -128 <= code <= 127:
            raise RunError(f"scan reaches trim code {code}")
        return table[code + 128]

    names = ("trim_d0", "trim_d180")
    up = max(threshold(codes[name] + high) - threshold(codes[name]) for name in names)
    down = max(threshold(codes[name]) - threshold(codes[name] + low) for name in names)
    return 1e3 * (up + down)


def eye_figures(rows, latency):
    """The model's eye at the data-slicer inputs from the scan trace.

    The decided bits are lined up with the sent bits near the latency that the
    sample times give, so a closed eye still sorts each instant by its sent bit.
    """
    wave, instants, decided, sent, first_edge = [], [], [], [], None
    for name, fields in rows:
        if name == "w" and len(fields) == 2:
            wave.append(fields)
        elif name == "s" and len(fields) == 2:
            instants.append(fields[0] * 1e-12)
            decided.append(int(fields[1]))
        elif name == "b" and len(fields) == 1:
            sent.append(int(fields[0]))
        elif name == "first_edge" and len(fields) == 1:
            first_edge = fields[0] * 1e-12
        else:
            raise RunError(f"unexpected eye trace line {name}")
    if first_edge is None or len(wave) < 16 or len(instants) < 64 or len(sent) < len(instants):
        raise RunError("eye trace lacks its first edge, waveform, samples or sent bits")
    wave = np.array(wave)
    instants = np.array(instants)
    decided = np.array(decided, dtype=np.int8)
    sent = np.array(sent, dtype=np.int8)

    guess = int(round((instants[0] - first_edge - latency) / UI - 0.5))
    best = None
    for start in range(max(guess - 4, 0), guess + 5):
        if start + len(decided) > len(sent):
            continue
        errors = int(np.count_nonzero(sent[start:start + len(decided)] != decided))
        if best is None or errors < best[0]:
            best = (errors, start)
    if best is None:
        raise RunError("sent bits do not cover the eye samples")
    bits = sent[best[1]:best[1] + len(decided)]
    try:
        height, width = measure.eye(wave[:, 0] * 1e-12, wave[:, 1], instants, bits, UI)
    except MeasureError as error:
        raise RunError(f"model eye: {error}") from error
    return {"model_eye_height_mv": height * 1e3, "model_eye_width_ui": width, "model_eye_errors": best[0],
            "model_eye_bits": len(bits)}


def child_seconds():
    times = os.times()
    return times.children_user + times.children_system


def sources(rtl, bench):
    rtl_files = sorted(Path(rtl).glob("*.sv"))
    if not rtl_files:
        raise RunError(f"{rtl} holds no .sv file")
    model = ROOT / "model"
    package = model / "narvo_model_pkg.sv"
    return [package] + rtl_files + [bench] + sorted(f for f in model.glob("*.sv") if f != package)


def build(folder, rtl=ROOT / "rtl", top=TOP):
    """Verilator binary of the testbench tb/<top>.sv with the logic and the model, in folder/obj."""
    objects = folder / "obj"
    # a fresh build every run, so its CPU time counts in the budget
    shutil.rmtree(objects, ignore_errors=True)
    # -fno-inline keeps the modules apart, which cuts the C++ build by about a fifth
    command = ["verilator", "--binary", "--timing", "-j", "2", "--top-module", top, "-fno-inline",
               "-Wno-fatal", "-Wno-lint", "-Wno-style", "--Mdir", str(objects), "-o", top,
               f"+incdir+{ROOT / 'tb'}"] + [str(f) for f in sources(rtl, ROOT / "tb" / f"{top}.sv")]
    log = folder / "build.log"
    try:
        with open(log, "w") as handle:
            done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    except OSError as error:
        raise RunError(f"cannot run verilator: {error}") from error
    if done.returncode != 0 or not (objects / top).is_file():
        tail = "\n".join(log.read_text().splitlines()[-20:])
        raise RunError(f"verilator build failed, see {log}\n{tail}")
    return objects / top


def run_mode(binary, folder, mode, params_file, codes=None, extra=()):
    command = [str(binary), f"+params={params_file}", f"+mode={mode}"]
    if codes:
        command += [f"+{name}={int(codes[name])}" for name in CODES]
    trace = folder / f"{mode}.trace"
    if mode not in NO_TRACE:
        command.append(f"+trace={trace}")
    command += list(extra)
    log = folder / f"{mode}.log"
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0:
        raise RunError(f"bench mode {mode} exited {done.returncode}, see {log}")
    figures = parse_figures(text, PRINTED[mode])
    if figures.get("mode_done") != 1:
        raise RunError(f"bench mode {mode} did not finish, see {log}")
    return figures, trace


def counted_groups(trace, kind, fields, count, what):
    """The trace's groups of one kind, which must number exactly what the bench printed."""
    found = groups(read_trace(trace), kind, fields)
    if len(found) != count:
        raise RunError(f"{what} trace holds {len(found)} of {count:.0f} {kind}s")
    return found


def analyse(mode, figures, trace, params, codes):
    latency = half_step_delay(params)
    if mode == "lock":
        bursts = counted_groups(trace, "burst", 4, figures["bursts"], "lock")
        result, unsettled = lock_figures(bursts, latency)
        for start in unsettled:
            print(f"model_run: burst from {start} never settles within +-0.05 UI", file=sys.stderr)
        return result
    if mode == "phases":
        bursts = counted_groups(trace, "burst", 5, figures["phases_bursts"], "phase")
        result, unsettled = phase_figures(bursts, latency)
        for start in unsettled:
            print(f"model_run: burst from {start} with opposite slicer offsets never settles within +-0.05 UI",
                  file=sys.stderr)
        return result
    if mode == "zero_idle":
        bursts = counted_groups(trace, "burst", 6, figures["zero_idle_bursts"], "zero-idle")
        return zero_idle_figures(bursts, latency)
    if mode == "wander":
        (header, times), = groups(read_trace(trace), "burst", 3)
        return {"payload_wander_uipp": payload_wander(times, header[1] * 1e-12 + latency, int(header[2]))}
    if mode == "transfer":
        points = counted_groups(trace, "point", 4, figures["points"], "transfer")
        measured = [(h[1], *transfer_gain(t, h[1], h[2], int(h[3]))) for h, t in points]
        gains = [(freq, gain) for freq, gain, _ in measured]
        result = transfer_figures(gains)
        result["transfer_noise_db"] = 20 * math.log10(1 + max(noise for _, _, noise in measured))
        for index, (freq, gain) in enumerate(sorted(gains)):
            result[f"transfer_{index:02d}_mhz"] = freq / 1e6
            result[f"transfer_{index:02d}_db"] = 20 * math.log10(gain)
        return result
    if mode == "scan":
        if figures["scan_done"] != 1:
            raise RunError("margin scan did not finish within the burst")
        result = eye_figures(read_trace(trace), latency)
        result["scan_height_mv"] = scan_height_mv(params, codes, figures["scan_low"], figures["scan_high"])
        return result
    if mode == "burst":
        (header, times), = groups(read_trace(trace), "burst", 4)
        first_edge = header[1] * 1e-12 + latency
        times = times[times <= first_edge + (BURST_UI - 1) * UI]
        try:
            phase = measure.sampling_phase(times, first_edge, UI)
            start = measure.start_phase(times, phase, first_edge, UI, settle_ui=SETTLE_PRBS7_UI)
        except MeasureError as error:
            raise RunError(f"single burst: {error}") from error
        table = trace.with_name("burst_phase.txt")
        np.savetxt(table, np.column_stack((times, phase)), fmt="%.15e %.6f",
                   header=f"sampling instant (s), phase (UI) on the grid from the first edge at the slicers "
                          f"{first_edge:.15e} s")
        return {"burst_start_phase_ui": start, "burst_first_edge_slicers_ns": first_edge * 1e9,
                "burst_lock_ui": single_lock(times, first_edge),
                "burst_track_ui": figures["track_after_tx_edge_ui"] - latency / UI}
    return {}


def run(params, folder, rtl=ROOT / "rtl", modes=MODES, codes=None, arrival_ui=None, comment=(),
        binary=None):
    """Build (unless given the binary), write the parameter file, run each mode; every figure as a dict."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params_file = folder / "model_params.txt"
    model_params.write(params_file, params, comment)
    params = model_params.read(params_file)

    started = child_seconds()
    binary = Path(binary) if binary else build(folder, rtl)
    figures = {"build_cpu_s": child_seconds() - started, "binary": str(binary)}

    if "bringup" in modes:
        before = child_seconds()
        found, trace = run_mode(binary, folder, "bringup", params_file)
        figures.update({name: found[name] for name in PRINTED["bringup"]})
        figures["bringup_sim_time_us"] = found.get("sim_time_us", float("nan"))
        figures["kvco_hz_per_v"] = kvco_hz_per_v(params, found, found["kvco_count"])
        figures["bringup_cpu_s"] = child_seconds() - before
        if int(found["status"]) & 0x4F != 1:
            raise RunError(f"bring-up ended with status {int(found['status']):#04x}")
        bringup_steps(trace, found)
        codes = codes or {name: found[name] for name in CODES}
    if codes is None:
        raise RunError("no codes: run bring-up or give them")
    if "transfer" in modes and "kvco_hz_per_v" not in figures:
        raise RunError("the peaking formula needs the Kvco that bring-up measured")

    for mode in [m for m in modes if m != "bringup"] + (["burst"] if arrival_ui is not None else []):
        before = child_seconds()
        extra = [f"+arrival_ui={arrival_ui}"] if mode == "burst" else []
        found, trace = run_mode(binary, folder, mode, params_file, codes, extra)
        figures.update({f"{mode}_{name}" if name in ("status", "sim_time_us", "samples") else name: value
                        for name, value in found.items() if name != "mode_done"})
        figures.update(analyse(mode, found, trace, params, codes))
        figures[f"{mode}_cpu_s"] = child_seconds() - before
    if "transfer" in modes:
        figures["peaking_formula_db"] = peaking_formula_db(params, codes, figures["kvco_hz_per_v"])
    figures["model_cpu_s"] = child_seconds() - started
    return figures


def recentre(params, folder, codes, vdd_rel, binary=None):
    """One re-centring count in sleep from the given codes with the supply moved by vdd_rel.

    The bench trains first, because only a bring-up gives the sequencer its Kvco,
    then writes the codes, so they should be the ones that bring-up gives.
    Errors are the VCO's offset from 4 GHz at preset, in MHz.
    """
    missing = [name for name in CODES if name not in codes]
    if missing:
        raise RunError(f"no code for {', '.join(missing)}")
    vdd_rel = float(vdd_rel)
    if not math.isfinite(vdd_rel):
        raise RunError(f"supply step {vdd_rel} is not finite")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params_file = folder / "model_params.txt"
    model_params.write(params_file, params)

    started = child_seconds()
    binary = Path(binary) if binary else build(folder)
    built = child_seconds()
    found, _ = run_mode(binary, folder, "recentre", params_file, codes, [f"+vdd_rel={vdd_rel!r}"])
    figures = {name: found[name] for name in PRINTED["recentre"]}
    for name, top in (("recentred_band", 15), ("recentred_centre", 255)):
        if figures[name] != int(figures[name]) or not 0 <= figures[name] <= top:
            raise RunError(f"{name} = {figures[name]} is not a code")
    figures["recentre_vdd_rel"] = vdd_rel
    figures["recentre_sim_time_us"] = found.get("sim_time_us", float("nan"))
    figures["recentre_build_cpu_s"] = built - started
    figures["recentre_cpu_s"] = child_seconds() - built
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases" / "model_params_tt.txt"),
                        help="model parameter file")
    parser.add_argument("--dir", default=str(ROOT / "build" / "model_run"))
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the logic's .sv files")
    parser.add_argument("--mode", action="append", choices=MODES, help="run only this mode (repeatable)")
    parser.add_argument("--arrival-ui", type=float,
                        help="also run one burst with its first edge this long after preset falls")
    args = parser.parse_args()
    modes = args.mode or MODES
    if "bringup" not in modes:
        modes = ["bringup"] + modes
    try:
        params = model_params.read(args.params)
        figures = run(params, args.dir, args.rtl, modes, arrival_ui=args.arrival_ui,
                      comment=[f"from {args.params}"])
    except (RunError, ParamsError, MeasureError, OSError) as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if name != "binary":
            print(f"{name} = {float(value):.6g}")
    if figures.get("lock_unsettled_bursts", 0) > 0:
        print(f"model_run: {figures['lock_unsettled_bursts']:.0f} bursts of the lock sweep never settle", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
