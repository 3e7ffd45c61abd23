#!/usr/bin/env python3
"""LEF writer: build/gds/<CELL>.gds -> lib/yarq.lef (SITE yarq8t and one MACRO per cell in cells/*.stick).

  lef.py OUT.lef

Pins: the Metal1 pin shapes (8/2); each takes the name of the Metal1 label (8/25) on the Metal1 net it
sits on (connectivity Metal1+Metal1.pin); its PORT is the whole Metal1 piece that holds the pin shapes,
with the in-cell Metal2 (and further Metal1) joined to it through Via1. OBS: all other Metal1 and Metal2,
and every Via1 cut (a block router keeps V1.b from the cell's own cuts only if it sees them).
Antenna: ANTENNAGATEAREA = GatPoly over Activ reached from the pin through Cont; ANTENNADIFFAREA =
Activ outside GatPoly reached through Cont. Coordinates are exact (1 nm grid, written in um with 3
decimals); areas in um2 with 4 decimals. Fails with one line on a pin without shape or a shape
without label; writes to a temporary file and renames.
"""
import os
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "char"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import cellinfo as ci  # noqa: E402
import yarqkit as yk  # noqa: E402

import klayout.db as kdb  # noqa: E402


class ViewError(Exception):
    pass


def um(v):
    s = f"{v / 1000:.3f}"
    return "0.000" if s == "-0.000" else s


def geometry(cell, gds_dir=None):
    """{'w','h' (nm), 'pins': {name: [Box...]}, 'obs': [Polygon...], 'gate': {pin: um2}, 'diff': {pin: um2}}"""
    t = yk.tech()
    L = t["layers"]
    path = os.path.join(gds_dir or yk.GDS_DIR, cell + ".gds")
    if not os.path.exists(path):
        raise ViewError(f"{path}: missing, run make cells")
    ly = kdb.Layout()
    ly.read(path)
    top = ly.cell(cell)
    if top is None:
        raise ViewError(f"{path}: no cell named {cell}")
    if abs(ly.dbu - 0.001) > 1e-12:
        raise ViewError(f"{path}: database unit {ly.dbu}, expected 0.001")

    def li(name):
        return ly.find_layer(*L[name]) if ly.find_layer(*L[name]) is not None else ly.layer(*L[name])

    bnd = top.bbox_per_layer(li("prBoundary"))
    if bnd.empty():
        raise ViewError(f"{path}: no prBoundary {L['prBoundary']}")
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    m1 = l2n.make_polygon_layer(li("Metal1"), "m1")
    pin = l2n.make_polygon_layer(li("Metal1.pin"), "pin")
    txt = l2n.make_text_layer(li("Metal1.text"), "txt")
    cont = l2n.make_polygon_layer(li("Cont"), "cont")
    poly = l2n.make_polygon_layer(li("GatPoly"), "poly")
    act = l2n.make_polygon_layer(li("Activ"), "act")
    diff = act - poly
    gate = poly & act
    l2n.register(diff, "diff")
    l2n.register(gate, "gate")
    for r in (m1, pin, cont, poly, diff):
        l2n.connect(r)
    l2n.connect(m1, pin)
    l2n.connect(m1, cont)
    l2n.connect(pin, cont)
    l2n.connect(cont, poly)
    l2n.connect(cont, diff)
    l2n.connect(poly, gate)
    l2n.connect(m1, txt)
    l2n.connect(pin, txt)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell)
    pins, gate_a, diff_a = {}, {}, {}
    pin_all = kdb.Region(top.begin_shapes_rec(li("Metal1.pin"))).merged()
    for p in pin_all.each():
        probe = p.bbox().center()
        net = l2n.probe_net(pin, kdb.DPoint(probe.x * ly.dbu, probe.y * ly.dbu))
        name = net.name if net is not None else None
        if not name:
            raise ViewError(f"{path}: Metal1 pin shape {p.bbox()} lies on no labelled Metal1 net")
        if "," in name:
            raise ViewError(f"{path}: Metal1 pin shape {p.bbox()} joins labels {name}")
        pins.setdefault(name, []).append(p)
        if name not in gate_a:
            g = l2n.shapes_of_net(net, gate, True)
            d = l2n.shapes_of_net(net, diff, True)
            gate_a[name] = g.area() * 1e-6
            diff_a[name] = d.area() * 1e-6
    m1_all = (kdb.Region(top.begin_shapes_rec(li("Metal1"))) + pin_all).merged()
    # A PORT is the pin's whole Metal1 conductor, not only its 0.16 um square: a router's Via1 enclosure
    # is larger than the square and may spill onto the pin's own metal, which OBS would forbid.
    # The pin net's in-cell Metal2 (joined through Via1) belongs to its PORT as well: declared as OBS it
    # would fence the pin's own access crossings off from the block router.
    m2_layer, v1_layer = ly.find_layer(*L["Metal2"]), ly.find_layer(*L["Via1"])
    m2_all = kdb.Region() if m2_layer is None else kdb.Region(top.begin_shapes_rec(m2_layer)).merged()
    v1_all = kdb.Region() if v1_layer is None else kdb.Region(top.begin_shapes_rec(v1_layer)).merged()
    ports, ports2, pins2 = kdb.Region(), kdb.Region(), {}
    for name in list(pins):
        island, island2 = m1_all.interacting(kdb.Region(pins[name])).merged(), kdb.Region()
        while True:
            grown2 = m2_all.interacting(v1_all.interacting(island)).merged()
            grown = (island + m1_all.interacting(v1_all.interacting(grown2))).merged()
            if grown.count() == island.count() and grown2.count() == island2.count():
                break
            island, island2 = grown, grown2
        pins[name] = list(island.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each())
        pins2[name] = list(island2.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each())
        ports += island
        ports2 += island2
    # OBS as rectangles (horizontal slices of the Manhattan remainder)
    obs = list((m1_all - ports).merged().decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each())
    # Other Metal2 the cell routes inside is an obstruction for the block router too
    obs2 = list((m2_all - ports2).merged().decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each())
    # Every Via1 cut, the pins' own included: V1.b holds between any two cuts, whatever their nets
    obs_v1 = list(v1_all.each())
    del circ
    return {"w": bnd.width(), "h": bnd.height(), "x0": bnd.left, "y0": bnd.bottom, "pins": pins, "pins2": pins2,
            "obs": obs, "obs2": obs2, "obs_v1": obs_v1,
            "gate": gate_a, "diff": diff_a, "path": path}


