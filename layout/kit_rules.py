#!/usr/bin/env python3
"""Measure the latch-up tie distance (LU.b) and the wide-metal spacing of an SG13G2 GDS."""
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# Layer numbers are those of the kit's KLayout technology (Activ.drawing 1/0,
# pSD.drawing 14/0, nSD.block 7/21, NWell.drawing 31/0, PWell.block 46/21).
# N+ active and the substrate tie are derived as in the kit's DRC deck. The
# p-well is the cell extent less NWell and PWell.block, N+ is Activ less pSD
# and nSD.block inside it, and a tie (ptap) is Activ under pSD inside it.
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LUB_LIMIT_UM = 20.0

# (rule, layer name, GDS layer, width above, space, run above), all in um
WIDE_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.3, 0.22, 1.0),
    ("M1.f", "Metal1", (8, 0), 10.0, 0.6, 10.0),
]
for name, layer in (("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)), ("Metal5", (67, 0))):
    WIDE_RULES.append(("Mn.e", name, layer, 0.39, 0.24, 1.0))
    WIDE_RULES.append(("Mn.f", name, layer, 10.0, 0.6, 10.0))
WIDE_RULES.append(("TM2.bR", "TopMetal2", (134, 0), 5.0, 5.0, 50.0))

# The disk is a 128-gon with its vertices on the circle, so a point counted as
# covered is never farther than the radius (at most 0.03 % pessimistic).
DISK_SIDES = 128


class LayoutError(Exception):
    pass


def load(gds, top_name):
    path = Path(gds)
    if not path.is_file():
        raise LayoutError(f"GDS not found: {gds}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {gds}: {error}") from error

    if top_name is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LayoutError(f"{gds} has top cells {names}, pick one with --top")
        return layout, tops[0]
    cell = layout.cell(top_name)
    if cell is None:
        raise LayoutError(f"cell {top_name} is not in {gds}")
    return layout, cell


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def disk(radius):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                 round(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
        for k in range(DISK_SIDES)
    ])


def reach(ties, radius):
    return ties.minkowski_sum(disk(radius)).merged() if radius > 0 else ties


def um_box(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def latchup(layout, cell):
    dbu = layout.dbu
    activ = flat(layout, cell, ACTIV)
    if activ.is_empty():
        raise LayoutError(f"no Activ {ACTIV[0]}/{ACTIV[1]} in {cell.name}, so LU.b has nothing to measure")
    psd = flat(layout, cell, PSD)

    # Kit derivations: pwell, nact_fet and ptap
    pwell = db.Region(cell.bbox()) - flat(layout, cell, NWELL) - flat(layout, cell, PWELL_BLOCK)
    nplus = (activ - (psd + flat(layout, cell, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell

    figures = {"lub_nplus_area_um2": nplus.area() * dbu * dbu, "lub_tie_count": ties.count()}
    if nplus.is_empty():
        return figures | {"lub_max_distance_um": 0.0, "lub_violations": 0}, []
    if ties.is_empty():
        lines = [f"LU.b  N+ {um_box(p.bbox(), dbu)} has no substrate tie at all" for p in nplus.each()]
        return figures | {"lub_max_distance_um": math.inf, "lub_violations": nplus.count()}, lines

    limit = round(LUB_LIMIT_UM / dbu)
    beyond = nplus - reach(ties, limit)
    far = nplus.interacting(beyond)

    # Bisect the farthest distance to one database unit
    low, high = 0, limit
    while not (nplus - reach(ties, high)).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle

    lines = []
    for island in far.each():
        outside = beyond & db.Region(island)
        lines.append(f"LU.b  N+ {um_box(island.bbox(), dbu)} has {outside.area() * dbu * dbu:.3f} um2 "
                     f"farther than {LUB_LIMIT_UM:g} um from a tie, within {um_box(outside.bbox(), dbu)}")
    return figures | {"lub_max_distance_um": high * dbu, "lub_violations": far.count()}, lines


def run_along(edge, wide_edges, band):
    if edge.dx() == 0 or edge.dy() == 0:
        return (db.Edges(edge) & wide_edges).length()

    # Sizing puts diagonal wide edges off the grid, so match those within 2 dbu
    return db.Edges(edge).inside_part(band).length()


def wide_spacing(layout, cell):
    dbu = layout.dbu
    metals = {layer: flat(layout, cell, layer) for _, _, layer, _, _, _ in WIDE_RULES}
    if metals[(8, 0)].is_empty():
        raise LayoutError(f"no Metal1 8/0 in {cell.name}, so the wide-metal rules have nothing to measure")

    lines = []
    for rule, name, layer, width, space, run in WIDE_RULES:
        metal = metals[layer]
        if metal.is_empty():
            continue
        half = round(width / dbu / 2)
        wide = metal.sized(-half).sized(half)
        run_min = round(run / dbu) + 1

        # Check every space and keep those that run along a wide part. A separation
        # check of metal against its own wide part misses two wide lines, because
        # each wide edge is shielded by the metal edge lying on it.
        wide_edges = wide.edges()
        band = wide.sized(2)
        pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None, run_min, None)
        for pair in pairs.interacting(band).each():
            along = max(run_along(edge, wide_edges, band) for edge in (pair.first, pair.second))
            if along >= run_min:
                lines.append(f"{rule:6s} {name} space {pair.distance() * dbu:.3f} um < {space:g} um "
                             f"at {um_box(pair.bbox(), dbu)}")
    return {"wide_space_violations": len(lines)}, lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    args = parser.parse_args()

    try:
        layout, cell = load(args.gds, args.top)
        lub_figures, lub_lines = latchup(layout, cell)
        wide_figures, wide_lines = wide_spacing(layout, cell)
    except LayoutError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    for name, value in (lub_figures | wide_figures).items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    for line in lub_lines + wide_lines:
        print(line)

    broken = lub_figures["lub_violations"] + wide_figures["wide_space_violations"]
    print(f"kit rules on {cell.name}: " + ("FAIL" if broken else "pass"))
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
