#!/usr/bin/env python3
"""Latch-up tie distance and wide-line space margins of a drawn cell."""

import argparse
import re
import math
import sys
from pathlib import Path

import numpy as np

try:
    import klayout.db as db
except ImportError:
    db = None

# Layers and derivations follow the kit's KLayout DRC deck (layer definitions, and the
# general derivations of pwell, nactiv, pactiv, ptap and nact_fet).
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# Rules of the SG13G2 Layout Rules, section 7.2 (LU.b), 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f)
# and 5.25 (TM2.bR). Each tier is (wider than, parallel run above, space), in um.
TIE_DISTANCE_UM = 20.0
METALS = [
    ("metal1", (8, 0), [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)]),
    ("metal2", (10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("metal3", (30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("metal4", (50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("metal5", (67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("topmetal2", (134, 0), [(5.0, 50.0, 5.0)]),
]

# Spaces are looked for this far beyond the rule's own value.
SEARCH_UM = 10.0

# Sample step of the tie distance. The figure can read low by at most 1.2 times the step
# (0.06 um), because every point of an N+ area lies that close to a sample.
STEP_UM = 0.05


class RuleError(Exception):
    pass


def load(path, cell_name):
    """The layout and its top cell, or a RuleError saying what is missing."""
    if db is None:
        raise RuleError("the klayout Python module is not installed")
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"no cell {cell_name} in {path}")
    return layout, cell


def region(layout, cell, layer):
    """Merged shapes of one layer, flattened, or None if the layout has no such layer."""
    index = layout.find_layer(*layer)
    if index is None:
        return None
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def device_regions(layout, cell):
    """N+ active and substrate ties outside every NWell, as the kit's DRC deck derives them."""
    empty = db.Region()
    activ = region(layout, cell, ACTIV)
    if activ is None or activ.is_empty():
        raise RuleError("the layout has no Activ")
    psd = region(layout, cell, PSD) or empty
    nsd_block = region(layout, cell, NSD_BLOCK) or empty
    nwell = region(layout, cell, NWELL) or empty
    pwell_block = region(layout, cell, PWELL_BLOCK) or empty

    pwell = db.Region(cell.bbox()) - nwell - pwell_block
    nplus = (activ - (psd + nsd_block)) & pwell
    ties = (activ & psd) & pwell
    if nplus.is_empty():
        raise RuleError("the layout has no N+ active outside NWell")
    if ties.is_empty():
        raise RuleError("the layout has no substrate tie (Activ with pSD outside NWell)")
    return nplus, ties


def segments(polygons, dbu):
    """Every edge of a region as rows of x1, y1, x2, y2 in um."""
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in polygons.edges().each()]
    return np.array(rows, dtype=float) * dbu


def inside(points, polygon, dbu):
    """Mask of the points strictly or on the edge inside one polygon, by even-odd crossing."""
    mask = np.zeros(len(points), dtype=bool)
    x, y = points[:, 0], points[:, 1]
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
    for contour in contours:
        corners = np.array([(point.x, point.y) for point in contour], dtype=float) * dbu
        for (x1, y1), (x2, y2) in zip(corners, np.roll(corners, -1, axis=0)):
            straddles = (y1 > y) != (y2 > y)
            with np.errstate(divide="ignore", invalid="ignore"):
                crossing = x1 + (y - y1) * (x2 - x1) / (y2 - y1)
            mask ^= straddles & (x < crossing)
    return mask


def samples(polygon, dbu, step):
    """Grid points inside a polygon and points along its edges, every step um."""
    box = polygon.bbox()
    xs = np.arange(box.left * dbu, box.right * dbu + step / 2, step)
    ys = np.arange(box.bottom * dbu, box.top * dbu + step / 2, step)
    grid = np.stack(np.meshgrid(xs, ys), axis=-1).reshape(-1, 2)
    points = [grid[inside(grid, polygon, dbu)]]
    for edge in polygon.each_edge():
        x1, y1, x2, y2 = (value * dbu for value in (edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y))
        count = max(1, math.ceil(math.hypot(x2 - x1, y2 - y1) / step))
        fraction = np.linspace(0.0, 1.0, count + 1)
        points.append(np.column_stack((x1 + fraction * (x2 - x1), y1 + fraction * (y2 - y1))))
    return np.concatenate(points)


def nearest(points, lines):
    """Distance from each point to the nearest of the segments."""
    chunk = max(64, 2_000_000 // len(lines))
    start, delta = lines[:, :2], lines[:, 2:] - lines[:, :2]
    length2 = np.maximum((delta ** 2).sum(axis=1), 1e-12)
    result = np.empty(len(points))
    for first in range(0, len(points), chunk):
        block = points[first:first + chunk, None, :]
        along = np.clip(((block - start) * delta).sum(axis=2) / length2, 0.0, 1.0)
        foot = start + along[:, :, None] * delta
        result[first:first + chunk] = np.sqrt(((block - foot) ** 2).sum(axis=2)).min(axis=1)
    return result


def tie_distance(layout, cell, step=STEP_UM):
    """Largest distance from any point of an N+ area to the nearest substrate tie, in um."""
    # Every point is measured because the kit's LU.b check only flags an N+ area that no
    # grown tie region touches, and passes one whose far end lies beyond 20 um.
    nplus, ties = device_regions(layout, cell)
    dbu = layout.dbu
    lines = segments(ties, dbu)
    worst = 0.0
    for polygon in nplus.each():
        worst = max(worst, float(nearest(samples(polygon, dbu, step), lines).max()))
    return worst


def space_margin(layout, cell, layer, tiers):
    """Smallest space beside a wide line minus the space required, in um, or None with the reason."""
    metal = region(layout, cell, layer)
    if metal is None or metal.is_empty():
        return None, "has no metal"
    dbu = layout.dbu
    margin, any_wide = None, False
    for width, run, space in tiers:
        # keep the parts wider than the width, as the kit's deck does
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        any_wide = True

        # Shielding is off because the wide parts coincide with the metal's own edges and would
        # hide every space. A pair found through another shape is farther than that shape, so the
        # smallest space is unchanged.
        pairs = metal.separation_check(
            wide, round((space + SEARCH_UM) / dbu), False, db.Metrics.Euclidian, None,
            round(run / dbu) + 1, None, False)
        distances = [pair.distance() * dbu for pair in pairs.each() if pair.distance() > 0]
        if distances:
            found = min(distances) - space
            margin = found if margin is None else min(margin, found)
    if not any_wide:
        return None, f"has no line wider than {tiers[0][0]:g} um"
    if margin is None:
        return None, (f"has no space within {SEARCH_UM:g} um beside a line wider than {tiers[0][0]:g} um "
                      f"over a run above {tiers[0][1]:g} um")
    return margin, ""


def check_netlist(path, cell):
    """The netlist must exist and define the measured cell."""
    netlist = Path(path)
    if not netlist.is_file():
        raise RuleError(f"no netlist {path}")
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\b", netlist.read_text(errors="replace")):
        raise RuleError(f"{path} has no subcircuit {cell}")
    print(f"layout_rules: {path} holds {cell}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout file (GDS or OASIS)")
    parser.add_argument("cell", help="top cell")
    parser.add_argument("--netlist", help="extracted netlist of the same cell, which must hold its subcircuit")
    args = parser.parse_args(argv)

    # tie the figures to the extracted netlist under judgement
    if args.netlist is not None:
        check_netlist(args.netlist, args.cell)

    print(f"layout_rules: reading {args.gds}, cell {args.cell}", flush=True)
    layout, cell = load(args.gds, args.cell)
    if not any(layout.find_layer(*layer) is not None for _, layer, _ in METALS):
        raise RuleError("the layout has no metal on Metal1 to Metal5 or TopMetal2")

    # measure the tie distance
    print(f"layout_rules: N+ to substrate tie (LU.b, at most {TIE_DISTANCE_UM:g} um), samples every {STEP_UM:g} um", flush=True)
    distance = tie_distance(layout, cell)
    print(f"nplus_tie_um = {distance:.3f}")

    # measure the wide-line spaces
    margins = []
    for name, layer, tiers in METALS:
        margin, reason = space_margin(layout, cell, layer, tiers)
        if margin is None:
            print(f"layout_rules: {name} {reason}, nothing to judge")
            continue
        print(f"space_margin_{name}_um = {margin:.3f}")
        margins.append(margin)
    if margins:
        print(f"space_margin_um = {min(margins):.3f}")
    else:
        print("layout_rules: no layer has a space to judge, so there is no space margin")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        sys.exit(1)
