#!/usr/bin/env python3
"""Markdown table: each cell's width, height and area next to the kit's nearest cell (from the kit LEF),
with the typical delay of both from docs/compare.md (held to this build by tests/suites/50_views.py).
Areas and ratios are written as docs/compare.md writes them (char/compare.py area_text, char/liberty.py num),
from the same functions (char/liberty.py area_um2, char/compare.py kit_area)."""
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


def kit_sizes():
    return {k.replace("sg13g2_", "", 1): v for k, v in yk.lef_sizes([KIT_LEF]).items()}


def compare_delays():
    """{cell: 'ours / kit (ratio)'} from the delay column of docs/compare.md."""
    out = {}
    path = os.path.join(yk.ROOT, "docs", "compare.md")
    for line in open(path) if os.path.exists(path) else []:
        w = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(w) == 7 and "/" in w[4]:
            out[w[0]] = w[4]
    return out


def table():
    kit = kit_sizes()
    delays = compare_delays()
    rows = ["| cell | W um | H um | area um2 | kit cell | kit W x H | kit area | area ratio | width ratio "
            "| delay ps ours / kit (ratio) |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for cell in yk.cells():
        layout = kdb.Layout()
        layout.read(os.path.join(yk.GDS_DIR, cell + ".gds"))
        b = layout.top_cell().bbox_per_layer(layout.find_layer(189, 4))
        w, h = b.width() / 1000, b.height() / 1000
        k = NEAREST.get(cell)
        area = LIB.area_um2(cell)
        if k and k in kit:
            kw, kh = kit[k]
            ka = compare.kit_area("sg13g2_" + k)
            rows.append(f"| {cell} | {w:.2f} | {h:.2f} | {compare.area_text(area)} | sg13g2_{k} | {kw:.2f} x {kh:.2f} | "
                        f"{compare.area_text(ka)} | {compare.ratio(area, ka)} | {compare.ratio(w, kw)} | "
                        f"{delays.get(cell, '-')} |")
        else:
            rows.append(f"| {cell} | {w:.2f} | {h:.2f} | {compare.area_text(area)} | - | - | - | - | - | - |")
    return "\n".join(rows)


if __name__ == "__main__":
    print(table())
