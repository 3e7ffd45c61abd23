#!/usr/bin/env python3
"""One-page datasheets: docs/datasheets/<CELL>.md and a KLayout picture docs/datasheets/img/<CELL>.png.

  datasheet.py TYP.lib SLOW.lib FAST.lib OUTDIR [CELL...]

Reads the three corners' Liberty files (lib/yarq_<corner>.lib or build/views/ copies, parsed with
char/libparse.py; each file's corner is its `library (yarq_<corner>)` name), the recipes' functions
(char/cellinfo.py), tech/yarq.tech for the row height and, for the picture, build/gds/<CELL>.gds.
Content: function, pins and capacitances, area, each output's max_capacitance (the Liberty's, the
same in every corner, read from the slow one) and what it means, leakage per input state, the first
arc's cell_rise / cell_fall at the typical corner (7x7 subset: 3 slews x 4 loads) and one point at
every corner. Every number is one the Liberty holds, printed with its 4 significant digits
(char/liberty.py num), constants exact. A missing or unparsable Liberty stops before any sheet is
written; each sheet is written to a temporary file and renamed.
"""
import os
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "char"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import cellinfo as ci  # noqa: E402
import libparse as LP  # noqa: E402
import liberty as LIB  # noqa: E402
import settings as S  # noqa: E402
import yarqkit as yk  # noqa: E402

LIMIT_CORNER = LIB.LIMIT_CORNER  # the corner the Liberty's max_capacitance comes from
TYP_CORNER = next(iter(S.CORNERS))  # the typical corner: the first of char/settings.py
LIB_PREFIX = "yarq_"  # library (yarq_<corner>)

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


def need(g, name):
    """An attribute the sheet prints; its absence names the group (the Liberty is not ours or is cut)."""
    if name not in g.attrs:
        raise ci.CellError(f"{g.kind} ({', '.join(g.args)}) has no {name}")
    return g.attrs[name]


def cell_group(lib, cell):
    g = lib.sub("cell", cell)
    if not g:
        raise ci.CellError(f"not in Liberty library {lib.args[0]}")
    return g[0]


def pin_group(cg, pin):
    g = cg.sub("pin", pin)
    if not g:
        raise ci.CellError(f"no pin {pin} in {cg.args[0]}")
    return g[0]


def arcs(cg):
    """(output pin, timing group) in file order: by output, then input (characterise.py's arc order)."""
    return [(p.args[0], t) for p in cg.sub("pin") if p.attrs.get("direction") == "output" for t in p.sub("timing")]


def indices(lib, tab):
    """(slews, loads) of a table: its own index_1 / index_2, else its lu_table_template's."""
    src = [tab] + lib.sub("lu_table_template", tab.args[0] if tab.args else None)[:1]
    out = []
    for key in ("index_1", "index_2"):
        g = next((g for g in src if key in g.attrs), None)
        if g is None:
            raise ci.CellError(f"table {tab.kind} has no {key}")
        out.append([float(x) for x in g.attrs[key][0].split(",")])
    return out


def table(tg, kind):
    g = tg.sub(kind)
    if not g:
        raise ci.CellError(f"timing ({tg.attrs.get('related_pin')}) has no {kind}")
    return g[0]


