#!/usr/bin/env python3
"""Latch-up and wide-metal spacing check"""

import argparse
from pathlib import Path
import re
import math
import os
import sys

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
INDUCTOR = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LU_B_REACH_UM = 20.0
DISC_POINTS = 256

# Each rule is (space, width, run) in um. A line counts as wide when it is
# wider than width, and the rule applies over a parallel run longer than run.
METALS = [
    ("metal1", (8, 0), [(0.22, 0.3, 1.0), (0.6, 10.0, 10.0)]),
    ("metal2", (10, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    ("metal3", (30, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    ("metal4", (50, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    ("metal5", (67, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    ("topmetal2", (134, 0), [(5.0, 5.0, 50.0)]),
]


class RuleCheckError(Exception):
    pass


def progress(message):
    print(f"rule_check: {message}", file=sys.stderr, flush=True)


def load_cell(path, cell_name):
    """Read a GDS file and return its layout and the named cell."""
    if not os.path.isfile(path):
        raise RuleCheckError(f"{path}: missing")
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise RuleCheckError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleCheckError(f"{path}: unreadable GDS ({error})")
    if not layout.has_cell(cell_name):
        names = " ".join(sorted(cell.name for cell in layout.top_cells()))
        raise RuleCheckError(f"{path}: no cell {cell_name} (top cells: {names or 'none'})")
    return layout, layout.cell(cell_name)


def flat_region(layout, cell, layer):
    """Merged polygons of one layer over the whole hierarchy below cell."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def disc(radius):
    """Polygon inside a circle of radius (dbu), so a sum with it never reaches too far."""
    points = []
    for step in range(DISC_POINTS):
        angle = 2.0 * math.pi * step / DISC_POINTS
        x = round(radius * math.cos(angle))
        y = round(radius * math.sin(angle))

        # Pull a vertex that rounding put outside the circle back onto the grid inside it
        while math.hypot(x, y) > radius:
            if abs(x) >= abs(y):
                x -= int(math.copysign(1, x))
            else:
                y -= int(math.copysign(1, y))
        points.append(db.Point(x, y))
    return db.Polygon(points)


def beyond(nplus, ties, radius):
    """Parts of nplus farther than radius (dbu) from every tie."""
    return nplus - ties.minkowski_sum(disc(radius))


def farthest_distance(nplus, ties):
    """Smallest radius (dbu) within which every part of nplus has a tie."""
    box = nplus.bbox() + ties.bbox()
    low = 0
    high = int(math.hypot(box.width(), box.height())) + 1000
    if not beyond(nplus, ties, high).is_empty():
        raise RuleCheckError("LU.b distance search did not converge")
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_latchup(layout, cell, figures):
    """LU.b: every part of N+ Activ in the substrate lies within 20 um of a substrate tie."""
    dbu = layout.dbu
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    wells = flat_region(layout, cell, NWELL) + flat_region(layout, cell, PWELL_BLOCK)
    wells.merge()

    # Split substrate Activ into N+ areas and ties
    nplus = (activ - psd - flat_region(layout, cell, NSD_BLOCK) - wells).merged()
    ties = ((activ & psd) - wells).merged()
    progress(f"LU.b: {nplus.count()} N+ areas, {ties.count()} substrate ties")
    figures["lu_b_nplus_areas"] = nplus.count()
    figures["lu_b_ties"] = ties.count()

    if nplus.is_empty():
        figures["lu_b_violations"] = 0
        figures["lu_b_worst_um"] = 0.0
        return
    if ties.is_empty():
        progress("LU.b: no substrate tie, so every N+ area fails")
        figures["lu_b_violations"] = nplus.count()
        return

    # Count N+ areas with any part out of reach
    reach = round(LU_B_REACH_UM / dbu)
    figures["lu_b_violations"] = nplus.interacting(beyond(nplus, ties, reach)).count()

    # Search for the farthest N+ point
    worst = farthest_distance(nplus, ties) * dbu
    progress(f"LU.b: farthest N+ point {worst:.3f} um from a tie")
    figures["lu_b_worst_um"] = round(worst, 3)


def check_wide_metal(layout, cell, figures):
    """Space beside wide lines, one marker per offending gap."""
    dbu = layout.dbu
    inductor = flat_region(layout, cell, INDUCTOR)
    total = 0
    shortfall = 0.0
    for name, layer, rules in METALS:
        metal = flat_region(layout, cell, layer)
        source = metal - inductor if name == "topmetal2" else metal
        markers = db.Region()
        for space, width, run in rules:
            half = round(width / 2.0 / dbu)

            # Keep the parts wider than width
            wide = source.sized(-half).sized(half)

            # Check without shielding, because the wide parts share the metal's edges and would
            # otherwise hide every gap
            pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian,
                                           None, round(run / dbu) + 1, None, False)
            for pair in pairs.each():
                shortfall = max(shortfall, space - pair.distance() * dbu)
            markers += pairs.polygons()
        count = markers.merged().count()
        progress(f"wide metal: {name} {metal.count()} shapes, {count} gaps too narrow")
        figures[f"wide_metal_{name}"] = count
        total += count
    figures["wide_metal_violations"] = total
    figures["wide_metal_shortfall_um"] = round(shortfall, 3)


def measured_shapes(layout, cell):
    """Number of shapes on every layer that either rule reads."""
    layers = [ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK] + [layer for _, layer, _ in METALS]
    count = 0
    for layer in layers:
        index = layout.find_layer(*layer)
        if index is not None:
            count += db.Region(cell.begin_shapes_rec(index)).count()
    return count


def check_netlist(path, cell):
    """Refuse a netlist that does not define the cell, so the figures belong to its layout."""
    progress(f"reading {path}")
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleCheckError(f"{path}: {error.strerror}") from error
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\b", text, re.M | re.I):
        raise RuleCheckError(f"{path}: no .subckt {cell}, so it is not this cell's netlist")


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a flattened GDS cell")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--netlist", help="extracted netlist that must define the same cell")
    arguments = parser.parse_args()

    try:
        if arguments.netlist:
            check_netlist(arguments.netlist, arguments.cell)
        progress(f"reading {arguments.gds}")
        layout, cell = load_cell(arguments.gds, arguments.cell)
        if measured_shapes(layout, cell) == 0:
            raise RuleCheckError(f"{arguments.gds}: cell {arguments.cell} has no shape on Activ or metal")
        figures = {}
        check_latchup(layout, cell, figures)
        check_wide_metal(layout, cell, figures)
    except RuleCheckError as error:
        print(f"rule_check: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