def shape_lines(polys, ind):
    out = []
    for p in sorted(polys, key=lambda q: (q.bbox().bottom, q.bbox().left, q.bbox().top, q.bbox().right)):
        if p.is_box():
            b = p.bbox()
            out.append(f"{ind}RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;\n")
        else:
            pts = " ".join(f"{um(q.x)} {um(q.y)}" for q in p.each_point_hull())
            out.append(f"{ind}POLYGON {pts} ;\n")
    return out


def macro(cell):
    c = ci.load(cell)
    g = geometry(cell)
    t = yk.tech()
    if (g["x0"], g["y0"]) != (0, 0):
        raise ViewError(f"{g['path']}: prBoundary does not start at 0,0")
    if g["h"] != t["row_height_nm"] or g["w"] % t["site_width_nm"]:
        raise ViewError(f"{g['path']}: boundary {g['w']}x{g['h']} nm is not a whole number of {t['site_name']} sites")
    cls = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}.get(c.kind, "CORE")
    o = [f"MACRO {cell}\n  CLASS {cls} ;\n  ORIGIN 0 0 ;\n  FOREIGN {cell} 0 0 ;\n"
         f"  SIZE {um(g['w'])} BY {um(g['h'])} ;\n  SYMMETRY X Y ;\n  SITE {t['site_name']} ;\n"]
    dirs = dict(c.pins)
    for p in c.ports:
        if p not in g["pins"]:
            raise ViewError(f"{g['path']}: port {p} of cells/{cell}.cdl has no Metal1 pin shape (8/2) with label")
    for p in g["pins"]:
        if p not in c.ports:
            raise ViewError(f"{g['path']}: pin label {p} is not a port of cells/{cell}.cdl")
    for p in c.ports:
        o.append(f"  PIN {p}\n")
        if p in ("VDD", "VSS"):
            o.append(f"    DIRECTION INOUT ;\n    USE {'POWER' if p == 'VDD' else 'GROUND'} ;\n    SHAPE ABUTMENT ;\n")
        else:
            d = dirs[p]
            o.append(f"    DIRECTION {d.upper()} ;\n    USE SIGNAL ;\n")
            if d == "input" and g["gate"][p] > 0:
                o.append(f"    ANTENNAGATEAREA {g['gate'][p]:.4f} LAYER Metal1 ;\n")
            if g["diff"][p] > 0:
                o.append(f"    ANTENNADIFFAREA {g['diff'][p]:.4f} LAYER Metal1 ;\n")
        o.append("    PORT\n      LAYER Metal1 ;\n")
        o += shape_lines(g["pins"][p], "        ")
        if g["pins2"].get(p):
            o.append("      LAYER Metal2 ;\n")
            o += shape_lines(g["pins2"][p], "        ")
        o.append("    END\n")
        o.append(f"  END {p}\n")
    if g["obs"] or g["obs2"] or g["obs_v1"]:
        o.append("  OBS\n")
        if g["obs"]:
            o.append("    LAYER Metal1 ;\n")
            o += shape_lines(g["obs"], "      ")
        if g["obs2"]:
            o.append("    LAYER Metal2 ;\n")
            o += shape_lines(g["obs2"], "      ")
        if g["obs_v1"]:
            o.append("    LAYER Via1 ;\n")
            o += shape_lines(g["obs_v1"], "      ")
        o.append("  END\n")
    o.append(f"END {cell}\n\n")
    return "".join(o)


def write(cells):
    t = yk.tech()
    o = ["# Yarq standard cells on IHP SG13G2. Generated by views/lef.py from build/gds. Do not edit.\n",
         "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n",
         f"SITE {t['site_name']}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
         f"  SIZE {um(t['site_width_nm'])} BY {um(t['row_height_nm'])} ;\nEND {t['site_name']}\n\n"]
    for c in cells:
        o.append(macro(c))
    o.append("END LIBRARY\n")
    return "".join(o)


def main(out, cells):
    try:
        text = write(cells)
    except (ViewError, ci.CellError) as e:
        sys.exit(f"lef: {e}")
    d = os.path.dirname(os.path.abspath(out))
    os.makedirs(d, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=d, suffix=".tmp")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.chmod(tmp, 0o644)
    os.replace(tmp, out)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2:] or ci.all_cells())
