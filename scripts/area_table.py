#!/usr/bin/env python3
"""Markdown table: each cell's width, height and area next to the kit's nearest cell (from the kit LEF),
with the typical delay of both from docs/compare.md (held to this build by tests/suites/50_views.py).
Areas and ratios are written as docs/compare.md writes them (char/compare.py area_text, char/liberty.py num),
from the same functions (char/liberty.py area_um2, char/compare.py kit_area). What the table cannot be made
from (a GDS or its prBoundary, the kit LEF or the kit cell, docs/compare.md or a cell's row in it) stops it
with one line naming it (exit 1): no cell is written with a figure left out."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import yarqkit as yk  # noqa: E402
sys.path.insert(0, os.path.join(yk.ROOT, "char"))
import compare  # noqa: E402
import liberty as LIB  # noqa: E402

import klayout.db as kdb  # noqa: E402

KIT_LEF = os.path.join(yk.KIT, "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
# The kit's nearest cell of each of ours, from the one map char/compare.py simulates against, with one
# area-only difference: TAP (simulated beside fill_2) has no kit counterpart in this table.
NEAREST = {ours: kit.replace("sg13g2_", "") for ours, (kit, _) in compare.NEAREST.items()}
NEAREST.update({"TAP": None})


COMPARE = os.path.join(yk.ROOT, "docs", "compare.md")


class TableError(Exception):
    pass


def rel(p):
    return os.path.relpath(p, yk.ROOT)


def kit_sizes():
    if not os.path.isfile(KIT_LEF):
        raise TableError(f"{KIT_LEF} missing (the kit)")
    return {k.replace("sg13g2_", "", 1): v for k, v in yk.lef_sizes([KIT_LEF]).items()}


def compare_delays(path=COMPARE):
    """{cell: 'ours / kit (ratio)' or '-'} from the delay column of docs/compare.md's cell table ('-' where
    the row has no delay pair: a filler, a tie cell). A missing file or one without rows is an error."""
    if not os.path.isfile(path):
        raise TableError(f"{rel(path)} missing (char/compare.py, `make`)")
    out = {}
    for line in open(path):
        w = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("| ") and len(w) == 7 and w[0] != "cell":
            out[w[0]] = w[4] if "/" in w[4] else "-"
    if not out:
        raise TableError(f"{rel(path)}: no cell table (7-column rows)")
    return out


def table(compare_path=COMPARE, gds_dir=None):
    """The README's area table. Raises TableError naming what is missing: a GDS, its prBoundary, the kit
    LEF or a cell of it, docs/compare.md or a row of it."""
    gds_dir = gds_dir or yk.GDS_DIR
    kit = kit_sizes()
    delays = compare_delays(compare_path)
    boundary = yk.tech()["layers"]["prBoundary"]
    rows = ["| cell | W um | H um | area um2 | kit cell | kit W x H | kit area | area ratio | width ratio "
            "| delay ps ours / kit (ratio) |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for cell in yk.cells():
        gds = os.path.join(gds_dir, cell + ".gds")
        if not os.path.isfile(gds):
            raise TableError(f"{rel(gds)} missing (make)")
        layout = kdb.Layout()
        layout.read(gds)
        li = layout.find_layer(*boundary)
        b = layout.top_cell().bbox_per_layer(li) if li is not None else kdb.Box()
        if b.empty():
            raise TableError(f"{rel(gds)}: no prBoundary {boundary[0]}/{boundary[1]} box")
        w, h = b.width() / 1000, b.height() / 1000
        k = NEAREST.get(cell)
        area = LIB.area_um2(cell)
        if k:
            if k not in kit:
                raise TableError(f"{KIT_LEF}: no MACRO sg13g2_{k} (the nearest kit cell of {cell})")
            if cell not in delays:
                raise TableError(f"{rel(compare_path)}: no row for {cell}")
            kw, kh = kit[k]
            ka = compare.kit_area("sg13g2_" + k)
            rows.append(f"| {cell} | {w:.2f} | {h:.2f} | {compare.area_text(area)} | sg13g2_{k} | {kw:.2f} x {kh:.2f} | "
                        f"{compare.area_text(ka)} | {compare.ratio(area, ka)} | {compare.ratio(w, kw)} | "
                        f"{delays[cell]} |")
        else:
            rows.append(f"| {cell} | {w:.2f} | {h:.2f} | {compare.area_text(area)} | - | - | - | - | - | - |")
    return "\n".join(rows)


if __name__ == "__main__":
    try:
        print(table())
    except TableError as e:
        sys.exit(f"area_table: {e}")
