#!/usr/bin/env python3
"""Kit rule licon.15 of sky130A on drawn cells: npc encloses every poly licon by 0.1 um.

The sign-off's DRC does not report this rule (signoff/pending, drc_licon15), so this check stands
in for it. A poly licon is licon over poly, as in the kit's sky130A.lydrc; one that npc covers
with less than 0.1 um to spare on any side, or not at all, is a violation. Each GDS must hold one
top cell and at least one poly licon, and is read flat.

Prints one line a cell, named CELL/licon.15, and exits 1 on any violation or on a file it cannot
read.
"""

import sys

import klayout.db as db

LICON, POLY, NPC = (66, 44), (66, 20), (95, 20)
ENCLOSURE_UM = 0.1


def violations(path):
    """Top cell's name and the centres, in um, of every short enclosure or uncovered poly licon."""
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]

    def region(spec):
        return db.Region(top.begin_shapes_rec(layout.layer(*spec)))

    poly_licon = region(LICON) & region(POLY)
    if poly_licon.is_empty():
        raise ValueError(f"{path}: no licon over poly in {top.name}")
    npc = region(NPC)
    found = []
    short = npc.enclosing_check(poly_licon, round(ENCLOSURE_UM / layout.dbu), False, db.Metrics.Euclidian)
    for pair in short.each():
        found.append(pair.bbox().center().to_dtype(layout.dbu))
    for polygon in (poly_licon - npc).each():
        found.append(polygon.bbox().center().to_dtype(layout.dbu))
    return top.name, found


def main(paths):
    if not paths:
        print("usage: licon15.py GDS...", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            name, found = violations(path)
        except (RuntimeError, ValueError) as error:
            print(f"{path}: cannot check: {error}")
            failed = True
            continue
        if found:
            places = ", ".join(f"({p.x:g}, {p.y:g})" for p in found[:3])
            more = f" and {len(found) - 3} more" if len(found) > 3 else ""
            print(f"FAIL {name}/licon.15: {len(found)} places with less than {ENCLOSURE_UM} um of npc round a poly licon, at {places}{more}")
            failed = True
        else:
            print(f"PASS {name}/licon.15: npc {ENCLOSURE_UM} um or more round every poly licon")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
