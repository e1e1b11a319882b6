#!/usr/bin/env python3
"""The project's own measurement of the kit's wide-metal spacing rules

Each rule asks for a space beside a line wider than a width, where the two face each other over a
run longer than a length (the kit's rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR, which the product
specification asks the project to measure itself). The wide part of a layer is what survives an
opening by half that width. Every edge of the layer that faces an edge of a wide part closer than
the space, over a projected run longer than the length, is a miss. No edge shields another: an
edge of the layer that lies on the wide part's own edge must not hide the space beyond it.

    python3 layout/metal_space.py build/gds/reference.gds ...   prints each miss, exits 1 on any
"""

import sys
from pathlib import Path

import klayout.db as db

# layer: GDS layer and datatype
LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

# rule, layer, width the line must exceed, run it must exceed, least space (um)
RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)] + [
    (f"M{n}.{rule}", f"Metal{n}", width, run, space)
    for n in range(2, 6) for rule, width, run, space in [("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.60)]
] + [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]


def layer_region(layout, cell, layer):
    """Every shape of a layer under the cell, flat and merged."""
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def rule_misses(metal, dbu, width, run, space):
    """Spaces below the rule's between a layer's wide part and the layer, as (x, y, space) in um."""
    half = int(round(width / 2 / dbu))
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(wide, int(round(space / dbu)), False, db.Metrics.Euclidian, None,
                                   int(round(run / dbu)) + 1, None, False)
    found = {}
    for pair in pairs.each():
        centre = pair.bbox().center()
        key = (centre.x, centre.y)
        found[key] = min(found.get(key, pair.distance()), pair.distance())
    return sorted((x * dbu, y * dbu, d * dbu) for (x, y), d in found.items())


def misses(path):
    """Every miss of the top cell of a GDS file, as (rule, x, y, space) in um."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    regions = {layer: layer_region(layout, top, layer) for layer in LAYERS}
    found = []
    for rule, layer, width, run, space in RULES:
        for x, y, distance in rule_misses(regions[layer], layout.dbu, width, run, space):
            found.append((rule, round(x, 3), round(y, 3), round(distance, 3)))
    return found


def main(paths):
    if not paths:
        raise SystemExit(__doc__)
    status = 0
    for path in map(Path, paths):
        if not path.is_file():
            print(f"metal_space: {path}: no such file")
            status = 1
            continue
        found = misses(path)
        print(f"metal_space: {path.name}: {len(found)} misses of {len(RULES)} rules")
        for rule, x, y, distance in found:
            print(f"metal_space: {path.name}: {rule}: space {distance:.3f} um at ({x}, {y})")
        status |= bool(found)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
