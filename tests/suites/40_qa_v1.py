#!/usr/bin/env python3
"""QA deck v1 (decks/qa_v1.drc):
- each rule: tests/cases/<rule>_ok.stick gives no item at all, <rule>_bad.stick gives items under that
  rule and under no other (both cells made by build/gen/yarqgen); where the generator cannot draw the
  violation alone (HANDMADE), the violating case is a copy of the clean case cell with one shape added;
- every real cell (cells/*.stick) and the library abutment array pass clean;
- planted faults on copies of real cells/arrays are caught: a pin 5 nm off track, a rail narrowed at one
  edge (alone and in a row), a TAP removed from a long array;
- the deck runs on the kit's sg13g2_stdcell with the kit's template (report only);
- the deck is faster than the kit's run_drc.py on the same inputs."""
import glob
import os
import re
import shutil
import sys

import klayout.db as kdb

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "scripts"))
import assemble  # noqa: E402
import qa_v1 as qa  # noqa: E402
import yarqkit as yk  # noqa: E402
from yarqkit import say  # noqa: E402

OUT = os.path.join(qa.QA, "tests")


def fmt(c):
    return " ".join(f"{k}:{v}" for k, v in sorted(c.items())) or "none"


# Violating cases the generator cannot draw without breaking another rule first (docs/qa-v1.md): a copy of
# the clean case's cell with one shape added, box (x0, y0, x1, y1) in nm from the boundary's lower left
# corner, given the cell width w.
HANDMADE = {
    # Via1 sits inside its Metal1 pad (>= rail_width/2 + M1.b from the bottom/top edges) on a column or a
    # track (>= 0.33 um from the side edges): a lone cut 50 nm from the left edge.
    "edge_margin_via_bad": ("edge_margin_via_ok", "Via1", lambda w: (50, 1585, 240, 1775)),
    # The router keeps wires half a spacing from the side edges; a strap hanging from the VSS rail 40 nm
    # from the right edge (the recipe case covers Metal1 near the rails).
    "edge_margin_metal1_bad_side": ("edge_margin_metal1_ok", "Metal1", lambda w: (w - 200, 0, w - 40, 600)),
    # Gates lie inside Activ, poly pads half a spacing from the side edges: a poly bar 40 nm from the left
    # edge (the recipe case covers the endcap at the top edge).
    "edge_margin_poly_bad_side": ("edge_margin_poly_ok", "GatPoly", lambda w: (40, 1200, 170, 1500)),
}


def handmade(case, out_dir):
    """Builds HANDMADE[case] from its clean recipe; returns (gds, top cell)."""
    base, layer, box = HANDMADE[case]
    gds, cell = qa.generate(os.path.join(qa.CASES, base + ".stick"), out_dir)
    t = yk.tech()
    layout = kdb.Layout()
    layout.read(gds)
    c = layout.cell(cell)
    b = c.bbox_per_layer(layout.find_layer(*t["layers"]["prBoundary"]))
    x0, y0, x1, y1 = box(b.width())
    c.shapes(layout.layer(*t["layers"][layer])).insert(kdb.Box(b.left + x0, b.bottom + y0, b.left + x1, b.bottom + y1))
    c.name = case.upper()
    out = os.path.join(out_dir, case + ".gds")
    layout.write(out)
    return out, c.name


