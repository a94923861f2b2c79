#!/usr/bin/env python3
"""Channel check: the analytic S21 and pulse of spice/channel.sp against ngspice, and its loss."""
import argparse
import functools
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "channel.sp"
TRANSMITTER = ROOT / "spice" / "bench_tx.sp"
BENCHES = ROOT / "benches"

# Bench transmitter and receive stand-in, as in bench_tx.sp and the benches
SOURCE_R = 50.0
LOAD_R = 50.0
PAD_C = 150e-15

# Pulse of the pulse bench: EMF from 0 to 1 and back, 0.9 V differential
PULSE_START = 100e-12
PULSE_UI = 125e-12
PULSE_EDGE = 25e-12
PULSE_HEIGHT = 0.9
PULSE_STOP = 6e-9

# Pass bounds. The correct network agrees to about 1e-9 in S21 and 1e-4 of
# the pulse peak. A factor of 2 in any one element (every section alike)
# moves S21 by at least 3e-4 somewhere from 100 kHz to 16 GHz, though the
# lowest skin and dielectric branches move the pulse by under 0.1 %.
PULSE_BOUND = 0.01
S21_BOUND = 1e-4

# Specified loss at 4 GHz between 50-ohm ports from via to via; the pads are outside it
LOSS_4G_DB = 8.0
LOSS_BOUND_DB = 0.05

# Analytic time grid: 64 ns, long enough that the skin tail does not wrap
FFT_STEP = 0.5e-12
FFT_POINTS = 1 << 17

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpf])?[a-z]*",
                    re.IGNORECASE)


class ChannelError(Exception):
    pass


# Parameter file

def _python_expression(text):
    def number(match):
        value = float(match.group(1) + (match.group(2) or ""))
        suffix = (match.group(3) or "").lower()
        return repr(value * SUFFIXES.get(suffix, 1.0))
    text = text.strip().strip("{}").strip("'")
    text = NUMBER.sub(number, text)
    return text.replace("^", "**")


def read_params(path=NETLIST):
    """Evaluate the top-level .param lines of a netlist in order."""
    names = {"sqrt": math.sqrt, "log": math.log, "ln": math.log,
             "log10": math.log10, "exp": math.exp, "pow": math.pow, "abs": abs}
    params = {}
    for line in Path(path).read_text().splitlines():
        line = re.split(r"\s[$;]", line)[0].strip()
        if not line.lower().startswith(".param"):
            continue
        body = line[len(".param"):]
        for name, expression in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", body):
            try:
                params[name.lower()] = float(eval(_python_expression(expression),
                                                  {"__builtins__": {}}, {**names, **params}))
            except Exception as error:
                raise ChannelError(f"cannot evaluate .param {name} = {expression}: {error}")
    return params


