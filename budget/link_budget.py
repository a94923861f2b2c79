#!/usr/bin/env python3
"""Link budget: loss, eye, loop and energy recomputed from the design's figures, beside a run's."""
import argparse
import math
import re
import shlex
import sys
from pathlib import Path

import numpy as np
from scipy import optimize, signal, special

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from scripts import channel, crossed, measure, model_params, model_run  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
UI = 125e-12

# bench transmitter: 0.45 Vppd into a matched load, so the EMF swings twice that
LAUNCH_VPPD = 0.45

# CTLE from its netlist, with the input pair's design point gm*RL = 2.2. The bias
# is referenced to a resistor, so we hold gm*RL and gm*Rs at every corner and only
# the RC products move.
CTLE_NETLIST = ROOT / "spice" / "ctle.sp"
FRONTEND_NETLIST = ROOT / "spice" / "rx_frontend.sp"
GM_RL = 2.2

# detector gain linearised over the phase error at its decisions, on a grid of GRID_UI
RJ_RMS_UI = 0.02
PRBS7_DENSITY = 0.5
GRID_UI = 2e-4

# sinusoidal jitter of the model's transfer measurement
TRANSFER_SJ_UIPP = 0.05

# samples of a lock-sweep burst over which the settled dither is taken
DITHER_SPAN_UI = 64

# specification and plan
LOSS_SPEC_DB = 8.0
ENERGY_LIMIT_PJ = 0.9
PLAN_STEP_ACQUISITION_UI = 0.040
PLAN_STEP_TRACKING_UI = 0.013
PLAN_BANDWIDTH_MHZ = 330
LOCK_WINDOW_UIPP = 0.1

# block power budgets at tt (mW), with the bench figure that measures each:
# bench folder, printed names (the worst is taken) and their scale to mW
BLOCKS = [
    ("rx_frontend", 0.2, "rx_frontend", ["power_mw"], 1.0),
    ("ctle", 1.0, "ctle_ac", ["power_mw"], 1.0),
    ("strongarm, four", 0.4, "strongarm", ["power_uw", "power_code_m128_uw"], 4e-3),
    ("alexander_pd", 0.1, "pd_cp", ["p_pd"], 1e3),
    ("charge_pump", 0.15, "pd_cp", ["p_cp"], 1e3),
    ("centring_dac", 0.05, None, [], 0.0),
    ("vco", 1.2, None, [], 0.0),
    ("clock_buffer, four", 0.6, "clock_buffer", ["p_buf"], 1e3),
    ("divider", 0.4, "divider", ["power_uw"], 1e-3),
    ("deser4, four", 0.5, "deser4", ["power_uw"], 1e-3),
    ("bias", 0.2, "bias", ["power_uw"], 1e-3),
    ("gear_timer", 0.05, "gear_timer", ["power_uw"], 1e-3),
]

LANE_FIGURES = ["band", "centre", "cp_gain", "kvco_hz_per_v", "loop_delay_ui", "bandwidth_mhz",
                "peaking_db", "peaking_formula_db", "eye_height_mv", "eye_width_ui", "energy_pj"]
LINE = re.compile(r"([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


class BudgetError(Exception):
    pass


# Inputs

def read_figures(path, required=LANE_FIGURES):
    """Every line of a bench's command log as name = number; anything else fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror}") from error
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = LINE.fullmatch(line.strip())
        if not match:
            raise BudgetError(f"{path}:{number}: unparsed line {line!r}")
        name, value = match.group(1), float(match.group(2))
        if name in figures:
            raise BudgetError(f"{path}:{number}: {name} printed twice")
        figures[name] = value
    missing = [name for name in required if name not in figures]
    if missing:
        raise BudgetError(f"{path}: no {', '.join(missing)}")
    return figures


def deck_figure(path, name):
    """One number that an ngspice bench printed in its log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror}") from error
    try:
        return crossed.lookup(crossed.parse_log(text), name)
    except crossed.FigureError as error:
        raise BudgetError(f"{path}: {error}") from error


def element_value(text, name, scales):
    """Value of a netlist element written as {number*scale}, with the corner's scales."""
    match = re.search(rf"(?mi)^{name}\s+\S+\s+\S+\s+\{{([\d.]+)([fpnumk]?)\*(\w+)\}}", text)
    if not match:
        raise BudgetError(f"no element {name} of the form {{value*scale}}")
    if match.group(3) not in scales:
        raise BudgetError(f"element {name} scales with {match.group(3)}, not a corner scale")
    suffix = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    return float(match.group(1)) * suffix[match.group(2)] * scales[match.group(3)]


# Loss

def loss_db(s21):
    return float(-20 * np.log10(abs(s21)))


# Eye

def ctle_response(freq, rs, cs, rl, gm_rl=GM_RL):
    """Degenerated pair: zero at 1/(Rs Cs), pole at the boost 1 + gm Rs/2 times that, DC gain gm RL/boost."""
    boost = 1 + gm_rl * rs / rl / 2
    zero = 1 / (rs * cs)
    pole = zero * boost
    gain = gm_rl / boost * pole / zero
    _, response = signal.freqs_zpk([-zero], [-pole], gain, worN=2 * np.pi * np.asarray(freq, dtype=float))
    return response


