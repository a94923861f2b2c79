#!/usr/bin/env python3
"""The model's vertical margin scan drawn on the model's eye and on the transistor lane's eye."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from scripts import lane, measure, model_params, model_run  # noqa: E402
from doc.plots.plot_eye import save_small  # noqa: E402

OFFSETS = np.linspace(-1.0, 1.0, 161)


def scan_limits_mv(params, codes, low, high):
    """Threshold of the D0 and D180 slicers, relative to their trained threshold, at the scan's ends."""
    table = params["trim_threshold_v"]
    limits = []
    for name in ("trim_d0", "trim_d180"):
        trained = table[codes[name] + 128]
        limits.append(((table[codes[name] + low + 128] - trained) * 1e3,
                       (table[codes[name] + high + 128] - trained) * 1e3))
    return np.mean(limits, axis=0)


def model_eye(folder):
    rows = model_run.read_trace(folder / "scan.trace")
    wave = np.array([fields for name, fields in rows if name == "w"])
    instants = np.array([fields[0] for name, fields in rows if name == "s"]) * 1e-12
    if len(wave) < 16 or len(instants) < 64:
        raise measure.MeasureError(f"{folder}: scan trace holds no eye")
    return wave[:, 0] * 1e-12, wave[:, 1] * 1e3, instants


def lane_eye(folder):
    data = measure.read_table(folder / "waves.txt", lane.WAVE_COLUMNS)
    traces = np.load(folder / "eye.npz")
    return data[:, 0], (data[:, 1] - data[:, 2]) * 1e3, traces["instants"]


def draw(axes, time, diff, instants, limits, title):
    for instant in instants:
        axes.plot(OFFSETS, np.interp(instant + OFFSETS * lane.UI, time, diff), color="tab:blue",
                  alpha=0.2, linewidth=0.6)
    for limit in limits:
        axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1.0)
    axes.axvline(0, color="black", linewidth=0.8)
    axes.set_title(title, fontsize=8)
    axes.set_xlabel("time from the sampling instant (UI)")
    axes.grid(alpha=0.3)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--lane", required=True, help="the lane step's run folder")
    parser.add_argument("--model", required=True, help="the model step's run folder")
    parser.add_argument("--run", required=True, help="the command that made both folders")
    parser.add_argument("--out")
    args = parser.parse_args()
    out = args.out or str(Path(__file__).with_name(f"margin_{args.corner}.png"))
    model_folder, lane_folder = Path(args.model), Path(args.lane)

    params = model_params.read(model_folder / "model_params.txt")
    codes = model_run.parse_figures((model_folder / "bringup.log").read_text(), model_run.CODES)
    scan = model_run.parse_figures((model_folder / "scan.log").read_text(), ["scan_low", "scan_high"])
    limits = scan_limits_mv(params, {name: int(codes[name]) for name in model_run.CODES},
                            int(scan["scan_low"]), int(scan["scan_high"]))

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=80, sharey=True)
    draw(left, *model_eye(model_folder), limits, "model eye")
    draw(right, *lane_eye(lane_folder), limits, "transistor lane eye (schematic)")
    left.set_ylabel("differential input (mV)")
    figure.suptitle(f"Margin scan on the model ({limits[0]:+.0f} and {limits[1]:+.0f} mV, dashed), "
                    f"{args.corner}, run: {args.run}", fontsize=8)
    save_small(figure, out)


if __name__ == "__main__":
    main()
