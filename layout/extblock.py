#!/usr/bin/env python3
"""Resistor marker for Magic's GDS"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# The kit's rppd cell draws EXTBlock on its pSD, 0.18 um around the poly.
# Gaps under EXTB.b (0.31 um) between neighbouring resistors are closed.
ENCLOSURE = 0.18
CLOSE = 0.16


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Copy a GDS, adding EXTBlock around the poly of every rppd resistor.")
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)

    if not Path(args.source).is_file():
        print(f"extblock.py: {args.source}: no such file", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(args.source)
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"extblock.py: {args.source}: {len(tops)} top cells, expected one", file=sys.stderr)
        return 2
    top = tops[0]

    # Magic writes rppd without EXTBlock, and its body on PolyRes but not on GatPoly
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY))).merged()
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    grow = round((ENCLOSURE + CLOSE) / layout.dbu)
    resistors = (poly.interacting(bodies) + bodies).merged()
    marker = resistors.sized(grow).sized(-round(CLOSE / layout.dbu))
    top.shapes(layout.layer(*EXTBLOCK)).insert(marker)
    layout.write(args.target)
    print(f"extblock.py: {marker.count()} EXTBlock shapes over {bodies.count()} resistor bodies, "
          f"wrote {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
