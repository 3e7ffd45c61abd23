#!/usr/bin/env python3
"""The all-pairs abutment array (scripts/abut_array.py, checked by scripts/check_abut.py in `make`):
- abut_array_drc_zero: the kit's full DRC (--no_density) reports 0 on every chunk of the array;
- abut_array_coverage: every ordered pair of (cell, orientation) side by side in both row kinds and every
  (upper, lower, site offset) across both shared rails is in it (counted from the placements);
- planted_abut_side: a copy of NAND2_X1 whose pSD stops 0.10 um short of its left edge (template: on
  the edge) fails the kit DRC beside its neighbours in R0 and MY;
- planted_abut_rail_alone_clean / planted_abut_rail: a copy of FILL4 with a poly bar 0.06 um below its
  top edge is clean between two TAPs but fails under its mirror across the shared VDD rail (Gat.b).
The planted arrays are small (a few cells) and use the same placements as the array.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import abut_array  # noqa: E402
import yarqkit as yk  # noqa: E402

import klayout.db as kdb  # noqa: E402

say = yk.say
WORK = os.path.join(yk.BUILD, "test_abut")
REPORT = os.path.join(yk.BUILD, "reports", "abut.txt")


def fields(line):
    return dict(w.split("=", 1) for w in line.split() if "=" in w)


def report_checks():
    if not os.path.exists(REPORT):
        say(False, "abut_array_drc_zero", f"{REPORT} missing (run make)")
        say(False, "abut_array_coverage", f"{REPORT} missing (run make)")
        return
    lines = open(REPORT).read().splitlines()
    f = fields(lines[0])
    say(f.get("drc") == "0", "abut_array_drc_zero", " | ".join(lines[:6]))
    cov = [f.get(k, "0/1") for k in ("side_pairs", "rail_triples_vdd", "rail_triples_vss")]
    full = all(a == b and int(a) > 0 for a, b in (c.split("/") for c in cov))
    say(full, "abut_array_coverage", f"side {cov[0]}, VDD {cov[1]}, VSS {cov[2]}")
    print(f"  {lines[0]}")


def layout_with(cells, damage):
    """A layout holding cells (from build/gds); damage(layout, cell, layers) edits one cell in place."""
    t = yk.tech()
    ly = kdb.Layout()
    ly.dbu = 0.001
    for c in cells:
        ly.read(os.path.join(yk.GDS_DIR, c + ".gds"))
    damage(ly, t)
    return ly, t


def place_rows(ly, t, rows, name, out):
    """rows: [(flipped, [(cell, orient)...])] stacked from y = 0; written to out; returns out."""
    site, h = t["site_width_nm"], t["row_height_nm"]
    bnd = ly.find_layer(*t["layers"]["prBoundary"])
    top = ly.create_cell(name)
    for k, (_, items) in enumerate(rows):
        x = 0
        for cell, orient in items:
            c = ly.cell(cell)
            w = c.bbox_per_layer(bnd).width()
            top.insert(kdb.CellInstArray(c.cell_index(), abut_array.placement(orient, x, k * h, w, h)))
            x += w
    opt = kdb.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    ly.write(out, opt)
    return out


def drc_total(gds, top):
    counts = yk.run_drc(gds, top, os.path.join(WORK, top))
    return sum(counts.values()), counts


def planted_side():
    def damage(ly, t):
        c = ly.cell("NAND2_X1")
        li = ly.find_layer(*t["layers"]["pSD"])
        region = kdb.Region(c.shapes(li)) - kdb.Region(kdb.Box(-1000, -1000, 100, 10000))
        c.shapes(li).clear()
        c.shapes(li).insert(region)
    ly, t = layout_with(["TAP", "NAND2_X1", "INV_X1"], damage)
    row = [("TAP", "R0"), ("INV_X1", "R0"), ("NAND2_X1", "R0"), ("INV_X1", "MY"), ("NAND2_X1", "MY"), ("TAP", "R0")]
    gds = place_rows(ly, t, [(False, row)], "PLANT_SIDE", os.path.join(WORK, "PLANT_SIDE.gds"))
    n, counts = drc_total(gds, "PLANT_SIDE")
    say(n > 0, "planted_abut_side", f"pSD pulled 0.10 um in from NAND2_X1's left edge: kit DRC {dict(counts)}")
    print(f"  planted side: {dict(counts)}")


def planted_rail():
    def damage(ly, t):
        c = ly.cell("FILL4")
        h = t["row_height_nm"]
        c.shapes(ly.layer(*t["layers"]["GatPoly"])).insert(kdb.Box(600, h - 60 - 130, 1320, h - 60))
    ly, t = layout_with(["TAP", "FILL4"], damage)
    alone = place_rows(ly, t, [(False, [("TAP", "R0"), ("FILL4", "R0"), ("TAP", "R0")])], "PLANT_RAIL_ALONE",
                       os.path.join(WORK, "PLANT_RAIL_ALONE.gds"))
    n0, c0 = drc_total(alone, "PLANT_RAIL_ALONE")
    say(n0 == 0, "planted_abut_rail_alone_clean", f"the damaged FILL4 alone between TAPs: kit DRC {dict(c0)}")
    ly, t = layout_with(["TAP", "FILL4"], damage)
    rows = [(False, [("TAP", "R0"), ("FILL4", "R0"), ("TAP", "R0")]),
            (True, [("TAP", "MX"), ("FILL4", "MX"), ("TAP", "MX")])]
    gds = place_rows(ly, t, rows, "PLANT_RAIL", os.path.join(WORK, "PLANT_RAIL.gds"))
    n, counts = drc_total(gds, "PLANT_RAIL")
    say(n > 0 and any(re.match(r"Gat\.b", k) for k in counts), "planted_abut_rail",
        f"poly bar 0.06 um under FILL4's top edge, mirrored row above: kit DRC {dict(counts)}")
    print(f"  planted rail: alone {dict(c0)}, across the rail {dict(counts)}")


if __name__ == "__main__":
    os.makedirs(WORK, exist_ok=True)
    report_checks()
    planted_side()
    planted_rail()
