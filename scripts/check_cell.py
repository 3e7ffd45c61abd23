#!/usr/bin/env python3
"""Kit DRC (TAP | CELL | TAP, --no_density) and LVS (against cells/CELL.cdl) for one cell.

Writes build/reports/cells/CELL.txt: one line 'CELL drc=<n> <rule:count...> lvs=<result> drc_s=<t> lvs_s=<t>'.
Cells without devices (TAP, FILL) get a structural check instead of a device match:
no device extracted and both rails continuous across the cell.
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


def main(cell):
    work = os.path.join(yk.BUILD, "check", cell)
    os.makedirs(work, exist_ok=True)
    assemble.GDS_DIR = yk.GDS_DIR
    gds = assemble.sandwich(cell, work)
    top = "T_" + cell
    t0 = time.time()
    counts = yk.run_drc(gds, top, os.path.join(work, "drc"))
    t1 = time.time()
    cdl = yk.sandwich_cdl(cell, os.path.join(work, top + ".cdl"))
    matched, extracted = yk.run_lvs(gds, cdl, top, os.path.join(work, "lvs"))
    t2 = time.time()
    if yk.recipe_kind(cell) == "logic":
        lvs = "match" if matched else "mismatch"
    else:
        devices = sum(1 for l in open(extracted) if l.startswith("M")) if extracted else -1
        rails = rails_continuous(os.path.join(yk.GDS_DIR, cell + ".gds"), cell)
        lvs = "structural-ok" if devices == 0 and rails else f"structural-bad(devices={devices},rails={rails})"
    rules = " ".join(f"{k}:{v}" for k, v in sorted(counts.items()))
    line = f"{cell} drc={sum(counts.values())} {rules} lvs={lvs} drc_s={t1 - t0:.1f} lvs_s={t2 - t1:.1f}".replace("  ", " ")
    os.makedirs(os.path.join(yk.BUILD, "reports", "cells"), exist_ok=True)
    with open(os.path.join(yk.BUILD, "reports", "cells", cell + ".txt"), "w") as f:
        f.write(line + "\n")
    print(line)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: check_cell.py CELL")
    main(sys.argv[1])
