#!/usr/bin/env python3
"""Bring-up on the model at one corner, step by step, beside the lock from the same start as the transistor lane."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from scripts import lane, measure, model_run  # noqa: E402
from doc.plots.plot_eye import save_small  # noqa: E402
from doc.plots.plot_lock import model_track  # noqa: E402

TRIMS = ["trim_d0", "trim_d180", "trim_e90", "trim_e270"]
COLUMN = {name: index + 1 for index, name in enumerate(model_run.TRACE_CODES)}


def code_steps(axes, codes, name, colour, label=None):
    axes.step(codes[:, 0] * 1e6, codes[:, COLUMN[name]], where="post", color=colour, lw=1.0,
              label=label or name)


def counts(axes, rows, marker, label):
    """Each count less its target, at the time it completes."""
    axes.plot(rows[:, 0] * 1e6, rows[:, 2] - rows[:, 3], marker, color="tab:red", markersize=3.5,
              markerfacecolor="none", label=label)


def draw_training(band_axes, centre_axes, gain_axes, trim_axes, steps):
    codes = steps["codes"]
    done = codes[np.nonzero(codes[:, COLUMN["status"]].astype(int) & 1)[0][0], 0] * 1e6

    # band search
    code_steps(band_axes, codes, "band", "tab:blue")
    band_axes.set_ylabel("band")
    band_axes.set_ylim(-1, 16)
    band_counts = band_axes.twinx()
    counts(band_counts, steps["band"], "o", "1024 cycles")
    band_counts.axhline(0, color="tab:red", lw=0.6, ls="--")
    band_counts.set_ylabel(f"count - {steps['band'][0, 3]:.0f}", color="tab:red", fontsize=7)
    band_axes.set_title("band search: one count per band", fontsize=7, loc="left")

    # centring
    code_steps(centre_axes, codes, "centre", "tab:blue")
    centre_axes.set_ylabel("centre")
    centre_axes.set_ylim(-8, 263)
    targets = steps["centre"][:, 3]
    coarse = steps["centre"][targets == model_run.COUNTS_PER_CYCLE * model_run.WINDOW_COARSE]
    fine = steps["centre"][targets == model_run.COUNTS_PER_CYCLE * model_run.WINDOW_FINE]
    centre_counts = centre_axes.twinx()
    counts(centre_counts, coarse, "o", "1024 cycles")
    counts(centre_counts, fine, "s", "4096 cycles")
    centre_counts.axhline(0, color="tab:red", lw=0.6, ls="--")
    limit = max(8, np.abs(steps["centre"][:, 2] - steps["centre"][:, 3]).max() * 1.15)
    centre_counts.set_ylim(-limit, limit)
    centre_counts.set_ylabel("count - target", color="tab:red", fontsize=7)
    centre_counts.legend(fontsize=6, loc="lower right")
    centre_axes.set_title("centring: binary search, then the nearer of two codes by a longer count",
                          fontsize=7, loc="left")

    # loop gain
    code_steps(gain_axes, codes, "cp_gain", "tab:green")
    gain_axes.set_ylabel("cp_gain")
    gain_axes.set_ylim(-1, 16)
    high, low = steps["gain"][0], steps["gain"][1]
    gain_axes.set_title(f"loop gain: Kvco count {high[2] - low[2]:.0f} between centre {low[1]:.0f} and "
                        f"{high[1]:.0f}, cp_gain {codes[-1, COLUMN['cp_gain']]:.0f}", fontsize=7, loc="left")

    for axes in (band_axes, centre_axes, gain_axes):
        axes.axvline(done, color="0.4", lw=0.7)
        axes.grid(alpha=0.3)
        axes.set_xlim(0, done * 1.02)
    for axes in (band_axes, centre_axes):
        axes.tick_params(labelbottom=False)
    gain_axes.set_xlabel("time after reset (us), done at the grey line")

    # offset calibration, a few microseconds at the end
    start = steps["offset"][0, 0] * 1e6 - 0.3
    for name, colour in zip(TRIMS, ["tab:blue", "tab:orange", "tab:green", "tab:purple"]):
        final = codes[-1, COLUMN[name]]
        code_steps(trim_axes, codes, name, colour, f"{name} {final:+.0f}")
    trim_axes.set_xlim(start, done + 0.2)
    trim_axes.set_ylabel("trim")
    trim_axes.set_ylim(-12, 100)
    trim_axes.set_xlabel("time after reset (us), offset calibration only")
    trim_axes.legend(fontsize=6, ncol=4, loc="upper left")
    trim_axes.grid(alpha=0.3)
    trim_axes.set_title("offset calibration: binary search on each slicer, inputs shorted", fontsize=7,
                        loc="left")


def draw_lock(axes, folder):
    traces = np.load(folder / "lane" / "eye.npz")
    curves = [("transistor lane", traces["clock_edges"], traces["phase"], float(traces["first_edge"])),
              ("model", *model_track(folder))]
    for label, times, phase, first_edge in curves:
        settled, _ = measure.settled_phase(times, phase, lane.UI, settle_ui=lane.SETTLE_UI, after=first_edge)
        lock = measure.lock_time(times, phase, first_edge, lane.UI, settle_ui=lane.SETTLE_UI,
                                 span_ui=lane.LOCK_SPAN_UI)
        axes.plot((times - first_edge) / lane.UI, phase - settled, lw=0.9, label=f"{label}, lock {lock:.1f} UI")
    axes.axhspan(-0.05, 0.05, color="0.9", zorder=0)
    axes.axvline(32, color="0.5", lw=0.6)
    axes.set_xlim(-4, 232)
    axes.set_xlabel("UI from the first preamble edge at the slicers")
    axes.set_ylabel("phase less settled phase (UI)")
    axes.set_title("a burst from the same start phase and codes", fontsize=7, loc="left")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", required=True, help="the model run's folder, with bringup.trace and bringup.log")
    parser.add_argument("--run", required=True, help="the command that made the model run")
    parser.add_argument("--lane", required=True, help="the corner's folder of a lane bench run")
    parser.add_argument("--lane-run", required=True, help="the command that made the lane run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out")
    args = parser.parse_args()
    out = args.out or str(Path(__file__).with_name(f"training_{args.corner}.png"))
    model_folder = Path(args.model)
    try:
        printed = model_run.parse_figures((model_folder / "bringup.log").read_text(), model_run.PRINTED["bringup"])
        steps = model_run.bringup_steps(model_folder / "bringup.trace", printed)
    except (OSError, model_run.RunError) as error:
        raise SystemExit(f"plot_training: {error}")

    figure = plt.figure(figsize=(10, 6.6), dpi=80)
    grid = figure.add_gridspec(4, 2, width_ratios=(1.45, 1))
    band_axes = figure.add_subplot(grid[0, 0])
    centre_axes = figure.add_subplot(grid[1, 0], sharex=band_axes)
    gain_axes = figure.add_subplot(grid[2, 0], sharex=band_axes)
    trim_axes = figure.add_subplot(grid[3, 0])
    lock_axes = figure.add_subplot(grid[:, 1])
    draw_training(band_axes, centre_axes, gain_axes, trim_axes, steps)
    draw_lock(lock_axes, Path(args.lane))
    figure.suptitle(f"Bring-up and lock on the model, {args.corner}\nbring-up run: {args.run}\n"
                    f"lock run: {args.lane_run}", fontsize=7)
    save_small(figure, out)


if __name__ == "__main__":
    main()