def sheet(cell, libs):
    """Markdown text of one cell's sheet; libs: {corner: parsed Liberty library group}."""
    c = ci.load(cell)
    typ_lib = libs[TYP_CORNER]
    d = cell_group(typ_lib, cell)
    area = float(need(d, "area"))
    o = [f"# {cell}\n\n"]
    kind = {"tap": "Well and substrate tap (no logic).", "fill": "Filler: rails, NWell and pSD only (no logic)."}
    if c.kind != "logic":
        o.append(kind.get(c.kind, c.kind) + "\n\n")
    for out in c.outputs:  # the recipe's spelling (1'b1, ~), not the Liberty's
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
            pc = pin_group(d, p)
            o.append(f"| {p} | {LIB.num(float(need(pc, 'rise_capacitance')) * 1000)} | "
                     f"{LIB.num(float(need(pc, 'fall_capacitance')) * 1000)} |\n")
        o.append("\n")
    typ_arcs = arcs(d)
    if c.outputs and typ_arcs:
        slow_lib = libs[LIMIT_CORNER]
        slow = cell_group(slow_lib, cell)
        caps = {out: float(need(pin_group(slow, out), "max_capacitance")) for out in c.outputs}
        slow_arcs = arcs(slow)
        if not slow_arcs:
            raise ci.CellError(f"no timing arcs in Liberty library {slow_lib.args[0]}")
        s_slews, s_loads = indices(slow_lib, table(slow_arcs[0][1], "cell_rise"))
        tmax = LIB.exact(s_slews[-1])
        o.append("| output | max_capacitance pF | X1 inverter inputs (typ) |\n|---|---|---|\n")
        inv = typ_lib.sub("cell", "INV_X1")
        # the Liberty's capacitance of INV_X1/A is (rise + fall) / 2
        inv_c = float(need(pin_group(inv[0], "A"), "capacitance")) if inv else None
        for out in c.outputs:
            fo = f"{caps[out] / inv_c:.0f}" if inv else "-"
            o.append(f"| {out} | {LIB.exact(caps[out])} | {fo} |\n")
        o.append(f"\nLimits: max_capacitance is the load at which this output's transition reaches {tmax} ns "
                 f"(every input pin's max_transition, the last slew index) at {LIMIT_CORNER} with the slowest "
                 f"input ramp, capped at {LIB.exact(s_loads[-1])} pF (the last load index); the same in "
                 f"every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at "
                 f"every corner; beyond it the router must split the net or upsize (OpenROAD repair_design "
                 f"reads it).\n\n")
    # (when, pW) per input state; cells without leakage_power groups (no inputs) have one state
    leaks = [(g.attrs.get("when", ""), float(need(g, "value"))) for g in d.sub("leakage_power")]
    if not leaks:
        leaks = [("", float(need(d, "cell_leakage_power")))]
    if len(leaks) > 16:  # one page: wide cells give the spread, the Liberty holds every state
        lo_l, hi_l = min(leaks, key=lambda l: l[1]), max(leaks, key=lambda l: l[1])
        o.append(f"Leakage at {TYP_CORNER} (pW), {len(leaks)} input states: "
                 f"mean {LIB.num(float(need(d, 'cell_leakage_power')))}, "
                 f"min {LIB.num(lo_l[1])} ({lo_l[0]}), max {LIB.num(hi_l[1])} "
                 f"({hi_l[0]}); every state in the Liberty.\n\n")
    else:
        o.append(f"Leakage at {TYP_CORNER} (pW): " + ", ".join(
            (f"{w}: " if w else "") + LIB.num(pw) for w, pw in leaks) + "\n\n")
    if typ_arcs:
        out, tg = typ_arcs[0]
        related, sense = need(tg, "related_pin"), need(tg, "timing_sense")
        rise, fall = LP.table(table(tg, "cell_rise")), LP.table(table(tg, "cell_fall"))
        s, lo = indices(typ_lib, table(tg, "cell_rise"))
        si, lj = [0, 3, 6], [0, 2, 4, 6]
        o.append(f"Delay {related} -> {out} ({sense}), {TYP_CORNER}, ps, cell_rise / cell_fall:\n\n")
        o.append("| slew ns \\ load pF | " + " | ".join(LIB.exact(lo[j]) for j in lj) + " |\n")
        o.append("|---" * (len(lj) + 1) + "|\n")
        for i in si:
            o.append(f"| {LIB.exact(s[i])} | " + " | ".join(
                f"{LIB.num(rise[i][j] * 1000)} / {LIB.num(fall[i][j] * 1000)}" for j in lj) + " |\n")
        points = []
        for k, lib in libs.items():
            # the same arc by name in every corner; its point must sit at the typical table's indices
            tk = next((t for p, t in arcs(cell_group(lib, cell)) if p == out and t.attrs.get("related_pin") == related),
                      None)
            if tk is None:
                raise ci.CellError(f"no arc {related} -> {out} in Liberty library {lib.args[0]}")
            if indices(lib, table(tk, "cell_rise")) != [s, lo]:
                raise ci.CellError(f"Liberty library {lib.args[0]} has other table indices than {TYP_CORNER}")
            points.append(f"{k} {LIB.num(LP.table(table(tk, 'cell_rise'))[2][2] * 1000)} / "
                          f"{LIB.num(LP.table(table(tk, 'cell_fall'))[2][2] * 1000)}")
        o.append(f"\nAt slew {s[2]} ns, load {lo[2]} pF by corner (ps, rise / fall): " + "; ".join(points) + "\n\n")
        o.append("Full tables: `lib/yarq_<corner>.lib`. Timing arcs: " +
                 ", ".join(f"{need(t, 'related_pin')}->{p} {need(t, 'timing_sense')}" for p, t in typ_arcs) + ".\n")
    return "".join(o)


def read_lib(path):
    """(corner, parsed library) of one Liberty file; any problem stops with one line naming the file."""
    try:
        with open(path) as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as e:
        sys.exit(f"datasheet: {path}: unreadable ({getattr(e, 'strerror', None) or e})")
    if not text.strip():
        sys.exit(f"datasheet: {path}: empty")
    try:
        lib = LP.parse(text)
    except ValueError as e:
        sys.exit(f"datasheet: {path}: not a Liberty library ({e})")
    except IndexError:  # libparse runs off the token list when a group or statement is cut off
        sys.exit(f"datasheet: {path}: not a Liberty library (ends inside a group or statement: truncated?)")
    name = lib.args[0] if lib.args else ""
    if not name.startswith(LIB_PREFIX) or len(name) == len(LIB_PREFIX):
        sys.exit(f"datasheet: {path}: library name '{name}' is not {LIB_PREFIX}<corner>")
    return name[len(LIB_PREFIX):], lib


def main(args):
    if len(args) < 4:
        sys.exit(__doc__)
    libs, where = {}, {}
    for p in args[:3]:
        corner, lib = read_lib(p)
        if corner in libs:
            sys.exit(f"datasheet: {p}: corner {corner} again (also {where[corner]})")
        libs[corner], where[corner] = lib, p
    for corner in (TYP_CORNER, LIMIT_CORNER):
        if corner not in libs:
            sys.exit(f"datasheet: no {corner} Liberty among {', '.join(args[:3])}")
    outdir = args[3]
    cells = args[4:] or ci.all_cells()
    # every sheet and picture source before the first write: a bad cell leaves OUTDIR as it was
    texts = {}
    for cell in cells:
        try:
            texts[cell] = sheet(cell, libs)
        except (ci.CellError, KeyError, ValueError, IndexError) as e:
            sys.exit(f"datasheet: {cell}: {e}")
        gds = os.path.join(ROOT, "build", "gds", cell + ".gds")
        if not os.path.exists(gds):
            sys.exit(f"datasheet: {gds}: missing, run make cells")
    os.makedirs(os.path.join(outdir, "img"), exist_ok=True)
    for cell, text in texts.items():
        fd, tmp = tempfile.mkstemp(dir=outdir, suffix=".tmp")
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.chmod(tmp, 0o644)
        os.replace(tmp, os.path.join(outdir, cell + ".md"))
        render(cell, os.path.join(outdir, "img", cell + ".png"))


if __name__ == "__main__":
    main(sys.argv[1:])
