#!/usr/bin/env python3
"""One-page datasheets: docs/datasheets/<CELL>.md and a KLayout picture docs/datasheets/img/<CELL>.png.

  datasheet.py TYP.json SLOW.json FAST.json OUTDIR [CELL...]

Content: function, pins and capacitances, area, each output's max_capacitance (the Liberty's, from the
slow corner) and what it means, leakage per input state, the first arc's cell_rise / cell_fall at the
typical corner (7x7 subset: 3 slews x 4 loads) and one point at every corner. Measured numbers with the
Liberty's 4 significant digits (char/liberty.py num), constants exact.
"""
import json
import os
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "char"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import cellinfo as ci  # noqa: E402
import liberty as LIB  # noqa: E402
import yarqkit as yk  # noqa: E402

LIMIT_CORNER = LIB.LIMIT_CORNER  # the corner the Liberty's max_capacitance comes from

COLORS = {(1, 0): 0x00cc66, (5, 0): 0xff3333, (6, 0): 0x000000, (8, 0): 0x3366ff, (8, 2): 0x3366ff,
          (31, 0): 0xcccc00, (14, 0): 0xff9900, (189, 4): 0x888888}


def render(cell, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(os.path.join(ROOT, "build", "gds", cell + ".gds"))
    view.max_hier()
    ly = view.cellview(0).layout()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        key = (info.layer, info.datatype)
        if key not in COLORS or key == (8, 2):
            continue
        p = lay.LayerPropertiesNode()
        p.source = f"{info.layer}/{info.datatype}@1"
        p.fill_color = p.frame_color = COLORS[key]
        p.dither_pattern = 1 if key in ((8, 0), (6, 0)) else 5
        p.transparent = key in ((31, 0), (14, 0), (189, 4))
        view.insert_layer(view.end_layers(), p)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    bb = ly.top_cell().dbbox()
    w = 60 * bb.width()
    tmp = png + ".tmp.png"
    view.save_image(tmp, int(w) + 20, int(60 * bb.height()) + 20)
    os.chmod(tmp, 0o644)
    os.replace(tmp, png)


def sheet(cell, corners):
    c = ci.load(cell)
    typ = corners["typ_1p20V_25C"]
    d = typ["cells"][cell]
    area = LIB.area_um2(cell)
    o = [f"# {cell}\n\n"]
    kind = {"tap": "Well and substrate tap (no logic).", "fill": "Filler: rails, NWell and pSD only (no logic)."}
    if c.kind != "logic":
        o.append(kind.get(c.kind, c.kind) + "\n\n")
    for out in c.outputs:
        o.append(f"Function: `{out} = {c.functions[out]}`\n\n")
    tech = yk.tech()
    h = tech["row_height_nm"] / 1000
    o.append(f"Area: {LIB.exact(round(area, 6))} um2 ({LIB.exact(round(area / h, 3))} um x {LIB.exact(h)} um, "
             f"site {tech['site_name']}). "
             f"Schematic: `cells/{cell}.cdl`; recipe: `cells/{cell}.stick`.\n\n")
    o.append(f"![{cell} layout](img/{cell}.png)\n\n")
    if c.inputs:
        o.append("| input pin | C rise fF | C fall fF |\n|---|---|---|\n")
        for p in c.inputs:
            pc = d["pins"][p]
            o.append(f"| {p} | {LIB.num(pc['rise'] * 1000)} | {LIB.num(pc['fall'] * 1000)} |\n")
        o.append("\n")
    if c.outputs and d["arcs"]:
        slow = corners[LIMIT_CORNER]
        caps = LIB.max_loads({**slow, "cells": {cell: slow["cells"][cell]}})[cell]
        tmax = LIB.exact(slow["slews"][-1])
        o.append("| output | max_capacitance pF | X1 inverter inputs (typ) |\n|---|---|---|\n")
        inv = corners["typ_1p20V_25C"]["cells"].get("INV_X1")
        for out in c.outputs:
            fo = f"{caps[out] / ((inv['pins']['A']['rise'] + inv['pins']['A']['fall']) / 2):.0f}" if inv else "-"
            o.append(f"| {out} | {LIB.exact(caps[out])} | {fo} |\n")
        o.append(f"\nLimits: max_capacitance is the load at which this output's transition reaches {tmax} ns "
                 f"(every input pin's max_transition, the last slew index) at {LIMIT_CORNER} with the slowest "
                 f"input ramp, capped at {LIB.exact(slow['loads'][-1])} pF (the last load index); the same in "
                 f"every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at "
                 f"every corner; beyond it the router must split the net or upsize (OpenROAD repair_design "
                 f"reads it).\n\n")
    leaks = d["leakage"]
    if len(leaks) > 16:  # one page: wide cells give the spread, the Liberty holds every state
        pw = [l["pw"] for l in leaks]
        lo_l, hi_l = min(leaks, key=lambda l: l["pw"]), max(leaks, key=lambda l: l["pw"])
        o.append(f"Leakage at typ_1p20V_25C (pW), {len(pw)} input states: mean {LIB.num(sum(pw) / len(pw))}, "
                 f"min {LIB.num(lo_l['pw'])} ({LIB.when(lo_l['vec'])}), max {LIB.num(hi_l['pw'])} "
                 f"({LIB.when(hi_l['vec'])}); every state in the Liberty.\n\n")
    else:
        o.append("Leakage at typ_1p20V_25C (pW): " + ", ".join(
            (f"{LIB.when(l['vec'])}: " if l["vec"] else "") + LIB.num(l["pw"]) for l in leaks) + "\n\n")
    if d["arcs"]:
        a = d["arcs"][0]
        s, lo = typ["slews"], typ["loads"]
        si, lj = [0, 3, 6], [0, 2, 4, 6]
        o.append(f"Delay {a['related']} -> {a['out']} ({a['sense']}), typ_1p20V_25C, ps, cell_rise / cell_fall:\n\n")
        o.append("| slew ns \\ load pF | " + " | ".join(LIB.exact(lo[j]) for j in lj) + " |\n")
        o.append("|---" * (len(lj) + 1) + "|\n")
        for i in si:
            o.append(f"| {LIB.exact(s[i])} | " + " | ".join(
                f"{LIB.num(a['tables']['cell_rise'][i][j] * 1000)} / {LIB.num(a['tables']['cell_fall'][i][j] * 1000)}"
                for j in lj) + " |\n")
        o.append(f"\nAt slew {s[2]} ns, load {lo[2]} pF by corner (ps, rise / fall): " + "; ".join(
            f"{k} {LIB.num(v['cells'][cell]['arcs'][0]['tables']['cell_rise'][2][2] * 1000)} / "
            f"{LIB.num(v['cells'][cell]['arcs'][0]['tables']['cell_fall'][2][2] * 1000)}"
            for k, v in corners.items()) + "\n\n")
        o.append("Full tables: `lib/yarq_<corner>.lib`. Timing arcs: " +
                 ", ".join(f"{x['related']}->{x['out']} {x['sense']}" for x in d["arcs"]) + ".\n")
    return "".join(o)


def main(args):
    if len(args) < 4:
        sys.exit(__doc__)
    corners = {}
    for p in args[:3]:
        try:
            j = json.load(open(p))
        except (OSError, ValueError) as e:
            sys.exit(f"datasheet: {p}: unreadable ({e})")
        corners[j["corner"]] = j
    outdir = args[3]
    cells = args[4:] or ci.all_cells()
    os.makedirs(os.path.join(outdir, "img"), exist_ok=True)
    for cell in cells:
        try:
            text = sheet(cell, corners)
        except (ci.CellError, KeyError) as e:
            sys.exit(f"datasheet: {cell}: {e}")
        fd, tmp = tempfile.mkstemp(dir=outdir, suffix=".tmp")
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.chmod(tmp, 0o644)
        os.replace(tmp, os.path.join(outdir, cell + ".md"))
        render(cell, os.path.join(outdir, "img", cell + ".png"))


if __name__ == "__main__":
    main(sys.argv[1:])
