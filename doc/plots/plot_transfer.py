#!/usr/bin/env python3
"""Jitter transfer of the model at each corner, from the transfer trace of each corner's model run."""
import argparse
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.ticker
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from scripts import model_params, model_run  # noqa: E402
from doc.plots.plot_eye import save_small  # noqa: E402

COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
PEAKING_LIMIT_DB = 1.5
HALF_POWER_DB = -10 * math.log10(2)


def corner_transfer(folder):
    """Gain in dB per jitter frequency, with the peaking and bandwidth, as the model run computes them."""
    params = model_params.read(folder / "model_params.txt")
    printed = model_run.parse_figures((folder / "transfer.log").read_text(), model_run.PRINTED["transfer"])
    figures = model_run.analyse("transfer", printed, folder / "transfer.trace", params, None)
    points = int(printed["points"])
    freq = np.array([figures[f"transfer_{index:02d}_mhz"] for index in range(points)])
    gain = np.array([figures[f"transfer_{index:02d}_db"] for index in range(points)])
    return freq, gain, figures["peaking_db"], figures["bandwidth_mhz"], figures["transfer_noise_db"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", required=True, help="the run folder that holds CORNER/model for each corner")
    parser.add_argument("--corner", action="append", help="corner to draw (repeatable), tt, ss and ff unless given")
    parser.add_argument("--run", required=True, help="the command that made the run folder")
    parser.add_argument("--out", default=str(Path(__file__).with_name("transfer.png")))
    args = parser.parse_args()
    corners = args.corner or ["tt", "ss", "ff"]

    figure, (axes, zoom) = plt.subplots(1, 2, figsize=(8.5, 3.6), dpi=80, width_ratios=(1.3, 1))
    for corner in corners:
        try:
            freq, gain, peaking, bandwidth, noise = corner_transfer(Path(args.dir) / corner / "model")
        except (OSError, model_run.RunError, model_params.ParamsError) as error:
            raise SystemExit(f"plot_transfer: {corner}: {error}")
        colour = COLOURS.get(corner, "tab:gray")
        top = int(np.argmax(gain))
        for panel in (axes, zoom):
            panel.semilogx(freq, gain, "o-", color=colour, markersize=3.5, lw=1.0)
            panel.plot(bandwidth, HALF_POWER_DB, "v", color=colour, markersize=7)
            if peaking > 0:
                panel.plot(freq[top], gain[top], "^", color=colour, markersize=7)
        axes.plot([], [], "o-", color=colour, markersize=3.5, lw=1.0,
                  label=f"{corner}: -3 dB at {bandwidth:.0f} MHz, peaking {peaking:.2f} dB")
        zoom.plot([], [], " ", label=f"{corner}: side-bin noise {noise:.2f} dB")

    axes.plot([], [], "v", color="0.3", label="-3 dB bandwidth")
    axes.plot([], [], "^", color="0.3", label="peaking")
    for panel in (axes, zoom):
        panel.axhline(HALF_POWER_DB, color="0.4", lw=0.7, ls="--")
        panel.axhline(0, color="0.4", lw=0.7)
        panel.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
        panel.set_xlabel("sinusoidal jitter frequency (MHz)")
        panel.grid(alpha=0.3, which="both")
    zoom.axhline(PEAKING_LIMIT_DB, color="tab:red", lw=0.8, ls=":")
    zoom.text(12, PEAKING_LIMIT_DB + 0.1, f"peaking limit {PEAKING_LIMIT_DB} dB", color="tab:red", fontsize=7)
    zoom.set_xlim(8, 500)
    zoom.set_ylim(-4.5, 2.2)
    zoom.set_title("near 0 dB", fontsize=8)
    zoom.legend(fontsize=7, loc="lower left", handlelength=0)
    axes.set_ylabel("jitter transfer (dB)")
    axes.set_title("0.05 UIpp sinusoidal and 0.02 UI rms random jitter on PRBS7", fontsize=8)
    axes.legend(fontsize=7, loc="lower left")
    figure.suptitle(f"Jitter transfer of the model, run: {args.run}", fontsize=8)
    save_small(figure, args.out)


if __name__ == "__main__":
    main()