def case_checks():
    if not os.path.exists(qa.GEN):
        say(False, "qa_v1 cases", f"{qa.GEN} missing (run make)")
        return
    for rule in qa.RULES:
        for kind in ("ok", "bad"):
            if not os.path.exists(os.path.join(qa.CASES, f"{rule}_{kind}.stick")) and f"{rule}_{kind}" not in HANDMADE:
                say(False, f"qa_v1 case {rule}_{kind}", "missing: every rule needs a clean and a violating recipe")
    for case in sorted(HANDMADE):
        rule = re.match(r"(.*)_bad(_\w+)?$", case).group(1)
        name = f"qa_v1 case {case} (hand-made)"
        try:
            gds, top = handmade(case, os.path.join(OUT, "cases"))
            counts, _ = qa.run_deck(gds, top, os.path.join(OUT, "cases", top + ".lyrdb"))
        except Exception as e:  # noqa: BLE001
            say(False, name, str(e))
            continue
        tot = qa.total(counts)
        others = {k: v for k, v in tot.items() if k != rule}
        say(rule in qa.RULES and tot[rule] >= 1 and not others, name, f"want items under {rule} only, got {fmt(tot)}")
    for recipe in sorted(glob.glob(os.path.join(qa.CASES, "*.stick"))):
        base = os.path.basename(recipe)[:-6]
        m = re.match(r"(.*)_(ok|bad)(_\w+)?$", base)
        if not m or m.group(1) not in qa.RULES:
            say(False, f"qa_v1 case {base}", "name is not <rule>_ok|bad[_what].stick")
            continue
        rule, kind = m.group(1), m.group(2)
        name = f"qa_v1 case {base}"
        if True:
            try:
                gds, cell = qa.generate(recipe, os.path.join(OUT, "cases"))
                top = cell
                frame = qa.frame_of(recipe)
                if frame:
                    src = {c: os.path.join(yk.GDS_DIR, c + ".gds") for c in frame if c != "CELL"}
                    src[cell] = gds
                    top = "F_" + cell
                    gds = qa.row_gds(os.path.join(OUT, "cases", top + ".gds"), top,
                                     [cell if c == "CELL" else c for c in frame], src)
                counts, _ = qa.run_deck(gds, top, os.path.join(OUT, "cases", top + ".lyrdb"))
            except Exception as e:  # noqa: BLE001
                say(False, name, str(e))
                continue
            tot = qa.total(counts)
            if kind == "ok":
                say(sum(tot.values()) == 0, name, f"clean case has items: {fmt(tot)}")
            else:
                others = {k: v for k, v in tot.items() if k != rule}
                say(tot[rule] >= 1 and not others, name,
                    f"want items under {rule} only, got {fmt(tot)}")


def template_margins():
    """docs/template.md 'Abutment margins': each figure written 'value = `formula`' equals its formula of
    tech/yarq.tech keys; the table names every edge_margin rule of the deck and no other."""
    text = open(os.path.join(yk.ROOT, "docs", "template.md")).read()
    m = re.search(r"## Abutment margins\n(.*?)\n## ", text, re.S)
    if not m:
        say(False, "qa_v1 docs/template.md abutment margins", "section '## Abutment margins' missing")
        return
    sec = m.group(1)
    t = yk.tech()
    bad, n = [], 0
    for value, formula in re.findall(r"(-?\d+(?:\.\d+)?) = `([^`]+)`", sec):
        n += 1
        names = re.findall(r"[A-Za-z_]\w*", formula)
        if not re.fullmatch(r"[\w\s+\-*/()]+", formula) or any(not isinstance(t.get(k), int) for k in names):
            bad.append(f"{value} = `{formula}`: not a formula of tech/yarq.tech numbers")
            continue
        nm = eval(formula, {"__builtins__": {}}, {k: t[k] for k in names})  # noqa: S307 (checked above)
        if abs(nm - float(value) * 1000) > 1e-6:
            bad.append(f"{value} = `{formula}`: the table gives {nm / 1000:g}")
    named = set(re.findall(r"\bedge_margin_\w+", sec.split("<!-- /abutment-margins -->")[0]))
    want = {r for r in qa.RULES if r.startswith("edge_margin_")}
    if named != want:
        bad.append(f"table names {sorted(named - want)} not in the deck, misses {sorted(want - named)}")
    say(n > 0 and not bad, f"qa_v1 docs/template.md abutment margins: {n} figures equal their tech/yarq.tech formulas",
        "; ".join(bad[:4]) or "no figures found")


