#!/usr/bin/env python3
"""Generates the picture of the drawn core from its GDS"""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

# Layers shown, bottom to top, as GDS layer and datatype
SHOWN = [
    (31, 0), (1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0),
    (67, 0), (36, 0), (126, 0), (134, 0),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a GDS to a PNG with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not Path(args.gds).is_file():
        print(f"plot.py: {args.gds}: no such file", file=sys.stderr)
        return 2
    if not kit.is_file():
        print(f"plot.py: {kit}: no layer properties", file=sys.stderr)
        return 2

    # Load the layout with the kit's colours, keeping only the shown layers
    print(f"plot.py: reading {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(kit))
    wanted = set(SHOWN)
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in wanted
    view.max_hier()

    # Keep the aspect of the core, with a small margin
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = round(args.width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)
    print(f"plot.py: wrote {args.png} ({args.width} x {height})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
