#!/usr/bin/env python3
"""Routed rx_digital from the flow's final GDS, drawn with the kit's layer colours."""
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 640
HEIGHT = 640
# routing metals only, because the cells' front-end layers hide the wires
SHOWN = {"M2", "M3", "M4", "M5", "M6", "M7"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", required=True, help="the flow's 6_final.gds")
    parser.add_argument("--run", required=True, help="the command that made the GDS")
    parser.add_argument("--out", default="doc/plots/layout.png")
    args = parser.parse_args()

    gds = Path(args.gds)
    if not gds.is_file():
        raise SystemExit(f"plot_layout: no GDS at {gds}")
    layers = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    if not layers.is_file():
        raise SystemExit(f"plot_layout: no layer properties at {layers} (is FLOW_HOME set?)")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    shown = 0
    for layer in view.each_layer():
        words = layer.name.split()
        visible = len(words) >= 4 and words[3] in SHOWN and words[4:5] == ["drawing"]
        layer.visible = visible
        shown += visible
    if shown == 0:
        raise SystemExit(f"plot_layout: no routing layer of {sorted(SHOWN)} in {layers}")
    view.zoom_fit()
    cell = view.active_cellview().cell
    if cell is None or cell.bbox().empty():
        raise SystemExit(f"plot_layout: {gds} has an empty top cell")
    box = cell.dbbox()
    view.save_image(args.out, WIDTH, HEIGHT)
    print(f"plot_layout: {args.out}, rx_digital {box.width():.1f} x {box.height():.1f} um, from {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