def real_cells():
    cells = yk.cells()
    missing = [c for c in cells if not os.path.exists(os.path.join(yk.GDS_DIR, c + ".gds"))]
    for c in missing:
        say(False, f"qa_v1 cell {c}", "build/gds/%s.gds missing (run make)" % c)
    cells = [c for c in cells if c not in missing]
    if "TAP" not in cells:
        say(False, "qa_v1 library array", "no TAP cell built")
        return
    assemble.GDS_DIR = yk.GDS_DIR
    gds = os.path.join(OUT, "LIB_ARRAY.gds")
    os.makedirs(OUT, exist_ok=True)
    assemble.array(gds, cells)
    try:
        counts, _ = qa.run_deck(gds, "LIB_ARRAY", os.path.join(OUT, "LIB_ARRAY.lyrdb"))
    except Exception as e:  # noqa: BLE001
        say(False, "qa_v1 library array", str(e))
        return
    for c in cells:  # each cell is checked as a child of the array
        say(sum(counts[c].values()) == 0, f"qa_v1 cell {c}", fmt(counts[c]))
    say(sum(counts["LIB_ARRAY"].values()) == 0, "qa_v1 library array (rails at abutment, TAP distance)",
        fmt(counts["LIB_ARRAY"]))


def faults():
    logic = [c for c in yk.cells() if yk.recipe_kind(c) == "logic" and os.path.exists(os.path.join(yk.GDS_DIR, c + ".gds"))]
    if not logic:
        say(False, "qa_v1 planted faults", "no logic cell built")
        return
    cell = "INV_X1" if "INV_X1" in logic else logic[0]
    t = yk.tech()
    d = os.path.join(OUT, "faults")
    os.makedirs(d, exist_ok=True)
    try:
        gds = qa.fault_copy(cell, os.path.join(d, "pin5.gds"), "pin5")
        c, _ = qa.run_deck(gds, cell, os.path.join(d, "pin5.lyrdb"))
        say(c[cell]["pin_on_track"] >= 1, f"qa_v1 fault: {cell} pin nudged 5 nm off track", fmt(qa.total(c)))

        # The same damaged cell among clean ones in make's one-run layout: only its own line shows it.
        bd = os.path.join(d, "batch_gds")
        os.makedirs(bd, exist_ok=True)
        others = [c for c in ("TAP", "NAND2_X1") if c != cell]
        for c in others:
            shutil.copy(os.path.join(yk.GDS_DIR, c + ".gds"), bd)
        shutil.copy(gds, os.path.join(bd, cell + ".gds"))
        lines, _ = qa.batch_lines(others + [cell], bd, os.path.join(d, "BATCH.gds"), "BATCH")
        flagged = [ln.split()[0] for ln in lines[:-1] if " qa=0" not in ln]
        say(flagged == [cell] and "pin_on_track" in lines[len(others)], f"qa_v1 fault: {cell} pin nudged, in the one-run layout of every cell",
            "; ".join(lines))

        gds = qa.fault_copy(cell, os.path.join(d, "rail.gds"), "rail")
        c, _ = qa.run_deck(gds, cell, os.path.join(d, "rail.lyrdb"))
        say(c[cell]["rail_width"] >= 1, f"qa_v1 fault: {cell} rail narrowed at one edge", fmt(qa.total(c)))

        cut = cell + "_RAILCUT"
        gds_cut = qa.fault_copy(cell, os.path.join(d, "rail_cut_cell.gds"), "rail", rename=cut)
        src = {"TAP": os.path.join(yk.GDS_DIR, "TAP.gds"), cell: os.path.join(yk.GDS_DIR, cell + ".gds"), cut: gds_cut}
        gds = qa.row_gds(os.path.join(d, "rail_row.gds"), "RAIL_ROW", ["TAP", cut, cell, "TAP"], src)
        c, _ = qa.run_deck(gds, "RAIL_ROW", os.path.join(d, "rail_row.lyrdb"))
        say(c["RAIL_ROW"]["rail_width"] >= 1, "qa_v1 fault: narrowed rail seen at abutment in a row",
            f"row items: {fmt(c['RAIL_ROW'])}")

        gds, row = qa.long_array(os.path.join(d, "LONG.gds"), "LONG")
        c, _ = qa.run_deck(gds, "LONG", os.path.join(d, "LONG.lyrdb"))
        say(sum(qa.total(c).values()) == 0, f"qa_v1 long array clean ({len(row)} cells a row, TAPs at the maximum pitch)",
            fmt(qa.total(c)))
        gds, row = qa.long_array(os.path.join(d, "LONG_NOTAP.gds"), "LONG_NOTAP", drop_tap=2)
        c, _ = qa.run_deck(gds, "LONG_NOTAP", os.path.join(d, "LONG_NOTAP.lyrdb"))
        tot = qa.total(c)
        say(tot["tap_distance"] >= 1 and sum(tot.values()) == tot["tap_distance"],
            "qa_v1 fault: TAP removed from the long array", fmt(tot))
        # Sub-checks: a label shared by two nets, a gap in a row's rails, a placement off the grid.
        gds = qa.fault_copy(cell, os.path.join(d, "label_shared.gds"), "label_shared")
        c, _ = qa.run_deck(gds, cell, os.path.join(d, "label_shared.lyrdb"))
        say(c[cell]["pin_label"] >= 1, f"qa_v1 fault: {cell} two nets labelled alike", fmt(qa.total(c)))
        src = {"TAP": os.path.join(yk.GDS_DIR, "TAP.gds"), cell: os.path.join(yk.GDS_DIR, cell + ".gds")}
        gds = qa.row_gds(os.path.join(d, "gap_row.gds"), "GAP_ROW", ["TAP", cell, cell, "TAP"], src,
                         shift={2: (t["site_width_nm"], 0), 3: (t["site_width_nm"], 0)})
        c, _ = qa.run_deck(gds, "GAP_ROW", os.path.join(d, "gap_row.lyrdb"))
        say(c["GAP_ROW"]["rail_width"] >= 1, "qa_v1 fault: one-site gap in a row's rails", fmt(c["GAP_ROW"]))
        gds = qa.row_gds(os.path.join(d, "offgrid_row.gds"), "OFFGRID_ROW", ["TAP", cell, "TAP"], src,
                         shift={0: (-2, 0), 1: (-2, 0), 2: (-2, 0)})
        c, _ = qa.run_deck(gds, "OFFGRID_ROW", os.path.join(d, "offgrid_row.lyrdb"))
        say(c["OFFGRID_ROW"]["offgrid"] >= 1, "qa_v1 fault: a row placed 2 nm off the grid", fmt(c["OFFGRID_ROW"]))
    except Exception as e:  # noqa: BLE001
        say(False, "qa_v1 planted faults", str(e))


