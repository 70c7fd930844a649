#!/usr/bin/env python3
"""Own measurement of the SG13G2 rules LU.b and the wide-metal spacing on a GDS."""

import argparse
import math
import os
import sys

import klayout.db as db

# SG13G2 layers (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_REACH = 20.0
DISC_POINTS = 512

# worst space searched up to this many times the limit
SEARCH_FACTOR = 10

# name, metal, line wider than, run above, least space (um)
SPACING_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def load(path, cell_name):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read it ({error})") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise LayoutError(f"{path}: several top cells ({names}), name one with --cell")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def report(name, worst, count, note=""):
    worst_text = worst if isinstance(worst, str) else f"{worst:.3f}"
    text = f"{name} worst_um={worst_text} violations={count}"
    return f"{text} ({note})" if note else text


def reach(ties, radius):
    # Size with cut corners and put a disc on every vertex, which gives the area within the
    # radius. The discs are drawn inside the circle, so the reach errs short by under 1 nm at
    # 20 um and never long. Octagon sizing would reach up to 8 % too far off the axes.
    disc = db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / DISC_POINTS)),
                                int(radius * math.sin(2 * math.pi * k / DISC_POINTS)))
                       for k in range(DISC_POINTS)])
    corners = db.Region()
    for polygon in ties.each():
        for edge in polygon.each_edge():
            corners.insert(disc.moved(edge.p1.x, edge.p1.y))
    return ties.sized(radius, 0) + corners


def least_radius(n_plus, grow, near, far):
    far = max(int(far), near + 1)
    while not (n_plus - grow(far)).is_empty():
        near, far = far, 2 * far
    while far - near > 1:
        middle = (near + far) // 2
        if (n_plus - grow(middle)).is_empty():
            far = middle
        else:
            near = middle
    return far


def latch_up(layout, cell):
    dbu = layout.dbu

    # PWell, N+ and ties as the kit derives them
    extent = db.Region(cell.bbox())
    digisub = shapes(layout, cell, DIGISUB)
    digisub_outline = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    pwell = (extent - shapes(layout, cell, PWELL_BLOCK) - shapes(layout, cell, NWELL)
             - digisub_outline)
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    n_plus = (activ - psd - shapes(layout, cell, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell

    if n_plus.is_empty():
        return report("LU.b", "none", 0, "no N+ area outside NWell"), 0
    if ties.is_empty():
        count = n_plus.count()
        return report("LU.b", "inf", count, "no substrate tie"), count

    # Square and cut-corner sizing bound the distance cheaply, and the exact reach then
    # settles it. Where the nearest tie is straight across, the bounds already agree.
    box = n_plus.bbox() + ties.bbox()
    start = math.hypot(box.width(), box.height())
    lower = least_radius(n_plus, lambda radius: ties.sized(radius, 2), 0, start)
    upper = least_radius(n_plus, lambda radius: ties.sized(radius, 0), lower - 1, start)
    worst = least_radius(n_plus, lambda radius: reach(ties, radius), lower - 1, upper)

    limit = round(TIE_REACH / dbu)
    count = 0
    if worst > limit:
        count = n_plus.overlapping(n_plus - reach(ties, limit)).count()
    return report("LU.b", worst * dbu, count), count


def spaces(metal, wide, distance, run):
    # Check metal against itself so that every line shields, then keep the pairs in which one
    # side runs along a wide part. A two-layer check of metal against its wide part loses the
    # pair between two wide lines, since the coincident edges shield it.
    wide_edges = wide.edges()
    found = []
    pairs = metal.space_check(distance, metrics=db.Metrics.Projection, min_projection=run + 1)
    for pair in pairs.interacting(wide).each():
        beside = [(db.Edges(edge) & wide_edges).merged() for edge in (pair.first, pair.second)]
        if any(part.length() > run for side in beside for part in side.each()):
            found.append(pair.distance())
    return found


def wide_spacing(layout, cell, rule):
    name, metal_name, width, run, space = rule
    dbu = layout.dbu
    metal = shapes(layout, cell, METALS[metal_name])
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return report(name, "none", 0, f"no {metal_name} line wider than {width:g} um"), 0

    run_dbu = round(run / dbu)
    limit = round(space / dbu)
    nearby = spaces(metal, wide, SEARCH_FACTOR * limit, run_dbu)
    count = len(spaces(metal, wide, limit, run_dbu))
    if not nearby:
        note = f"no space under {SEARCH_FACTOR * space:g} um beside a wide line"
        return report(name, "none", 0, note), 0
    return report(name, min(nearby) * dbu, count), count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    args = parser.parse_args()
    try:
        layout, cell = load(args.gds, args.cell)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    results = [latch_up(layout, cell)]
    results += [wide_spacing(layout, cell, rule) for rule in SPACING_RULES]
    total = sum(count for _, count in results)
    for text, _ in results:
        print(text)
    print(f"total violations={total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
