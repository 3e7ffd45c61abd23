#!/usr/bin/env python3
"""Markdown table: each cell's width, height and area next to the kit's nearest cell (from the kit LEF),
with the typical delay of both from docs/compare.md (held to this build by tests/suites/50_views.py)."""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import yarqkit as yk  # noqa: E402

import klayout.db as kdb  # noqa: E402

KIT_LEF = os.path.join(yk.KIT, "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
NEAREST = {
    "INV_X1": "inv_1", "INV_X2": "inv_2", "INV_X4": "inv_4", "BUF_X2": "buf_2", "BUF_X4": "buf_4",
    "TIEHI": "tiehi", "TIELO": "tielo", "FILL1": "fill_1", "FILL2": "fill_2", "FILL4": "fill_4",
    "NAND2_X1": "nand2_1", "NOR2_X1": "nor2_1", "NAND3_X1": "nand3_1", "AND2_X1": "and2_1",
    "TAP": None,
    "XNOR2_X1": "xnor2_1", "XNOR2_X2": "xnor2_1", "CMPENC_X1": "xnor2_1", "CMPMRG_X1": "a21o_1",
    "CMPMRGN_X1": "a21oi_1", "AND3_X1": "and3_1", "AND4_X1": "and4_1",
    "MX2_X1": "mux2_1", "NAND2_X2": "nand2_2", "NOR2_X2": "nor2_2",
    "INV_X8": "inv_8", "BUF_X8": "buf_8", "XOR2_X1": "xor2_1",
}


def kit_sizes():
    sizes, name = {}, None
    for line in open(KIT_LEF):
        m = re.match(r"\s*MACRO\s+sg13g2_(\S+)", line)
        if m:
            name = m.group(1)
        m = re.match(r"\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", line)
        if m and name:
            sizes[name] = (float(m.group(1)), float(m.group(2)))
    return sizes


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
        if k and k in kit:
            kw, kh = kit[k]
            rows.append(f"| {cell} | {w:.2f} | {h:.2f} | {w * h:.3f} | sg13g2_{k} | {kw:.2f} x {kh:.2f} | "
                        f"{kw * kh:.3f} | {w * h / (kw * kh):.3f} | {w / kw:.2f} | {delays.get(cell, '-')} |")
        else:
            rows.append(f"| {cell} | {w:.2f} | {h:.2f} | {w * h:.3f} | - | - | - | - | - | - |")
    return "\n".join(rows)


if __name__ == "__main__":
    print(table())
