#!/usr/bin/env python3
"""CTLE compression with the channel's PRBS7 burst: full launch against a scaled small launch."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import corner as corners  # noqa: E402
from scripts import lane  # noqa: E402
from scripts import measure  # noqa: E402
from scripts.measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ctle_prbs.sp"
CELLS = ["rx_frontend", "ctle", "bias", "channel", "bench_tx"]
UI = lane.UI
ARRIVAL = 0.2e-9
SMALL_LAUNCH = 0.1
T_MAX = 1e-12
WAVE_COLUMNS = 5
MEASURES = ["input_vppd", "output_vppd"]
LATENCIES = range(0, 24)


def stop_time(bits):
    return ARRIVAL + len(bits) * UI + 0.5e-9


def stimulus(launch, emf, bits):
    window_start = ARRIVAL + lane.PREAMBLE * UI
    lines = [
        emf,
        f".param launch={launch}\n",
        f".param launch_cm={lane.COMMON_MODE}\n",
        f".param window_start={window_start:.6e}\n",
        f".param window_stop={ARRIVAL + len(bits) * UI:.6e}\n",
        f".tran 1p {stop_time(bits):.6e} 0 {T_MAX}\n",
    ]
    return "".join(lines)


def read_measures(text, names=MEASURES):
    """Values of the named .meas results in an ngspice log; a failed or missing one is an error."""
    values = {}
    for name in names:
        if re.search(rf"(?im)^\s*{name}\b.*failed", text):
            raise MeasureError(f"measure {name} failed")
        match = re.search(rf"(?im)^\s*{name}\s*=\s*(\S+)", text)
        if not match:
            raise MeasureError(f"measure {name} missing from the log")
        try:
            value = float(match.group(1))
        except ValueError:
            raise MeasureError(f"measure {name} is not a number: {match.group(1)}") from None
        if not np.isfinite(value):
            raise MeasureError(f"measure {name} is not finite")
        values[name] = value
    return values


def read_run(folder, stop):
    """Waves and measures of a finished run; a short, missing or garbled output is an error."""
    data = measure.read_table(folder / "waves.txt", WAVE_COLUMNS)
    if data[-1, 0] < stop * 0.999:
        raise MeasureError(f"{folder}: transient stopped at {data[-1, 0]:.4g} s")
    try:
        log = (folder / "deck.log").read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"no ngspice log in {folder}") from error
    return data, read_measures(log)


def simulate(folder, corner, launch, emf, bits):
    cells = "\n".join((ROOT / "spice" / f"{name}.sp").read_text() for name in CELLS) + "\n"
    lane.stage(folder, DECK, corners.header(corner), cells, stimulus(launch, emf, bits))
    lane.child_seconds()
    lane.run_deck(folder)
    data, values = read_run(folder, stop_time(bits))
    return data, values, lane.child_seconds()


def eye_height(samples, bits):
    return samples[bits == 1].min() - samples[bits == 0].max()


def compare(full, linear, bits):
    """Eye heights, compression and worst deviation of full-launch samples against the linear ones."""
    full = np.asarray(full, dtype=float)
    linear = np.asarray(linear, dtype=float)
    bits = np.asarray(bits)
    if full.shape != linear.shape or full.shape != bits.shape or len(bits) < 4:
        raise MeasureError("need one full and one linear sample for each bit, at least four")
    if bits.min() == bits.max():
        raise MeasureError("an eye needs both ones and zeros")
    if not (np.all(np.isfinite(full)) and np.all(np.isfinite(linear))):
        raise MeasureError("samples that are not finite")
    linear_height = eye_height(linear, bits)
    full_height = eye_height(full, bits)
    if linear_height <= 0:
        raise MeasureError(f"linear eye closed or inverted ({linear_height * 1e3:.3g} mV)")

    # An inverted or closed full-launch eye is reported as an error, not as a large compression,
    # because a sign fault would otherwise read as a plausible number.
    if full_height <= 0:
        raise MeasureError(f"full-launch eye closed or inverted ({full_height * 1e3:.3g} mV)")
    peak = np.abs(linear).max()
    return {
        "eye_height_mv": full_height * 1e3,
        "linear_eye_height_mv": linear_height * 1e3,
        "compression_db": 20 * np.log10(linear_height / full_height),
        "peak_compression_db": 20 * np.log10(peak / np.abs(full).max()),
        "worst_deviation_pct": 100 * np.abs(full - linear).max() / peak,
    }


def centre_phase(time, value, start, stop):
    """Centre of the UI in time modulo UI, half a UI from the mean zero crossing."""
    inside = (time >= start) & (time <= stop)
    time, value = time[inside], value[inside]
    above = value > 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    if len(index) < 8:
        raise MeasureError(f"only {len(index)} zero crossings in the linear output")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    edges = t0 - v0 * (t1 - t0) / (v1 - v0)
    angle = np.angle(np.mean(np.exp(2j * np.pi * edges / UI)))
    return (angle / (2 * np.pi) * UI + UI / 2) % UI


def analyse(full_wave, small_wave, scale, bits, arrival=ARRIVAL, first=lane.PREAMBLE):
    """Full-launch samples against the scaled small launch at the UI centres of the payload.

    Each wave is (time, differential output). The value at time zero is each run's operating
    point, so the offsets are taken out before the small run is scaled.
    """
    full_time, full = (np.asarray(column, dtype=float) for column in full_wave)
    small_time, small = (np.asarray(column, dtype=float) for column in small_wave)
    bits = np.asarray(bits)
    linear = full[0] + scale * (small - small[0])

    payload_start = arrival + first * UI
    payload_stop = arrival + len(bits) * UI
    phase = centre_phase(small_time, linear, payload_start, min(full_time[-1], small_time[-1]))
    first_instant = payload_start + (phase - payload_start) % UI
    best = None
    for latency in LATENCIES:
        instants = np.arange(first_instant + latency * UI, payload_stop + latency * UI, UI)
        instants = instants[instants <= min(full_time[-1], small_time[-1])]
        index = np.floor((instants - arrival) / UI + 1e-9).astype(int) - latency
        keep = (index >= first) & (index < len(bits))
        instants, index = instants[keep], index[keep]
        if len(instants) < 4:
            continue
        sampled = np.interp(instants, small_time, linear)
        agreement = np.count_nonzero((sampled > 0) == (bits[index] == 1))
        if best is None or agreement > best[0]:
            best = (agreement, instants, index)
    if best is None:
        raise MeasureError("no UI centres inside both runs")
    _, instants, index = best
    results = compare(np.interp(instants, full_time, full), np.interp(instants, small_time, linear),
                      bits[index])
    results["bits_compared"] = len(instants)
    return results


def differential(data):
    return data[:, 0], data[:, 1] - data[:, 2]


def run(corner, folder):
    emf, bits = lane.transmitter(ARRIVAL)
    full, full_values, full_seconds = simulate(folder / "full", corner, 1.0, emf, bits)
    small, _, small_seconds = simulate(folder / "small", corner, SMALL_LAUNCH, emf, bits)
    results = analyse(differential(full), differential(small), 1 / SMALL_LAUNCH, bits)
    results["input_vppd"] = full_values["input_vppd"]
    results["output_vppd"] = full_values["output_vppd"]
    results["cpu_s"] = full_seconds + small_seconds
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(ROOT / "build" / "ctle_prbs"))
    args = parser.parse_args()
    try:
        results = run(args.corner, Path(args.dir) / args.corner)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"ctle_prbs: {error}", file=sys.stderr)
        return 1
    for key, value in results.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
