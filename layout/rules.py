#!/usr/bin/env python3
"""Latch-up and wide-line spacing check"""

import argparse
import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

# GDS layer and datatype from the SG13G2 layer table
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD_block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell_block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b reach of a substrate tie (um)
TIE_REACH = 20.0

# Wide-line spacing: layer, line wider than, parallel run above, minimum space (um)
WIDE_SPACE = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
    *[(f"Metal{n}", width, run, space)
      for n in range(2, 6)
      for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))],
    ("TopMetal2", 5.0, 50.0, 5.0),
]

# A cell that contains none of these cannot be judged
MEASURED = ["Activ", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

# The tie reach is traced with a polygon inscribed in the circle, so no point beyond the
# reach is ever passed. The error is below 0.01 um at 20 um, on the failing side.
CIRCLE_POINTS = 128
RESOLUTION = 0.005

Violation = namedtuple("Violation", "layer x y value text")


class RuleError(Exception):
    pass


def read_layers(path, cell_name=None):
    """Flat, merged region of every layer in LAYERS, and the database unit in um."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({str(error).splitlines()[0]})")

    # Pick the top cell
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell named {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise RuleError(f"{path}: {len(tops)} top cells ({names}), choose one with --cell")
        cell = tops[0]

    # Flatten each layer
    layers = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        layers[name] = region.merged()
    if all(layers[name].is_empty() for name in MEASURED):
        raise RuleError(f"{path}: cell {cell.name} contains none of {', '.join(MEASURED)}")
    return layers, layout.dbu


# LU.b

def derive_latchup(layers):
    """N+ Activ and substrate ties outside NWell, derived as in sg13g2_maximal.drc."""
    activ = layers["Activ"]
    nsd = layers["nSD"] + (activ - layers["nSD_block"] - layers["pSD"])
    nactiv = activ & nsd
    pactiv = activ - nactiv
    wells = layers["NWell"] + layers["PWell_block"]
    nplus = (nactiv - wells).merged()
    tie_area = (pactiv - wells) & layers["pSD"]
    ties = tie_area.covering(layers["Cont"] & tie_area)
    return nplus, ties


def reach(ties, distance, dbu):
    radius = distance / dbu
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)])
    return ties.minkowski_sum(circle).merged()


def farthest_point(area, ties, low, high, dbu):
    """Distance from the ties to the farthest point of area, and where that point is.

    The area must reach beyond low; high is a first guess that is doubled as needed."""
    left = area

    # Widen the bracket, keeping only the ties that can be nearest within it
    while True:
        window = db.Region(area.bbox().enlarged(round(high / dbu)))
        near = ties.interacting(window)
        beyond = area - reach(near, high, dbu) if near.count() else area
        if beyond.is_empty():
            break
        low, left, high = high, beyond, 2 * high

    # Halve the bracket
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        beyond = area - reach(near, middle, dbu)
        if beyond.is_empty():
            high = middle
        else:
            low, left = middle, beyond
    centre = left.bbox().center()
    return high, centre.x * dbu, centre.y * dbu


def latchup(layers, dbu):
    """LU.b violations, and the distance of the farthest N+ point from a tie (None without N+)."""
    nplus, ties = derive_latchup(layers)
    if nplus.is_empty():
        return [], None

    # Flag every N+ area when nothing can tie it
    if ties.is_empty():
        violations = []
        for polygon in nplus.each():
            centre = polygon.bbox().center()
            violations.append(Violation("N+ Activ", centre.x * dbu, centre.y * dbu,
                                        math.inf, "no substrate tie in the layout"))
        return violations, math.inf

    # Measure each part that lies beyond the reach
    violations = []
    for part in (nplus - reach(ties, TIE_REACH, dbu)).each():
        distance, x, y = farthest_point(db.Region(part), ties, TIE_REACH, 2 * TIE_REACH, dbu)
        violations.append(Violation("N+ Activ", x, y, distance,
                                    f"{distance:.2f} um from a tie (max {TIE_REACH:g})"))
    if violations:
        return violations, max(violation.value for violation in violations)
    farthest, _, _ = farthest_point(nplus, ties, 0.0, TIE_REACH, dbu)
    return [], farthest


# Wide-line spacing

def wide_space(region, width, run, space, dbu):
    """Gaps below space beside the parts of region wider than width, over a run above run."""
    half = round(width / 2 / dbu)
    wide = region.sized(-half).sized(half)
    limits = (round(space / dbu), False, db.Metrics.Projection, None, round(run / dbu) + 1, None)

    # Check narrow to wide and wide to wide apart. A separation check of the layer against
    # its own wide part finds no gap between two wide lines, because each edge is shielded
    # by its coincident twin.
    pairs = (region - wide).separation_check(wide, *limits) + wide.space_check(*limits)

    # Report each gap once
    violations = {}
    for pair in pairs.each():
        box = pair.bbox()
        centre = box.center()
        gap = pair.distance() * dbu
        length = min(pair.first.length(), pair.second.length()) * dbu
        violations[str(box)] = Violation(
            None, centre.x * dbu, centre.y * dbu, gap,
            f"space {gap:.3f} um over {length:.3f} um beside a line wider than {width:g} um "
            f"(min {space:g})")
    return list(violations.values())


def wide_spacing(layers, layer, dbu):
    """Violations of every WIDE_SPACE row of one layer."""
    return [violation._replace(layer=layer)
            for name, width, run, space in WIDE_SPACE if name == layer
            for violation in wide_space(layers[name], width, run, space, dbu)]


# Command line

def report(rule, violations):
    for violation in violations:
        print(f"  {rule} {violation.layer} at ({violation.x:.3f}, {violation.y:.3f}) um: "
              f"{violation.text}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules.")
    parser.add_argument("gds", help="layout in GDS format")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)
    sys.stdout.reconfigure(line_buffering=True)

    try:
        layers, dbu = read_layers(args.gds, args.cell)
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2

    # Run LU.b
    violations, farthest = latchup(layers, dbu)
    if farthest is None:
        print("LU.b: 0 violations, no N+ Activ outside NWell")
    elif math.isinf(farthest):
        print(f"LU.b: {len(violations)} violations, no substrate tie")
    else:
        print(f"LU.b: {len(violations)} violations, farthest N+ point {farthest:.2f} um from a tie")
    report("LU.b", violations)
    failed = bool(violations)

    # Run the wide-line spacing, one layer at a time
    for layer in dict.fromkeys(name for name, *_ in WIDE_SPACE):
        violations = wide_spacing(layers, layer, dbu)
        shapes = "" if layers[layer].count() else " (no shapes)"
        print(f"wide_space {layer}: {len(violations)} violations{shapes}")
        report("wide_space", violations)
        failed |= bool(violations)

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