def kit_library():
    try:
        tmpl, _ = qa.kit_template()
        counts, dt = qa.run_deck(yk.KIT_GDS, None, os.path.join(OUT, "kit.lyrdb"), tmpl)
        n = sum(qa.total(counts).values())
        say(True, f"qa_v1 runs on the kit's sg13g2_stdcell ({n} findings, report only, {dt:.1f} s)")
    except Exception as e:  # noqa: BLE001
        say(False, "qa_v1 runs on the kit's sg13g2_stdcell", str(e))


def speed():
    """The deck's time beside the kit's run_drc.py on the same inputs (make writes both reports)."""
    qa_rep = os.path.join(yk.BUILD, "reports", "qa_v1.txt")
    if not os.path.exists(qa_rep):
        say(False, "qa_v1 speed", "build/reports/qa_v1.txt missing (run make)")
        return
    # The kit's DRC runs once on every cell's TAP | CELL | TAP (scripts/check_cells_drc.py); the deck's run on
    # that same layout is the ALLCELLS line.
    import check_cells_drc
    top = check_cells_drc.TOP
    t = next((float(m.group(1)) for m in (re.match(r"%s .*qa_s=([\d.]+)" % top, l) for l in open(qa_rep)) if m), None)
    kt = qa.kit_time_of(check_cells_drc.REPORT, top)
    if t is None or kt is None:
        say(False, "qa_v1 speed", f"no {top} time in {qa_rep} ({t}) or {check_cells_drc.REPORT} ({kt})")
        return
    say(t < kt, f"qa_v1 speed on every cell's TAP|cell|TAP in one layout ({t:.1f} s vs kit {kt:.1f} s)",
        "deck slower than the kit's DRC")
    line = next((l.strip() for l in open(qa_rep) if l.startswith(top + " ")), "")
    say(re.search(r"\bqa=0\b", line) is not None, f"qa_v1 on the {top} layout the kit's DRC runs on", line)


if __name__ == "__main__":
    template_margins()
    case_checks()
    real_cells()
    faults()
    kit_library()
    speed()