def _subckt_body(text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise ChannelError(f"no subcircuit {name}")
    return [line.split()[0].lower() for line in match.group(0).splitlines()[1:-1]
            if line.strip() and not line.lstrip().startswith("*")]


def check_structure(path=NETLIST, params=None):
    """The element counts of the netlist must match its structure parameters."""
    params = params or read_params(path)
    text = Path(path).read_text()
    line = _subckt_body(text, "channel_line")
    section = _subckt_body(text, "channel_section")
    counts = {
        "ch_sections": sum(name.startswith("xs") for name in line),
        "ch_skin_branches": sum(name.startswith("rskin") for name in section),
        "ch_diel_branches": sum(name.startswith("rdiel") for name in section),
    }
    if sum(name.startswith("t") for name in line) != counts["ch_sections"]:
        raise ChannelError("channel_line needs one T line per section")
    for name, count in counts.items():
        if count != int(params[name]):
            raise ChannelError(f"{name} = {params[name]:g} but the netlist has {count}")


# Analytic network

def _series(z):
    one = np.ones_like(z)
    return np.array([[one, z], [0 * one, one]])


def _shunt(y):
    one = np.ones_like(y)
    return np.array([[one, 0 * one], [y, one]])


def _lossless(omega, z0, delay):
    theta = omega * delay
    return np.array([[np.cos(theta), 1j * z0 * np.sin(theta)],
                     [1j * np.sin(theta) / z0, np.cos(theta)]])


def _cascade(*matrices):
    result = matrices[0]
    for matrix in matrices[1:]:
        result = np.einsum("ijf,jkf->ikf", result, matrix)
    return result


def section_impedances(freq, p):
    """Series impedance and shunt admittance of one ladder section."""
    omega = 2j * np.pi * np.asarray(freq, dtype=float)
    segment = p["ch_length"] / p["ch_sections"]
    skin_a = (p["ch_skin"] * segment * math.log(p["ch_skin_ratio"]) * math.sqrt(2)
              / math.pi / math.sqrt(1e9))
    diel_c = p["ch_c"] * segment * p["ch_tan_d"] * 2 * math.log(p["ch_diel_ratio"]) / math.pi

    series = p["ch_rdc"] * segment + omega * p["ch_l"] * segment / p["ch_scale"]
    for k in range(int(p["ch_skin_branches"])):
        corner = p["ch_skin_f1"] * p["ch_skin_ratio"] ** k
        r = skin_a * math.sqrt(corner)
        l = skin_a / (2 * math.pi * math.sqrt(corner))
        series = series + r * omega * l / (r + omega * l)

    shunt = omega * (p["ch_c"] * segment / p["ch_scale"] - 2 * diel_c)
    for k in range(int(p["ch_diel_branches"])):
        corner = p["ch_diel_f1"] * p["ch_diel_ratio"] ** k
        r = 1 / (2 * math.pi * corner * diel_c)
        shunt = shunt + omega * diel_c / (1 + omega * r * diel_c)
    return series, shunt


def line_abcd(freq, p):
    """ABCD matrix of one side of the channel, via to via."""
    freq = np.asarray(freq, dtype=float)
    omega = 2 * np.pi * freq
    z0 = math.sqrt(p["ch_l"] / p["ch_c"])
    delay = p["ch_length"] * math.sqrt(p["ch_l"] * p["ch_c"])
    rest = delay * (1 - 1 / p["ch_scale"]) / p["ch_sections"]
    via_c = 1j * omega * p["ch_via_c"] / 2
    via = [_shunt(via_c), _series(1j * omega * p["ch_via_l"]), _shunt(via_c)]

    series, shunt = section_impedances(freq, p)
    segment = _cascade(_series(series), _shunt(shunt), _lossless(omega, z0, rest))
    ladder = segment
    for _ in range(int(p["ch_sections"]) - 1):
        ladder = _cascade(ladder, segment)
    return _cascade(*via, ladder, *via)


def terminated_s21(abcd, source_r=SOURCE_R, load_r=LOAD_R):
    """2*Vload/Vemf of a two-port between a source resistance and a load."""
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return 2 / (a + b / load_r + source_r * (c + d / load_r))


def channel_s21(freq, p=None, port_r=SOURCE_R):
    """S21 of the channel alone, from via to via between resistive ports."""
    p = p or read_params()
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    return terminated_s21(line_abcd(freq, p), port_r, port_r)


def s21(freq, p=None, source_r=SOURCE_R, load_r=LOAD_R, pad_c=PAD_C):
    """S21 = 2*Vrx/Vemf from the EMF through both pads and the channel into the load."""
    p = p or read_params()
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    omega = 2j * np.pi * freq
    network = _cascade(_shunt(omega * pad_c), line_abcd(freq, p), _shunt(omega * pad_c))
    return terminated_s21(network, source_r, load_r)


def emf_spectrum(freq, start=PULSE_START, ui=PULSE_UI, edge=PULSE_EDGE, height=PULSE_HEIGHT):
    """Fourier transform of the trapezoid pulse of the pulse bench."""
    centre = start + edge / 2 + ui / 2
    return (height * ui * np.sinc(freq * ui) * np.sinc(freq * edge)
            * np.exp(-2j * np.pi * freq * centre))


def analytic_pulse(p=None, start=PULSE_START, height=PULSE_HEIGHT):
    """Time grid and receive-pad pulse (V differential, baseline removed)."""
    freq = np.fft.rfftfreq(FFT_POINTS, FFT_STEP)
    spectrum = s21(freq, p) / 2 * emf_spectrum(freq, start=start, height=height)
    wave = np.fft.irfft(spectrum, FFT_POINTS) / FFT_STEP
    return np.arange(FFT_POINTS) * FFT_STEP, wave


@functools.lru_cache(maxsize=1)
def _reference_pulse():
    return analytic_pulse(start=0.0, height=1.0)


def pulse_response(t, height=PULSE_HEIGHT):
    """Receive-pad response (V differential) to one UI of EMF, t in seconds from
    the start of its rising edge, with 25 ps edges and the given EMF step."""
    time, wave = _reference_pulse()
    return height * np.interp(np.asarray(t, dtype=float), time, wave, left=0.0)


def channel_delay_ps():
    """Delay from the centre of the EMF pulse to the peak at the receive pad."""
    time, wave = _reference_pulse()
    index = int(np.argmax(wave))
    left, middle, right = wave[index - 1:index + 2]
    offset = 0.5 * (left - right) / (left - 2 * middle + right)
    peak = time[index] + offset * FFT_STEP
    return float((peak - PULSE_EDGE / 2 - PULSE_UI / 2) * 1e12)


# Simulation

def prepare_folder(corner, folder):
    here = str(Path(__file__).resolve().parent)
    if here not in sys.path:
        sys.path.insert(0, here)
    import corner as corner_header
    folder.mkdir(parents=True, exist_ok=True)
    if os.environ.get("SIGNOFF_HEADER"):
        shutil.copy(os.environ["SIGNOFF_HEADER"], folder / "header.spice")
    else:
        (folder / "header.spice").write_text(corner_header.header(corner))
    (folder / ".spiceinit").write_text(corner_header.spiceinit())


def run_bench(folder, deck, netlist=NETLIST):
    """Run one bench deck in the folder and return its log text."""
    (folder / "cells.spice").write_text(Path(TRANSMITTER).read_text() + Path(netlist).read_text())
    shutil.copy(BENCHES / deck, folder / deck)
    for stale in folder.glob(deck.replace(".sp", "*.txt")):
        stale.unlink()
    log = folder / deck.replace(".sp", ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=300)
    text = log.read_text()
    if result.returncode != 0:
        raise ChannelError(f"ngspice exited {result.returncode} on {deck}")
    for line in text.splitlines():
        if re.search(r"\berror\b|failed|aborted|too small", line, re.IGNORECASE):
            raise ChannelError(f"{deck}: {line.strip()}")
    if deck.replace(".sp", "_done") not in text:
        raise ChannelError(f"{deck} did not reach the end of its control block")
    return text


def read_measure(text, name):
    match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not match:
        raise ChannelError(f"no measure {name}")
    return float(match.group(1))


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"missing {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ChannelError(f"unreadable {path}: {error}")
    if data.shape[1] != columns or len(data) < 2 or not np.all(np.isfinite(data)):
        raise ChannelError(f"unreadable {path}")
    return data


def s21_error(folder, name, last, response):
    """Worst distance between a simulated S21 table and the analytic one."""
    table = read_table(folder / name, 3)
    if table[-1, 0] < 0.99 * last:
        raise ChannelError(f"AC sweep in {name} ended early")
    simulated = table[:, 1] + 1j * table[:, 2]
    return float(np.max(abs(simulated - response(table[:, 0]))))


def compare(folder, netlist=NETLIST):
    """Run the benches in folder and compare them with the analytic network."""
    p = read_params(netlist)
    check_structure(netlist, p)
    figures = {}

    # channel alone, 50-ohm ports
    text = run_bench(folder, "channel_ports.sp", netlist)
    figures["channel_dc_db"] = read_measure(text, "channel_dc_db")
    figures["channel_4g_db"] = read_measure(text, "channel_4g_db")
    figures["channel_4g_db_analytic"] = float(20 * np.log10(abs(channel_s21(4e9, p)[0])))
    error = s21_error(folder, "channel_ports.txt", 16e9, lambda freq: channel_s21(freq, p))

    # with both pads, as the lane sees it
    text = run_bench(folder, "channel_ac.sp", netlist)
    for name in ("s21_dc_db", "s21_1g_db", "s21_2g_db", "s21_4g_db", "s21_8g_db"):
        figures["lane_" + name] = read_measure(text, name)
    figures["lane_s21_4g_db_analytic"] = float(20 * np.log10(abs(s21(4e9, p)[0])))
    for name, last in (("channel_ac.txt", 16e9), ("channel_ac_low.txt", 100e6)):
        error = max(error, s21_error(folder, name, last, lambda freq: s21(freq, p)))
    figures["s21_error"] = error

    text = run_bench(folder, "channel_pulse.sp", netlist)
    table = read_table(folder / "channel_pulse.txt", 2)
    if table[-1, 0] < PULSE_STOP * 0.999:
        raise ChannelError("pulse transient ended early")
    time, wave = analytic_pulse(p)
    simulated = table[:, 1] - table[0, 1]
    expected = np.interp(table[:, 0], time, wave)
    peak = float(np.max(expected))
    figures["pulse_peak_mv"] = float(np.max(simulated) * 1e3)
    figures["pulse_peak_mv_analytic"] = peak * 1e3
    figures["pulse_delay_ps"] = float((table[np.argmax(simulated), 0] - PULSE_START
                                       - PULSE_EDGE / 2 - PULSE_UI / 2) * 1e12)
    figures["pulse_delay_ps_analytic"] = channel_delay_ps()
    figures["pulse_error_fraction"] = float(np.max(abs(simulated - expected)) / peak)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder, the benches run in DIR/CORNER")
    parser.add_argument("--netlist", default=str(NETLIST))
    args = parser.parse_args()
    if not args.dir:
        parser.error("--dir is required")
    folder = Path(args.dir) / args.corner
    try:
        prepare_folder(args.corner, folder)
        figures = compare(folder, Path(args.netlist))
    except (ChannelError, OSError, subprocess.SubprocessError) as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    failed = []
    if figures["pulse_error_fraction"] > PULSE_BOUND:
        failed.append(f"pulse differs by {figures['pulse_error_fraction']:.4f} of its peak")
    if figures["s21_error"] > S21_BOUND:
        failed.append(f"S21 differs by {figures['s21_error']:.2e}")
    if abs(figures["channel_4g_db"] + LOSS_4G_DB) > LOSS_BOUND_DB:
        failed.append(f"channel loss at 4 GHz is {-figures['channel_4g_db']:.3f} dB, "
                      f"not {LOSS_4G_DB:.1f} dB")
    for message in failed:
        print(f"channel: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
