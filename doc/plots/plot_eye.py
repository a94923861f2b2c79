#!/usr/bin/env python3
"""Eye at the data-slicer inputs from a lane run (waves.txt and eye.npz in its folder)."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from scripts import lane, measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", required=True, help="the lane step's run folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", required=True, help="the command that made the run folder")
    parser.add_argument("--out")
    args = parser.parse_args()
    out = args.out or str(Path(__file__).with_name(f"eye_{args.corner}.png"))
    title = f"Eye at the data-slicer inputs, {args.corner}, transistor lane (schematic)\nrun: {args.run}"
    folder = Path(args.dir)
    data = measure.read_table(folder / "waves.txt", lane.WAVE_COLUMNS)
    traces = np.load(folder / "eye.npz")
    time, diff = data[:, 0], (data[:, 1] - data[:, 2]) * 1e3
    offsets = np.linspace(-1.0, 1.0, 161)

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=80)
    for instant in traces["instants"]:
        axes.plot(offsets, np.interp(instant + offsets * lane.UI, time, diff), color="tab:blue",
                  alpha=0.25, linewidth=0.7)
    axes.axvline(0, color="black", linewidth=0.8)
    axes.set_xlabel("time from the sampling instant (UI)")
    axes.set_ylabel("differential input (mV)")
    axes.set_title(title, fontsize=8)
    axes.grid(alpha=0.3)
    save_small(figure, out)


def save_small(figure, out):
    """A 64-colour palette keeps the many translucent traces to a small file."""
    figure.tight_layout()
    figure.canvas.draw()
    image = Image.frombuffer("RGBA", figure.canvas.get_width_height(), figure.canvas.buffer_rgba())
    image.convert("RGB").convert("P", palette=Image.ADAPTIVE, colors=64).save(out, optimize=True)
    print(out)


if __name__ == "__main__":
    main()
