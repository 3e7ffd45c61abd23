#!/usr/bin/env python3
"""Place generated cells in a test frame for the kit's DRC/LVS (layout assembly only).

  assemble.py sandwich CELL OUTDIR        -> OUTDIR/T_CELL.gds  : TAP | CELL | TAP
  assemble.py array OUT.gds CELL...       -> two rows, second mirrored, every pair of cells abutting
  batch() (scripts/check_cells_drc.py)   -> every cell's TAP | CELL | TAP in one layout, set apart
Cells are read from build/gds/<CELL>.gds; the frame holds references, not copies of shapes.
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import yarqkit as yk  # noqa: E402

GDS_DIR = yk.GDS_DIR


def tech_number(key):
    value = yk.tech().get(key)
    if not isinstance(value, int):
        sys.exit(f"assemble: tech/yarq.tech: no number {key}")
    return value


def load(layout, name):
    path = os.path.join(GDS_DIR, name + ".gds")
    if not os.path.exists(path):
        sys.exit(f"assemble: {path}: missing, run make first")
    layout.read(path)
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"assemble: {path}: has no top cell named {name}")
    return cell


def width(cell, layout):
    bnd = layout.find_layer(*yk.tech()["layers"]["prBoundary"])
    return cell.bbox_per_layer(bnd).width()


def place_row(top, layout, names, y, mirrored, height):
    x = 0
    for name in names:
        cell = layout.cell(name)
        w = width(cell, layout)
        if mirrored:  # flip about the row's top edge: VDD rails of both rows meet
            t = db.Trans(db.Trans.M0, db.Vector(x, y + 2 * height))
        else:
            t = db.Trans(db.Vector(x, y))
        top.insert(db.CellInstArray(cell.cell_index(), t))
        x += w
    return x


def sandwich(cell_name, outdir):
    layout = db.Layout()
    layout.dbu = 0.001
    for n in {"TAP", cell_name}:
        load(layout, n)
    top = layout.create_cell("T_" + cell_name)
    place_row(top, layout, ["TAP", cell_name, "TAP"], 0, False, tech_number("row_height_nm"))
    out = os.path.join(outdir, "T_" + cell_name + ".gds")
    layout.write(out)
    return out


def batch(cells, out, gap_nm, per_row=1):
    """Every cell's TAP | CELL | TAP (cells T_<CELL>, as sandwich() makes them) in one layout, top cell
    named after out, gap_nm apart in both directions, per_row groups a row (default one: QA deck v1 runs
    on the same layout, and two groups side by side in a row are a rail gap to its rail_width rule).
    Returns {CELL: its sandwich's box in nm}."""
    layout = db.Layout()
    layout.dbu = 0.001
    for n in set(cells) | {"TAP"}:
        load(layout, n)
    top = layout.create_cell(os.path.splitext(os.path.basename(out))[0])
    h = tech_number("row_height_nm")
    boxes, x, y = {}, 0, 0
    for k, name in enumerate(cells):
        if k and k % per_row == 0:
            x, y = 0, y + h + gap_nm
        frame = layout.create_cell("T_" + name)
        w = place_row(frame, layout, ["TAP", name, "TAP"], 0, False, h)
        top.insert(db.CellInstArray(frame.cell_index(), db.Trans(db.Vector(x, y))))
        boxes[name] = (x, y, x + w, y + h)
        x += w + gap_nm
    layout.write(out)
    return boxes


def pair_sequence(cells):
    """A row in which every ordered pair (a, b), a == b included, abuts once."""
    seq = []
    for a in cells:
        for b in cells:
            seq += [a, b]
    return seq


def array(out, cells, row_height=3360, tap_every=None):
    layout = db.Layout()
    layout.dbu = 0.001
    for n in set(cells) | {"TAP"}:
        load(layout, n)
    top = layout.create_cell(os.path.splitext(os.path.basename(out))[0])
    logic = [c for c in cells if c != "TAP"]
    seq = pair_sequence(logic)
    # TAPs at both ends and whenever the next cell would take the row past the template's maximum
    # TAP pitch (tap_max_pitch_nm, tech/yarq.tech); TAP beside TAP once.
    max_pitch = tech_number("tap_max_pitch_nm")
    tap_w = width(layout.cell("TAP"), layout)
    row = ["TAP", "TAP"]
    since_tap = 0
    for c in seq:
        w = width(layout.cell(c), layout)
        if tap_w + since_tap + w > max_pitch:
            row.append("TAP")
            since_tap = 0
        row.append(c)
        since_tap += w
    row.append("TAP")
    place_row(top, layout, row, 0, False, row_height)
    place_row(top, layout, row, 0, True, row_height)
    layout.write(out)


if __name__ == "__main__":
    if len(sys.argv) >= 4 and sys.argv[1] == "sandwich":
        print(sandwich(sys.argv[2], sys.argv[3]))
    elif len(sys.argv) >= 4 and sys.argv[1] == "array":
        array(sys.argv[2], sys.argv[3:])
    else:
        sys.exit(__doc__)
