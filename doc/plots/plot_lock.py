#!/usr/bin/env python3
"""Recovered-clock phase of the transistor lane and of the model from the same start, one lane run."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from scripts import lane, measure  # noqa: E402


def model_track(folder):
    """The last start-phase attempt of the model's burst: its phase file and first edge."""
    runs = sorted(Path(folder).glob("model_start/start*/burst_phase.txt"))
    if not runs:
        raise SystemExit(f"plot_lock: no model burst under {folder}")
    header = runs[-1].read_text().splitlines()[0]
    first_edge = float(header.split()[-2])
    data = np.loadtxt(runs[-1])
    keep = data[:, 0] <= first_edge + (231 * lane.UI)
    return data[keep, 0], data[keep, 1], first_edge


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", required=True, help="the corner's folder of a lane bench run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", required=True, help="the command that made the run folder")
    parser.add_argument("--out")
    args = parser.parse_args()
    folder = Path(args.dir)
    out = args.out or str(Path(__file__).with_name(f"lock_{args.corner}.png"))
    traces = np.load(folder / "lane" / "eye.npz")
    curves = [("transistor lane (schematic)", traces["clock_edges"], traces["phase"], float(traces["first_edge"])),
              ("model, same start phase and codes", *model_track(folder))]

    fig, ax = plt.subplots(figsize=(5.5, 3.0), dpi=100)
    for label, times, phase, first_edge in curves:
        settled, _ = measure.settled_phase(times, phase, lane.UI, settle_ui=lane.SETTLE_UI, after=first_edge)
        lock = measure.lock_time(times, phase, first_edge, lane.UI, settle_ui=lane.SETTLE_UI,
                                 span_ui=lane.LOCK_SPAN_UI)
        ax.plot((times - first_edge) / lane.UI, phase - settled, lw=0.9,
                label=f"{label}, lock {lock:.1f} UI")
    ax.axhspan(-0.05, 0.05, color="0.9", zorder=0)
    ax.axvline(32, color="0.5", lw=0.6)
    ax.set_xlim(-4, 232)
    ax.set_xlabel("UI from the first preamble edge at the slicers")
    ax.set_ylabel("phase less settled phase (UI)")
    ax.set_title(f"Lock from the same start, {args.corner}, run: {args.run}", fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(out)


if __name__ == "__main__":
    main()
