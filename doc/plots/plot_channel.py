#!/usr/bin/env python3
"""Channel loss: simulated and analytic S21 from a channel run (channel_ac.txt in DIR/CORNER)."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from scripts import channel  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", required=True, help="the channel script's run folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(Path(__file__).with_name("channel_loss.png")))
    args = parser.parse_args()
    folder = Path(args.dir) / args.corner

    # a run folder without results gets its benches run first
    if not all((folder / name).is_file() for name in ("channel_ac.txt", "channel_ports.txt")):
        channel.prepare_folder(args.corner, folder)
        channel.compare(folder)
    fine = np.linspace(0, 16e9, 641)
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    curves = (
        ("channel_ports.txt", channel.channel_s21, "channel, 50-ohm ports", "tab:blue", (5.5, 0)),
        ("channel_ac.txt", channel.s21, "with both pads", "tab:green", (-3.2, -8)),
    )
    for name, response, label, colour, shift in curves:
        table = channel.read_table(folder / name, 3)
        simulated = 20 * np.log10(np.abs(table[:, 1] + 1j * table[:, 2]))
        at_4g = 20 * np.log10(abs(response(4e9)[0]))
        axes.plot(table[::4, 0] / 1e9, simulated[::4], "o", markerfacecolor="none", color="tab:orange",
                  markersize=4)
        axes.plot(fine / 1e9, 20 * np.log10(np.abs(response(fine))), color=colour, linewidth=1.0,
                  label=f"{label} (ABCD)")
        axes.annotate(f"{at_4g:.2f} dB", (4, at_4g), xytext=(4 + shift[0], at_4g + 2 + shift[1]),
                      fontsize=8, arrowprops={"arrowstyle": "->", "linewidth": 0.7})
    axes.plot([], [], "o", markerfacecolor="none", color="tab:orange", markersize=4, label="ngspice AC")
    axes.axvline(4, color="gray", linewidth=0.8, linestyle="--")
    axes.set_xlim(0, 16)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential S21 (dB)")
    axes.set_title(f"25 mm channel, via to via, and with the transmit and receive pads, {args.corner}",
                   fontsize=8)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    print(args.out)


if __name__ == "__main__":
    main()
