#!/usr/bin/env python3
"""Kit DRC (run_drc.py --no_density) on every cell's TAP | CELL | TAP, all in one run.

  check_cells_drc.py CELL...   -> build/reports/cells_drc.txt, build/check/ALLCELLS/

One line a cell, 'CELL drc=<n> <rule:count...>', then 'ALLCELLS drc=<n> cells=<k> unattributed=<n>
drc_s=<t>'. The sandwiches (assemble.batch) stand BATCH_GAP_NM apart, more than twice the longest reach of
any rule of the deck (LU.a, 20 um), so no rule sees two of them at once. One run instead of one a cell:
the deck's set-up is most of a run on one small cell (the one run on all 42 took 34 s on one core).
A violation belongs to the sandwich under it: by the cell the report puts it in (T_<CELL> or <CELL>) or,
in the top cell, by position (yarqkit.run_drc runs flat, which puts every item in the top cell); one
inside the shared TAP counts for every cell, and one that lies under no sandwich is 'unattributed' and
fails them all. scripts/check_cell.py puts each cell's line beside
its LVS; tests/suites/25_faults.py proves the attribution on a damaged copy.
A kit run that does not end with a verdict (yarqkit.KitRunError: no report, a crash, an unexpected exit, a
report that disagrees with the log) writes one line instead, 'ALLCELLS drc=failed cells=<k> error: <why>',
dated 1970 (so that the next make runs the step again), and the script exits 1 with that line;
tests/suites/20_cells.py fails on it.
"""
import os
import sys
import time
from collections import Counter

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import assemble  # noqa: E402
import yarqkit as yk  # noqa: E402

BATCH_GAP_NM = 50000
TOP = "ALLCELLS"
REPORT = os.path.join(yk.BUILD, "reports", "cells_drc.txt")


def attribute(report, boxes):
    """({CELL: Counter rule -> items}, unattributed items) of a kit DRC report on the batch layout."""
    import klayout.db as kdb
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    db.load(report)
    per = {c: Counter() for c in boxes}
    lost = 0
    for item in db.each_item():
        rule = db.category_by_id(item.category_id()).name()
        where = db.cell_by_id(item.cell_id()).name()
        if where.startswith("T_") and where[2:] in boxes:
            per[where[2:]][rule] += 1
            continue
        if where == "TAP":
            for c in per:
                per[c][rule] += 1
            continue
        if where in boxes:
            per[where][rule] += 1
            continue
        box = kdb.DBox()
        for v in item.each_value():
            for kind in ("box", "polygon", "edge", "edge_pair", "path"):
                if getattr(v, "is_" + kind)():
                    box += getattr(v, kind)().bbox()
        hit = [c for c, (x0, y0, x1, y1) in boxes.items() if where == TOP and not box.empty()
               and box.left * 1000 < x1 and box.right * 1000 > x0 and box.bottom * 1000 < y1 and box.top * 1000 > y0]
        if hit:
            for c in hit:
                per[c][rule] += 1
        else:
            lost += 1
    return per, lost


def main(cells):
    work = os.path.join(yk.BUILD, "check", TOP)
    os.makedirs(work, exist_ok=True)
    assemble.GDS_DIR = yk.GDS_DIR
    gds = os.path.join(work, TOP + ".gds")
    boxes = assemble.batch(cells, gds, BATCH_GAP_NM)
    t0 = time.time()
    # one kit run of about a minute and a half: say so before it starts (the per-cell lines come after)
    print(f"check_cells_drc: kit DRC on {len(cells)} TAP|cell|TAP groups in one layout ({gds})", flush=True)
    try:
        yk.run_drc(gds, TOP, os.path.join(work, "drc"))
    except yk.KitRunError as e:
        write([f"{TOP} drc=failed cells={len(cells)} error: {e}"])
        os.utime(REPORT, (0, 0))  # dated 1970: the next make runs the step again
        sys.exit(f"check_cells_drc: {e}")
    dt = time.time() - t0
    per, lost = attribute(os.path.join(work, "drc", f"{TOP}_{TOP}_full.lyrdb"), boxes)
    lines = []
    for c in cells:
        rules = " ".join(f"{k}:{v}" for k, v in sorted(per[c].items()))
        lines.append(f"{c} drc={sum(per[c].values()) + lost} {rules}".rstrip())
    total = sum(sum(v.values()) for v in per.values()) + lost
    lines.append(f"{TOP} drc={total} cells={len(cells)} unattributed={lost} drc_s={dt:.1f}")
    write(lines)
    print(lines[-1])


def write(lines):
    os.makedirs(os.path.dirname(REPORT), exist_ok=True)
    with open(REPORT + ".tmp", "w") as f:
        f.write("\n".join(lines) + "\n")
    os.replace(REPORT + ".tmp", REPORT)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: check_cells_drc.py CELL...")
    main(sys.argv[1:])
