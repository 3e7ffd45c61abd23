#!/usr/bin/env python3
"""XOR of Activ, GatPoly and Metal1 between each of our cells and every kit cell (sg13g2_stdcell).

A cell is 'equal' to a kit cell when all three XORs are empty, with both placed at their origin,
also tried mirrored in x (a renamed or flipped copy would show). Prints one line per cell:
'CELL equal=<kit cells or -> nearest=<kit cell> xor_ratio=<XOR area / union area of the nearest>'.
Stops with an error naming what is missing when a cell's GDS or the kit's GDS is missing, the kit's GDS
holds no sg13g2_ cell, or a cell has no shape on the three layers (nothing to compare).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import yarqkit as yk  # noqa: E402

import klayout.db as kdb  # noqa: E402

LAYERS = [(1, 0), (5, 0), (8, 0)]  # Activ, GatPoly, Metal1


def regions(layout, cell):
    out = []
    for l, d in LAYERS:
        li = layout.find_layer(l, d)
        out.append(kdb.Region(cell.begin_shapes_rec(li)).merged() if li is not None else kdb.Region())
    return out


def compare(ours, kit, width):
    best = None
    for flip in (False, True):
        xor_area = union_area = 0
        for a, b in zip(ours, kit):
            a2 = a.transformed(kdb.Trans(kdb.Trans.M90, kdb.Vector(width, 0))) if flip else a
            xor_area += (a2 ^ b).area()
            union_area += (a2 | b).area()
        ratio = xor_area / union_area if union_area else 0.0
        best = ratio if best is None else min(best, ratio)
    return best


def main(cells, kit_gds=yk.KIT_GDS):
    for p in list(cells) + [kit_gds]:
        if not os.path.isfile(p):
            raise RuntimeError(f"xor_kit: {p}: missing")
    kit = kdb.Layout()
    kit.read(kit_gds)
    kit_cells = [(c.name, regions(kit, c)) for c in kit.each_cell() if c.name.startswith("sg13g2_")]
    if not kit_cells:
        raise RuntimeError(f"xor_kit: {kit_gds}: no sg13g2_ cell")
    lines = []
    for path in cells:
        layout = kdb.Layout()
        layout.read(path)
        cell = layout.top_cell()
        bnd = layout.find_layer(*yk.tech()["layers"]["prBoundary"])
        width = cell.bbox_per_layer(bnd).width() if bnd is not None else cell.bbox().width()
        ours = regions(layout, cell)
        if all(r.is_empty() for r in ours):
            raise RuntimeError(f"xor_kit: {path}: no Activ, GatPoly or Metal1 shape to compare")
        scored = sorted((compare(ours, k, width), name) for name, k in kit_cells)
        equal = [n for r, n in scored if r == 0.0]
        lines.append(f"{cell.name} equal={','.join(equal) or '-'} nearest={scored[0][1]} xor_ratio={scored[0][0]:.3f}")
    return lines


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: xor_kit.py CELL.gds...")
    try:
        for line in main(sys.argv[1:]):
            print(line)
    except RuntimeError as e:
        sys.exit(str(e))
