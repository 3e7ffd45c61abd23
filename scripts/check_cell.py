#!/usr/bin/env python3
"""Kit LVS (TAP | CELL | TAP against cells/CELL.cdl) for one cell, beside its kit DRC (--no_density) line
of the batch run (scripts/check_cells_drc.py, build/reports/cells_drc.txt).

Writes build/reports/cells/CELL.txt: one line 'CELL drc=<n> <rule:count...> lvs=<result> lvs_s=<t>'.
Cells without devices (TAP, FILL) get a structural check instead of a device match: the kit's LVS run
must still end with its verdict ('Netlists don't match': it pairs no circuit when neither side has a
device), then no device extracted and both rails continuous across the cell.
A kit LVS run that does not end with a verdict (yarqkit.KitRunError) gives 'lvs=failed ... error: <why>'
(the run folder and what is missing); the line is written, dated 1970 (so that the next make runs the
step again), and the script exits 1 with it.
"""
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import yarqkit as yk  # noqa: E402
import assemble  # noqa: E402

import klayout.db as kdb  # noqa: E402


def rails_continuous(gds, cell):
    t = yk.tech()
    layout = kdb.Layout()
    layout.read(gds)
    c = layout.cell(cell)
    m1 = kdb.Region(c.begin_shapes_rec(layout.find_layer(*t["layers"]["Metal1"])))
    w = c.bbox_per_layer(layout.find_layer(*t["layers"]["prBoundary"])).width()
    half = t["rail_width_nm"] // 2
    for yc in (0, t["row_height_nm"]):
        rail = kdb.Region(kdb.Box(0, yc - half, w, yc + half))
        if not (rail - m1).is_empty():
            return False
    return True


def cells_drc_line(cell):
    """'CELL drc=<n> <rule:count...>' of the batch kit DRC (scripts/check_cells_drc.py)."""
    import check_cells_drc
    if os.path.exists(check_cells_drc.REPORT):
        for line in open(check_cells_drc.REPORT):
            if line.split()[:1] == [cell]:
                return line.strip()
    sys.exit(f"check_cell: {check_cells_drc.REPORT}: no line for {cell} (run scripts/check_cells_drc.py)")


def main(cell):
    work = os.path.join(yk.BUILD, "check", cell)
    os.makedirs(work, exist_ok=True)
    assemble.GDS_DIR = yk.GDS_DIR
    gds = assemble.sandwich(cell, work)
    top = "T_" + cell
    drc = cells_drc_line(cell)
    t1 = time.time()
    cdl = yk.sandwich_cdl(cell, os.path.join(work, top + ".cdl"))
    error = None
    try:
        matched, extracted = yk.run_lvs(gds, cdl, top, os.path.join(work, "lvs"),
                                        devices=yk.recipe_kind(cell) == "logic")
    except yk.KitRunError as e:
        error = str(e)
    t2 = time.time()
    if error:
        lvs = "failed"
    elif yk.recipe_kind(cell) == "logic":
        lvs = "match" if matched else "mismatch"
    else:
        devices = sum(1 for l in open(extracted) if l.startswith("M"))
        rails = rails_continuous(os.path.join(yk.GDS_DIR, cell + ".gds"), cell)
        lvs = "structural-ok" if devices == 0 and rails else f"structural-bad(devices={devices},rails={rails})"
    line = f"{drc} lvs={lvs} lvs_s={t2 - t1:.1f}" + (f" error: {error}" if error else "")
    rep = os.path.join(yk.BUILD, "reports", "cells", cell + ".txt")
    os.makedirs(os.path.dirname(rep), exist_ok=True)
    with open(rep, "w") as f:
        f.write(line + "\n")
    print(line)
    if error:
        os.utime(rep, (0, 0))  # dated 1970: the next make runs the step again
        sys.exit(f"check_cell: {cell}: {error}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: check_cell.py CELL")
    main(sys.argv[1])
