#!/usr/bin/env python3
"""Lock of a finished transistor lane run: lock time, start phase and phase trajectory."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import lane  # noqa: E402
from scripts import measure  # noqa: E402
from scripts.measure import MeasureError  # noqa: E402

UI = lane.UI


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


def supply(folder):
    match = re.search(r"(?m)^\.param vdd=(\S+)", read_text(folder / "header.spice"))
    if not match:
        raise MeasureError(f"no .param vdd in {folder / 'header.spice'}")
    return float(match.group(1))


def arrival_at_pads(folder):
    try:
        with np.load(folder / "eye.npz") as traces:
            return float(traces["arrival"])
    except (OSError, KeyError, ValueError) as error:
        raise MeasureError(f"no arrival time in {folder / 'eye.npz'}: {error}") from error


def phase_track(data, vdd, first_edge):
    """D0 and D180 sampling instants from T_PRESET on, and their phase on the UI grid from first_edge."""
    time, clk0, clk180 = data[:, 0], data[:, 3], data[:, 4]
    d0 = measure.crossings(time, clk0, vdd / 2)
    d180 = measure.crossings(time, clk180, vdd / 2)
    instants = np.concatenate((d0, d180))
    is_d0 = np.concatenate((np.ones(len(d0), bool), np.zeros(len(d180), bool)))
    order = np.argsort(instants)
    instants, is_d0 = instants[order], is_d0[order]
    keep = instants > lane.T_PRESET - 4 * UI
    instants, is_d0 = instants[keep], is_d0[keep]
    return instants, measure.sampling_phase(instants, first_edge, UI), is_d0


def lock_figures(folder, window=0.05, settle_ui=64, every=4, span=48):
    folder = Path(folder)
    vdd = supply(folder)
    arrival = arrival_at_pads(folder)
    data = measure.read_table(folder / "waves.txt", lane.WAVE_COLUMNS)
    diff = data[:, 1] - data[:, 2]

    edge = measure.first_edge(data[:, 0], diff, arrival, UI, edges=lane.PREAMBLE)
    instants, phase, is_d0 = phase_track(data, vdd, edge)
    settled, excursion = measure.settled_phase(instants, phase, UI, settle_ui, after=edge)
    figures = {
        "arrival_pads_ns": arrival * 1e9,
        "first_edge_slicers_ns": edge * 1e9,
        "slicers_less_arrival_ps": (edge - arrival) * 1e12,
        "lock_ui": measure.lock_time(instants, phase, edge, UI, window, settle_ui),
        "start_phase_ui": measure.start_phase(instants, phase, edge, UI, settle_ui),
        "settled_phase_ui": settled % 1.0,
        "settled_excursion_ui": excursion,
    }

    # D0 against D180 once settled
    late = instants >= instants[-1] - settle_ui * UI
    figures["d0_less_d180_ui"] = float(np.mean(phase[late & is_d0]) - np.mean(phase[late & ~is_d0]))

    # first entry into the window, and the worst swing after it
    deviation = phase - settled
    after = instants >= edge
    inside = np.nonzero(after & (np.abs(deviation) <= window))[0]
    if len(inside):
        figures["first_entry_ui"] = (instants[inside[0]] - edge) / UI
        figures["worst_after_entry_ui"] = float(np.max(np.abs(deviation[inside[0]:])))

    marks = edge + np.arange(0, span + 1, every) * UI
    trajectory = measure.sample(instants, deviation, marks)
    return figures, list(zip(range(0, span + 1, every), trajectory))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="lane run folder holding waves.txt, eye.npz and header.spice")
    parser.add_argument("--window", type=float, default=0.05, help="lock window, +- UI")
    parser.add_argument("--settle-ui", type=int, default=64, help="span at the end that sets the settled phase")
    parser.add_argument("--every", type=int, default=4, help="trajectory step in UI")
    parser.add_argument("--span", type=int, default=48, help="trajectory length in UI")
    args = parser.parse_args()
    try:
        figures, trajectory = lock_figures(args.folder, args.window, args.settle_ui, args.every, args.span)
    except MeasureError as error:
        print(f"lane_lock: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    for ui, value in trajectory:
        print(f"phase_less_settled_ui_at_{ui} = {value:+.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