def line_s21(freq, params, termination, pad):
    """2*Vpad/Vemf from the bench transmitter through its pad, the channel and the receive pad."""
    omega = 2j * np.pi * np.asarray(freq, dtype=float)
    network = channel._cascade(channel._shunt(omega * channel.PAD_C), channel.line_abcd(freq, params),
                               channel._shunt(omega * pad))
    return channel.terminated_s21(network, channel.SOURCE_R, termination)


def slicer_pulse(line, ctle):
    """Pulse at the slicer inputs for one bit of the bench transmitter, trimmed to whole UIs."""
    freq = np.fft.rfftfreq(channel.FFT_POINTS, channel.FFT_STEP)
    emf = channel.emf_spectrum(freq, start=0.0, height=2 * LAUNCH_VPPD)
    spectrum = line(freq) / 2 * emf * ctle(freq)
    wave = np.fft.irfft(spectrum, channel.FFT_POINTS) / channel.FFT_STEP
    per_ui = int(round(UI / channel.FFT_STEP))
    return wave[:len(wave) // per_ui * per_ui], per_ui


def cursors(wave, per_ui, index):
    """Samples one UI apart, the one at index first, then the post-cursors, the pre-cursors last."""
    return np.roll(wave, -index)[::per_ui]


def peak_distortion(taps):
    return taps[0] - np.sum(np.abs(taps[1:]))


def prbs7():
    state, bits = 0x7F, []
    for _ in range(127):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def prbs7_opening(taps):
    """Inner opening over every PRBS7 pattern, from the taps of a full one-bit pulse."""
    bits = prbs7()
    delay = np.arange(len(taps))
    delay = np.where(delay < len(taps) / 2, delay, delay - len(taps))
    folded = np.bincount(delay % 127, weights=taps, minlength=127)

    # a one is half the pulse up and a zero half down
    levels = np.real(np.fft.ifft(np.fft.fft(folded) * np.fft.fft(2 * bits - 1))) / 2
    return levels[bits == 1].min() - levels[bits == 0].max()


def eye(wave, per_ui, opening):
    """Opening at the best sampling phase, and the span of phases around it where it stays open, in UI.

    The phases run a whole UI either side of the pulse's peak, because a flat or
    skewed pulse can put the eye's centre well off the peak.
    """
    peak = int(np.argmax(wave))
    heights = np.array([opening(cursors(wave, per_ui, peak + offset)) for offset in range(-per_ui, per_ui)])
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        return float(heights[best]), 0.0
    shut = np.flatnonzero(heights <= 0)
    before, after = shut[shut < best], shut[shut > best]
    first = before[-1] + 1 if len(before) else 0
    last = after[0] - 1 if len(after) else len(heights) - 1
    return float(heights[best]), (last - first + 1) / per_ui


# Loop

def kvco_from_table(params, band, centre):
    """Secant of the band's VCO table over the 64 DAC codes about centre, as the sequencer counts it."""
    low = min(max(int(centre) - 32, 0), 191)
    dac = params["dac_v"]
    grid = params["vco_ctrl_v"]
    table = params["vco_freq_hz"][int(band) * len(grid):(int(band) + 1) * len(grid)]
    lower, upper = np.interp([dac[low], dac[low + 64]], grid, table)
    return float((upper - lower) / (dac[low + 64] - dac[low]))


def vote_charge(params, cp_gain, track, preamble):
    """Mean of the late and early charge per decision (C), on PRBS7 over its transitions.

    The PRBS7 charges are fitted apart for a transition alone and one after a
    transition, and the two are weighted by how often PRBS7 has each.
    """
    index = 16 * int(track) + int(cp_gain)

    def mean(suffix):
        return (params["pump_q_late" + suffix][index] - params["pump_q_early" + suffix][index]) / 2

    if preamble:
        return mean("_pre_c")
    share = after_transition_share()
    return share * mean("_after_c") + (1 - share) * mean("_c")


def phase_step(kvco, r, charge):
    """UI per vote: Icp*R on the VCO for one UI, at 2*Kvco UI per second per volt at half rate."""
    return 2 * kvco * r * charge


def point_masses(values, step=GRID_UI):
    """Equal weights at the given phases, each split between its two nearest grid points."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise BudgetError("phase errors must be a non-empty list of finite numbers")
    position = values / step
    low = np.floor(position).astype(int)
    upper = position - low
    first = int(low.min())
    weights = np.zeros(int(low.max()) - first + 2)
    np.add.at(weights, low - first, (1 - upper) / len(values))
    np.add.at(weights, low - first + 1, upper / len(values))
    return first, weights


def spread_masses(cdf, half_width, step=GRID_UI):
    """Probability of each grid cell, centred on its point, for a spread of the given CDF on +-half_width."""
    if not (np.isfinite(half_width) and half_width >= 0):
        raise BudgetError(f"spread of {half_width} UI")
    last = int(math.ceil(half_width / step + 0.5))
    edges = (np.arange(-last, last + 2) - 0.5) * step
    if half_width == 0:
        return 0, np.ones(1)
    return -last, np.diff(cdf(np.clip(edges, -half_width, half_width)))


def uniform_masses(width, step=GRID_UI):
    return spread_masses(lambda x: x / width + 0.5, width / 2, step)


def sine_masses(amplitude, step=GRID_UI):
    """A sinusoid's phase sampled at random instants (the arcsine distribution)."""
    return spread_masses(lambda x: 0.5 + np.arcsin(x / amplitude) / math.pi, amplitude, step)


def convolve_masses(parts):
    first, weights = 0, np.ones(1)
    for start, masses in parts:
        first, weights = first + start, np.convolve(weights, masses)
    return first, weights


def detector_gain(density, jitter_ui=RJ_RMS_UI, parts=(), step=GRID_UI):
    """Kpd per UI: density times twice the error's probability density where early and late votes balance.

    The random jitter is applied in closed form, every other part as grid masses
    convolved together, so with no parts this is density * 2/(sigma sqrt(2 pi)).
    """
    if not (np.isfinite(jitter_ui) and jitter_ui > 0):
        raise BudgetError(f"random jitter of {jitter_ui} UI rms")
    first, weights = convolve_masses(parts)
    if not (np.all(np.isfinite(weights)) and np.all(weights >= -1e-12) and abs(weights.sum() - 1) < 1e-9):
        raise BudgetError("phase-error spread is not a distribution")
    phase = (first + np.arange(len(weights))) * step

    # the loop settles where the error's median sits, which with the DDJ is not at its mean
    def late(x):
        return np.dot(weights, special.ndtr((x - phase) / jitter_ui)) - 0.5

    reach = 10 * jitter_ui
    balance = optimize.brentq(late, phase[0] - reach, phase[-1] + reach, xtol=1e-15)
    pdf = np.dot(weights, np.exp(-0.5 * ((balance - phase) / jitter_ui) ** 2)) / (jitter_ui * math.sqrt(2 * math.pi))
    return density * 2 * pdf


def loop_bandwidth(kvco, r, charge, density, ui=UI, jitter_ui=RJ_RMS_UI, parts=()):
    """w3dB = R Kvco Kpd Kcp (rad/s), Kvco in UI/s/V, Kpd from detector_gain, Kcp = Q/UI."""
    return r * 2 * kvco * detector_gain(density, jitter_ui, parts) * charge / ui


def delayed_loop(w, w3db, r, c1, delay_ui, ui=UI):
    """Open-loop gain w3dB (1 + 1/(s R C1))/s exp(-s d) at s = jw."""
    s = 1j * w
    return w3db * (1 + 1 / (s * r * c1)) / s * np.exp(-s * delay_ui * ui)


def tracking_left(w, w3db, r, c1, delay_ui, ui=UI):
    """Share of the input jitter at w that the delayed loop leaves as error, |1 - H|."""
    return abs(1 / (1 + delayed_loop(w, w3db, r, c1, delay_ui, ui)))


def delayed_bandwidth(w3db, r, c1, delay_ui, ui=UI):
    """-3 dB frequency (rad/s) of the delayed loop closed on itself."""
    def gain(w):
        loop = delayed_loop(w, w3db, r, c1, delay_ui, ui)
        return abs(loop / (1 + loop)) - 1 / math.sqrt(2)

    sweep = w3db * np.logspace(-2, 1, 301)
    below = [k for k, w in enumerate(sweep) if gain(w) < 0]
    if not below or below[0] == 0:
        raise BudgetError("the delayed loop never crosses -3 dB")
    return optimize.brentq(gain, sweep[below[0] - 1], sweep[below[0]])


def prbs7_transitions():
    """PRBS7 symbols and the indices of the bits that differ from the one before (cyclic)."""
    symbols = 2 * prbs7() - 1
    return symbols, np.flatnonzero(symbols != np.roll(symbols, 1))


def after_transition_share():
    """Share of PRBS7's transitions that follow a transition (a run of one bit)."""
    symbols, transitions = prbs7_transitions()
    return float(np.mean(symbols[transitions - 1] != symbols[transitions - 2]))


def crossing_jitter(params, ui=UI):
    """Zero crossing of each PRBS7 transition at the slicer inputs against its half-step time (UI).

    The wave is the model's own step superposed over one PRBS7 period, so this is
    the data-dependent jitter that the model's detector sees.
    """
    step = np.asarray(params["line_step_v"], dtype=float)
    dt = params["line_step_dt_s"]
    per_ui = int(round(ui / dt))
    if per_ui < 4 or abs(per_ui * dt - ui) > 1e-3 * dt:
        raise BudgetError(f"line step of {dt:.3g} s is not a whole fraction of the UI")
    pulse = step.copy()
    pulse[per_ui:] -= step[:-per_ui]
    period = 127 * per_ui
    folded = np.bincount(np.arange(len(pulse)) % period, weights=pulse, minlength=period)
    symbols, transitions = prbs7_transitions()
    bits = np.zeros(period)
    bits[::per_ui] = symbols
    wave = np.real(np.fft.ifft(np.fft.fft(folded) * np.fft.fft(bits)))

    half = (model_run.half_step_delay(params) - params["line_delay_s"]) / dt
    offsets = []
    for bit in transitions:
        centre = bit * per_ui + half
        index = np.arange(int(math.floor(centre - per_ui / 2)), int(math.ceil(centre + per_ui / 2)) + 1)
        segment = wave[index % period] * symbols[bit]
        found = np.flatnonzero((segment[:-1] < 0) & (segment[1:] >= 0))
        if len(found) == 0:
            raise BudgetError(f"PRBS7 transition into bit {bit} does not cross zero within half a UI")
        k = found[np.argmin(np.abs(index[found] - centre))]
        crossing = index[k] + segment[k] / (segment[k] - segment[k + 1])
        offsets.append((crossing - centre) / per_ui)
    return np.array(offsets)


def peaking_db(w3db, r, c1):
    return 20 * math.log10(1 + 1 / (w3db * r * c1))


def dither_uipp(delay_ui, step):
    """Bang-bang limit cycle: the phase runs on for the loop delay either way before it turns."""
    return 2 * delay_ui * step


def settled_dither(trace, params, span_ui=DITHER_SPAN_UI):
    """Median over the lock sweep's bursts of the phase's peak to peak over their last span_ui samples."""
    latency = model_run.half_step_delay(params)
    spans = []
    for header, times in model_run.groups(model_run.read_trace(trace), "burst", 4):
        first_edge = header[1] * 1e-12 + latency
        times = times[times <= first_edge + (model_run.BURST_UI - 1) * UI]
        if len(times) < span_ui:
            raise BudgetError(f"{trace}: burst {header[0]:.0f} has {len(times)} samples")
        spans.append(np.ptp(measure.sampling_phase(times, first_edge, UI)[-span_ui:]))
    if not spans:
        raise BudgetError(f"{trace}: no bursts")
    return float(np.median(spans))


# Budget

def eye_rows(corner, lane, params, blocks, line, notes):
    scales = {"res_scale": params["res_scale"], "cap_scale": params["cap_scale"]}
    ctle = CTLE_NETLIST.read_text()
    parts = [element_value(ctle, name, scales) for name in ("Rdegen", "Cdegen", "Rload_p")]
    frontend = FRONTEND_NETLIST.read_text()
    termination, pad = (element_value(frontend, name, scales) for name in ("Rterm_p", "Cpad_p"))

    # CTLE against its bench
    response = ctle_response([0.0, 4e9], *parts)
    dc_db = 20 * math.log10(abs(response[0]))
    boost_db = 20 * math.log10(abs(response[1] / response[0]))
    bench = blocks / corner / "ctle_ac" / "deck.log"
    bench_dc_db, bench_boost_db = (deck_figure(bench, name) for name in ("gain_dc_db", "peaking_db"))
    notes["ctle_gain"][corner] = dc_db - bench_dc_db
    notes["peaking"][corner] = boost_db - bench_boost_db

    # eye against the lane's
    wave, per_ui = slicer_pulse(lambda freq: line_s21(freq, line, termination, pad),
                                lambda freq: ctle_response(freq, *parts))
    worst, _ = eye(wave, per_ui, peak_distortion)
    height, width = eye(wave, per_ui, prbs7_opening)
    notes["eye"][corner] = (height * 1e3, lane["eye_height_mv"])
    height_limit, width_limit = ("60 at least", "0.45 at least") if corner == "ss" else ("", "")
    return [
        ("CTLE gain at DC (dB)", corner, f"{dc_db:.2f}", f"{bench_dc_db:.2f}", "CTLE bench", ""),
        ("CTLE peaking, 4 GHz over DC (dB)", corner, f"{boost_db:.2f}", f"{bench_boost_db:.2f}", "CTLE bench",
         "7 to 9 budget"),
        ("eye height, peak distortion (mV)", corner, f"{worst * 1e3:.0f}", f"{lane['eye_height_mv']:.0f}",
         "schematic lane", height_limit),
        ("eye height, PRBS7 (mV)", corner, f"{height * 1e3:.0f}", f"{lane['eye_height_mv']:.0f}",
         "schematic lane", height_limit),
        ("eye width, PRBS7 (UI)", corner, f"{width:.2f}", f"{lane['eye_width_ui']:.2f}", "schematic lane",
         width_limit),
    ]


def loop_rows(corner, lane, params, trace, notes):
    r, c1, delay = params["loop_r_ohm"], params["loop_c1_f"], lane["loop_delay_ui"]
    gain = lane["cp_gain"]
    kvco = kvco_from_table(params, lane["band"], lane["centre"])
    tracking = vote_charge(params, gain, 1, preamble=False)
    acquisition_step = phase_step(kvco, r, vote_charge(params, gain, 0, preamble=True))
    tracking_step = phase_step(kvco, r, tracking)

    # dither on the preamble at tracking gain, as the lock sweep ends
    preamble_step = phase_step(kvco, r, vote_charge(params, gain, 1, preamble=True))
    dither = dither_uipp(delay, preamble_step)
    settled = settled_dither(trace, params)
    notes["dither"][corner] = (dither, settled, dither_uipp(delay + 0.5, preamble_step))
    notes["steps"][corner] = (tracking_step, preamble_step)

    # transfer on PRBS7 at tracking gain, Kpd from the random jitter alone
    w3db = loop_bandwidth(kvco, r, tracking, PRBS7_DENSITY)
    bandwidth_mhz = w3db / 2 / math.pi / 1e6
    peaking = peaking_db(w3db, r, c1)
    notes["delay_peaking"][corner] = lane["peaking_db"] - peaking

    # Kpd over the whole error: the channel's DDJ, the settled dither taken as uniform,
    # and what a first-order loop leaves of the transfer's SJ at its -3 dB point
    crossings = crossing_jitter(params)
    tracking_error = TRANSFER_SJ_UIPP / 2 / math.sqrt(2)
    parts = [point_masses(crossings), uniform_masses(settled), sine_masses(tracking_error)]
    kpd = detector_gain(PRBS7_DENSITY, parts=parts)
    whole = loop_bandwidth(kvco, r, tracking, PRBS7_DENSITY, parts=parts)
    whole_mhz = whole / 2 / math.pi / 1e6
    notes["bandwidth"][corner] = whole_mhz / lane["bandwidth_mhz"]
    notes["spreads"].append((corner, f"{np.std(crossings):.4f}", f"{np.ptp(crossings):.3f}", f"{settled:.3f}",
                             f"{tracking_error:.4f}", f"{detector_gain(PRBS7_DENSITY):.1f}", f"{kpd:.1f}"))

    # the gap: loop delay, with each vote's charge over one UI as for the dither
    delayed = delayed_bandwidth(whole, r, c1, delay + 0.5)
    left = tracking_left(delayed, whole, r, c1, delay + 0.5)
    wider = parts[:2] + [sine_masses(TRANSFER_SJ_UIPP / 2 * left)]
    notes["left"][corner] = (left, detector_gain(PRBS7_DENSITY, parts=wider) / kpd)
    notes["gap"][corner] = (bandwidth_mhz, whole_mhz, delayed / 2 / math.pi / 1e6, lane["bandwidth_mhz"])

    notes["inputs"].append((corner, f"{lane['band']:.0f}, {lane['centre']:.0f}, {gain:.0f}", f"{r / 1e3:.3f}",
                            f"{c1 * 1e12:.1f}", f"{params['ctrl_cap_f'] * 1e15:.2f}",
                            f"{tracking / UI * 1e6:.1f}", f"{delay:.3f}"))
    model = "model, simulated transfer"
    return [
        ("Kvco at the trained band and centre (GHz/V)", corner, f"{kvco / 1e9:.3f}",
         f"{lane['kvco_hz_per_v'] / 1e9:.3f}", "model, logic's count", "1.5 to 2.5 planned"),
        ("phase step per vote, acquisition, preamble (UI)", corner, f"{acquisition_step:.4f}", "", "",
         f"{PLAN_STEP_ACQUISITION_UI} planned"),
        ("phase step per vote, tracking, PRBS7 (UI)", corner, f"{tracking_step:.4f}", "", "",
         f"{PLAN_STEP_TRACKING_UI} planned"),
        ("loop bandwidth, tracking, PRBS7, Kpd from the random jitter alone (MHz)", corner, f"{bandwidth_mhz:.0f}",
         f"{lane['bandwidth_mhz']:.0f}", model, f"{PLAN_BANDWIDTH_MHZ} planned"),
        ("loop bandwidth, tracking, PRBS7, Kpd over the whole phase error (MHz)", corner, f"{whole_mhz:.0f}",
         f"{lane['bandwidth_mhz']:.0f}", model, f"{PLAN_BANDWIDTH_MHZ} planned"),
        ("jitter peaking by the formula (dB)", corner, f"{peaking:.3f}", f"{lane['peaking_formula_db']:.3f}",
         "model, formula value", ""),
        ("jitter peaking (dB)", corner, f"{peaking:.3f}", f"{lane['peaking_db']:.3f}", model, "1.5 at most"),
        ("dither at tracking gain, preamble (UIpp)", corner, f"{dither:.4f}", f"{settled:.4f}",
         "model, lock sweep", f"{LOCK_WINDOW_UIPP} window"),
    ]


def block_powers(folder):
    """(block, budget, bench figure or None) in mW; a bench that prints two cases gives the worse."""
    power = []
    for block, allowed, bench, names, scale in BLOCKS:
        drawn = None
        if bench:
            drawn = max(deck_figure(folder / bench / "deck.log", name) for name in names) * scale
        power.append((block, allowed, drawn))
    return power


def budget(run, channel_dir, blocks):
    """Every row of the budget, and the figures its notes need."""
    rows = []
    notes = {name: {} for name in ("eye", "ctle_gain", "peaking", "bandwidth", "delay_peaking", "dither",
                                         "steps", "gap", "left")}
    notes["inputs"] = []
    notes["spreads"] = []

    # loss
    params = channel.read_params()
    via_to_via = loss_db(channel.channel_s21(4e9, params)[0])
    with_pads = loss_db(channel.s21(4e9, params)[0])
    ports = -deck_figure(channel_dir / "channel_ports.log", "channel_4g_db")
    lane_side = -deck_figure(channel_dir / "channel_ac.log", "s21_4g_db")
    rows.append(("channel loss at 4 GHz, via to via (dB)", "all", f"{via_to_via:.2f}", f"{ports:.2f}",
                 "channel bench", f"{LOSS_SPEC_DB} specified"))
    rows.append(("channel loss at 4 GHz with both pads (dB)", "all", f"{with_pads:.2f}", f"{lane_side:.2f}",
                 "channel bench", ""))
    notes["loss"] = max(abs(via_to_via - ports), abs(with_pads - lane_side))

    lanes = {}
    for corner in CORNERS:
        folder = run / "lane" / corner
        lane = lanes[corner] = read_figures(folder / "command.log")
        model = model_params.read(folder / "model" / "model_params.txt")
        rows += eye_rows(corner, lane, model, blocks, params, notes)
        rows += loop_rows(corner, lane, model, folder / "model" / "lock.trace", notes)

    # energy
    power = block_powers(blocks / "tt")
    allowed = sum(row[1] for row in power)
    drawn = sum(row[2] for row in power if row[2] is not None)
    rate_ghz = 1 / UI / 1e9
    energy = lanes["tt"]["energy_pj"]
    rows.append(("energy per bit, sum of block budgets (pJ/bit)", "tt", f"{allowed / rate_ghz:.3f}",
                 f"{energy:.3f}", "schematic lane", f"{ENERGY_LIMIT_PJ} at most"))
    rows.append(("energy per bit, sum of block-bench powers (pJ/bit)", "tt", f"{drawn / rate_ghz:.3f}",
                 f"{energy:.3f}", "schematic lane", f"{ENERGY_LIMIT_PJ} at most"))
    notes["power"] = power
    notes["energy"] = (allowed, drawn, energy * rate_ghz)

    # each quantity's corners together
    order = list(dict.fromkeys(row[0] for row in rows))
    return sorted(rows, key=lambda row: order.index(row[0])), notes


# Output

def grid(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]

    def rule(fill):
        return "+" + "+".join(fill * (width + 2) for width in widths) + "+"

    def cells(row):
        return "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) + " |"

    lines = [rule("-"), cells(header), rule("=")]
    for row in rows:
        lines += [cells(row), rule("-")]
    return lines


HEADER = ["quantity", "corner", "recomputed", "measured", "source", "plan or limit"]
INPUTS = ["corner", "band, centre, gain", "R (kohm)", "C1 (pF)", "control node (fF)",
          "Icp tracking, PRBS7 (uA)", "loop delay (UI)"]
SPREADS = ["corner", "DDJ rms (UI)", "DDJ pp (UI)", "dither (UIpp)", "SJ left (UI peak)",
           "Kpd, random jitter alone (1/UI)", "Kpd, whole error (1/UI)"]
GAP = ["corner", "random jitter alone (MHz)", "whole error (MHz)", "with the loop delay (MHz)",
       "model, simulated (MHz)"]
BANDWIDTH_AGREEMENT = 0.15
POWER = ["block", "budget (mW)", "block bench (mW)"]


def span(values, digits):
    low, high = (f"{value:.{digits}f}" for value in (min(values), max(values)))
    return low if low == high else f"{low} to {high}"


def apart(values, digits, unit, above="above", below="below"):
    """'0.05 to 0.16 dB above' for differences of one sign, 'within 0.2 dB' otherwise."""
    values = list(values)
    if min(values) > 0:
        return f"{span(values, digits)} {unit} {above}"
    if max(values) < 0:
        return f"{span([-value for value in values], digits)} {unit} {below}"
    return f"within {max(abs(value) for value in values):.{digits}f} {unit} of"


def rst(rows, notes, command, label):
    eye = [100 * (height / lane - 1) for height, lane in notes["eye"].values()]
    gain = notes["ctle_gain"].values()
    lacking = [100 * (10 ** (deficit / 20) - 1) for deficit in gain]
    if all(low <= miss <= 0 for low, miss in zip(lacking, eye)):
        eye_reason = ("no more than the missing DC gain alone takes off, so we take it as agreement within "
                      "the accuracy of that CTLE")
    else:
        eye_reason = "which the CTLE's missing DC gain does not explain"
    peaking = notes["peaking"].values()
    dither = list(notes["dither"].values())
    steps = list(notes["steps"].values())
    if all(tracking < min(PLAN_STEP_TRACKING_UI, preamble) for tracking, preamble in steps):
        step_reason = ("because the pump's charge per vote on PRBS7 averages in the transitions that end a run, "
                       "which take less charge than a transition that follows a transition")
    else:
        step_reason = "as the pump's charge per vote at the trained gain code gives it"
    gap = notes["gap"]
    gap_rows = [(corner, *(f"{value:.0f}" for value in figures)) for corner, figures in gap.items()]
    delay_factor = [figures[2] / figures[1] for figures in gap.values()]
    whole, delayed = ([100 * (figures[k] / figures[3] - 1) for figures in gap.values()] for k in (1, 2))
    share = "most" if max(map(abs, delayed)) < min(map(abs, whole)) / 2 else "part"
    limit = f"{100 * BANDWIDTH_AGREEMENT:.0f} %"
    if max(map(abs, delayed)) <= 100 * BANDWIDTH_AGREEMENT:
        agreement = f"inside {limit} at every corner"
    else:
        agreement = f"more than {limit} off at some corner"
    delay_text = ("The loop delay (d + 0.5 UI, as for the dither below) and the integral path lift the -3 dB "
                  f"point of the closed loop above w3dB, by {span(delay_factor, 2)} times on the linear loop "
                  f"with that delay, which leaves it {apart(delayed, 0, '%')} the model.")
    gap_text = (f"The loop delay, which the formula leaves out, accounts for {share} of the rest. "
                f"{delay_text} That is {agreement}, and the model's pump takes the same PRBS7 charges as "
                "the formula.")
    ddj = {row[0]: float(row[1]) for row in notes["spreads"]}
    change = [100 * (value[1] - 1) for value in notes["left"].values()]
    if max(change) <= 0:
        moved = f"lower Kpd by {span([-value for value in change], 1)} %"
    else:
        moved = f"move Kpd by up to {max(map(abs, change)):.1f} %"
    allowed, drawn, lane_mw = notes["energy"]
    power = [(block, f"{budget:.2f}", "" if measured is None else f"{measured:.3f}")
             for block, budget, measured in notes["power"]]
    power += [("sum", f"{allowed:.2f}", f"{drawn:.3f}"), ("schematic lane, whole macro", "", f"{lane_mw:.3f}")]
    text = [
        f".. Generated by ``{command}`` from the {label}; rerun it rather than editing.",
        "",
        "Link budget",
        "===========",
        "",
        "The link budget recomputes the channel loss, the eye at the data-slicer inputs, the clock "
        "recovery loop and the energy per bit from the design's own figures, and sets each beside the "
        "figure that a bench measured. The loss comes from the channel's RLGC values. The eye is the "
        "pulse of the bench transmitter (0.45 Vppd, 25 ps edges) through the channel, the pads, the "
        "termination and a pole-zero CTLE built from the values in their netlists at the corner's "
        "resistor and capacitor scales. It is taken by peak distortion and over every PRBS7 pattern, at "
        "the best sampling phase. The loop figures use the architecture's formulas on the model's "
        "characterised charge per vote, R, C1 and VCO table at each corner. Lane and model figures are "
        "from the lane bench's own runs in the sign-off run, CTLE and power figures from the block benches "
        "of a ``make crossed`` run, and the loss from ``scripts/channel.py``.",
        "",
        "Figures",
        "-------",
        "",
        *grid(HEADER, rows),
        "",
        "The loop figures take these inputs from the model's parameters and the logic's codes.",
        "",
        *grid(INPUTS, notes["inputs"]),
        "",
        "Where they part",
        "---------------",
        "",
        f"The recomputed loss and the channel bench's differ by {notes['loss']:.1g} dB, because ngspice "
        "runs the same RLGC ladder.",
        "",
        f"The pole-zero CTLE's gain at DC is {apart(gain, 1, 'dB')} the CTLE bench's, and its peaking at "
        f"4 GHz {apart(peaking, 1, 'dB')} the bench's. It leaves out the tails' output resistance, which "
        "shunts Rs at DC, and the load pole, for which the design gives no figure. The PRBS7 eye "
        f"through it is {apart(eye, 0, '%')} the lane's, {eye_reason}. The peak-distortion eye is lower "
        "because it adds the whole pulse tail at its worst.",
        "",
        "The loop bandwidth is given twice. The first row takes Kpd from the transmitter's 0.02 UI rms "
        "alone, as the architecture sized the loop. The second linearises the detector over the whole phase "
        "error at its decisions, taken as the sum of four independent parts. These are the random jitter, "
        "the channel's data-dependent jitter (DDJ), the loop's own dither and what the loop leaves of the "
        f"transfer measurement's {TRANSFER_SJ_UIPP} UIpp of sinusoidal jitter. The DDJ is the zero crossing "
        "of each PRBS7 transition against its half-step time, from the model's own step response at the "
        "slicer inputs superposed over one period. The dither is the model's settled dither in the lock sweep (the row "
        "above, on the preamble at tracking gain), spread evenly over its peak to peak. The loop follows the "
        "sinusoidal jitter well inside its bandwidth and lets it through untouched well outside, and at its "
        f"-3 dB point a first-order loop leaves 1/sqrt(2) of it, a sinusoid of {TRANSFER_SJ_UIPP / 2 / 2 ** 0.5:.4f} "
        f"UI peak. Kpd is {PRBS7_DENSITY} times twice the density of the convolution of the four where early "
        "and late votes balance (its median, because the DDJ is skewed). We convolve the last three on a "
        f"{GRID_UI:g} UI grid and apply the random jitter in closed form, so with nothing else the second row "
        "gives the first.",
        "",
        *grid(SPREADS, notes["spreads"]),
        "",
        f"Of the four parts only the DDJ differs much between corners ({span(ddj.values(), 3)} UI rms, "
        f"least at {min(ddj, key=ddj.get)}), so it is what moves the whole-error figure from corner to corner, "
        f"while the figure from the random jitter alone stays within {span([row[0] for row in gap.values()], 0)} "
        "MHz.",
        "",
        f"Over the whole error the formula gives {span(notes['bandwidth'].values(), 2)} times the model's "
        f"bandwidth. {gap_text}",
        "",
        *grid(GAP, gap_rows),
        "",
        "The budget still leaves out several things. The clock follows the pattern by a few hundredths of "
        "a UI, which takes part of the DDJ out of the error that the detector sees. Each vote takes the PRBS7 "
        "table's mean charge although every class of transition has its own charge and its own DDJ. With the "
        f"delay the loop leaves {span([value[0] for value in notes['left'].values()], 2)} of the sinusoidal "
        f"jitter at its -3 dB point rather than 1/sqrt(2), which would {moved}. The half-rate detector decides "
        "on two edge slicers in turn, but together they still vote once a UI, so the per-UI formula holds. The "
        "gear does not enter, because the transfer is taken after ``track`` has risen and the tracking charge "
        "already holds the pump's divide by three.",
        "",
        f"The simulated peaking is {apart(notes['delay_peaking'].values(), 2, 'dB')} the second-order "
        "formula's, which leaves out the loop delay. The control-node pole, 1/(2 pi R C) with the "
        "capacitance above, lies far above the loop bandwidth.",
        "",
        f"The tracking step on PRBS7 is {span([step[0] for step in steps], 4)} UI against the "
        f"{PLAN_STEP_TRACKING_UI} UI planned, {step_reason}. On the preamble the same gain gives "
        f"{span([step[1] for step in steps], 4)} UI.",
        "",
        f"The model's settled dither ({span([d[1] for d in dither], 3)} UIpp) is "
        f"{span([d[1] / d[0] for d in dither], 1)} times 2*d*step. Each vote's charge flows over one UI, so "
        "the phase moves on average half a UI after the delay, and with d + 0.5 UI the formula gives "
        f"{span([d[2] for d in dither], 3)} UIpp.",
        "",
        "The block budgets add up to ceilings, not to the lane's draw. The lane at tt draws "
        f"{lane_mw:.2f} mW over the payload against {allowed:.2f} mW of budgets, and the block benches at tt "
        f"add up to {drawn:.2f} mW without the VCO and the centring DAC, which have no power figure of their "
        "own at 4 GHz. The strongarm figure is the worse of trim codes 0 and -128.",
        "",
        *grid(POWER, power),
        "",
    ]
    return "\n".join(text)


def read_bathtub(path, corners=CORNERS, targets=(1e-12, 1e-6)):
    """Openings of the model's horizontal bathtub by corner and target ratio, from the jitter run's CSV."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BudgetError(f"bathtub: {error}") from error
    if not lines or lines[0] != "corner,ratio,left_ui,right_ui,opening_ui":
        raise BudgetError(f"bathtub: {path} has no header")
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            if len(fields) != 5:
                raise ValueError("want five fields")
            corner, ratio = fields[0], float(fields[1])
            left, right, opening = (float(value) for value in fields[2:])
        except ValueError as error:
            raise BudgetError(f"bathtub: {path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in (left, right, opening)) or not left < right or \
                abs(right - left - opening) > 1e-4:
            raise BudgetError(f"bathtub: {path}:{number}: edges and opening disagree")
        found[corner, ratio] = (left, right, opening)
    missing = [f"{corner} at {target:.0e}" for corner in corners for target in targets
               if not any(c == corner and math.isclose(r, target) for c, r in found)]
    if missing:
        raise BudgetError(f"bathtub: {path} lacks {', '.join(missing)}")
    return {(corner, target): next(value for (c, r), value in found.items()
                                   if c == corner and math.isclose(r, target))
            for corner in corners for target in targets}


def bathtub_rst(openings, source):
    rows = [[corner, f"{openings[corner, 1e-6][2]:.3f}", f"{openings[corner, 1e-12][2]:.3f}",
             f"{openings[corner, 1e-12][0]:+.3f} to {openings[corner, 1e-12][1]:+.3f}"] for corner in CORNERS]
    text = ["", "Horizontal bathtub", "------------------", "",
            "The model's horizontal bathtub (Jitter tolerance and bathtub in the datasheet) counts errors",
            "against the data slicers' offset from the recovered clock with 0.02 UI rms random jitter at the",
            "transmitter, and extrapolates each side to the ratio by a Gaussian tail. The model carries no",
            "other noise. Openings in UI, from " + source + ":", ""]
    text += grid(["corner", "opening at 1e-6", "opening at 1e-12", "edges at 1e-12"], rows)
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="sign-off run folder holding lane/CORNER")
    parser.add_argument("--label", required=True, help="name of the run for the output")
    parser.add_argument("--channel", required=True, help="folder of a scripts/channel.py run at tt")
    parser.add_argument("--blocks", required=True, help="folder of a scripts/crossed.py run")
    parser.add_argument("--out", help="RST file to write")
    parser.add_argument("--bathtub", help="bathtub.csv of a scripts/jitter.py run, for the bathtub section")
    args = parser.parse_args()
    try:
        rows, notes = budget(Path(args.run), Path(args.channel), Path(args.blocks))
        openings = read_bathtub(args.bathtub) if args.bathtub else None
    except (BudgetError, model_params.ParamsError, model_run.RunError, measure.MeasureError,
            channel.ChannelError, OSError) as error:
        print(f"link_budget: {error}", file=sys.stderr)
        return 1
    print(f"Link budget of the {args.label}")
    print("\n".join(grid(HEADER, rows)))
    if args.out:
        command = " ".join(["python3", "budget/link_budget.py"] + [shlex.quote(arg) for arg in sys.argv[1:]])
        text = rst(rows, notes, command, args.label)
        if openings:
            text += bathtub_rst(openings, f"``{args.bathtub}``")
        Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
