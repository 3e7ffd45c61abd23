#!/usr/bin/env python3
"""QA deck v1 (decks/qa_v1.drc). Prints PASS/FAIL lines.

Every deck run is read with scripts/qa_v1.py per_cell, which fails on a report that is missing, cut
short, lacks a rule's category or holds an item it cannot parse: no deck run counts as clean by accident.
- each rule: tests/cases/<rule>_ok.stick gives no item at all, <rule>_bad.stick gives items under that
  rule and under no other (both cells made by build/gen/yarqgen); where the generator cannot draw the
  violation alone (HANDMADE), the violating case is a copy of the clean case cell with one shape added;
- every real cell (cells/*.stick) and the library abutment array pass clean;
- planted faults on copies of real cells/arrays (made here, fault_copy) are caught under their rule: a pin
  5 nm off track, a rail narrowed at one edge (alone and in a row), a TAP removed from a long array, two
  pin nets labelled alike, a gap in a row's rails, a row off the grid;
- the deck on the kit's sg13g2_stdcell with the kit's template: the run ends with a whole report and its
  findings (items per rule and cell) equal the committed listing tests/cases/pt_qa_v1_kit.txt (written
  by `40_qa_v1.py kit-listing`; a change of the deck or the kit shows there first);
- the ALLCELLS line of build/reports/qa_v1.txt (make's one run on the layout the kit's DRC checks) parses
  and has no item; the deck's time and the kit DRC's on that layout are printed, not judged;
- input_qa_v1_*: each check on a removed or garbled copy of its input must fail (tests/lib/damage.py).
"""
import glob
import os
import re
import shutil
import sys

import klayout.db as kdb

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "tests", "lib"))
import assemble  # noqa: E402
import damage  # noqa: E402
import qa_v1 as qa  # noqa: E402
import yarqkit as yk  # noqa: E402
from yarqkit import say  # noqa: E402

OUT = os.path.join(qa.QA, "tests")
KIT_LISTING = os.path.join(ROOT, "tests", "cases", "pt_qa_v1_kit.txt")
QA_REPORT = os.path.join(yk.BUILD, "reports", "qa_v1.txt")


def row_gds(out, top, row, sources, mirrored_row=False, shift=None):
    """Test input: one row (optionally plus its mirrored twin) of cells read from {name: gds}, abutting.
    shift={i: (dx, dy)} moves the i-th placed cell of the row (a planted gap or off-grid placement)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    for name in set(row):
        layout.read(sources[name])
    t = yk.tech()
    topc = layout.create_cell(top)
    assemble.place_row(topc, layout, row, 0, False, t["row_height_nm"])
    if mirrored_row:
        assemble.place_row(topc, layout, row, 0, True, t["row_height_nm"])
    if shift:
        insts = sorted(topc.each_inst(), key=lambda i: (i.trans.disp.y, i.trans.disp.x))
        moves = [(insts[i], dx, dy) for i, (dx, dy) in shift.items()]
        for inst, dx, dy in moves:
            inst.transform(kdb.Trans(kdb.Vector(dx, dy)))
    layout.write(out)
    return out


def width_of(gds, name):
    layout = kdb.Layout()
    layout.read(gds)
    t = yk.tech()
    return layout.cell(name).bbox_per_layer(layout.find_layer(*t["layers"]["prBoundary"])).width()


def long_array(out, top, drop_tap=None):
    """Test input: two rows (the second mirrored) of the real logic cells, TAPs as far apart as the template allows:
    every TAP-free stretch is at most tap_max_pitch_nm. drop_tap=i replaces the i-th inner TAP of each
    row by FILL cells of the same width. Returns (gds, row)."""
    t = yk.tech()
    src = {c: os.path.join(yk.GDS_DIR, c + ".gds") for c in yk.cells()}
    logic = [c for c in yk.cells() if yk.recipe_kind(c) == "logic"]
    fills = sorted((c for c in yk.cells() if yk.recipe_kind(c) == "fill"), key=lambda c: width_of(src[c], c))
    if not logic or not fills:
        raise RuntimeError("long_array needs a logic and a fill cell")
    w = {c: width_of(src[c], c) for c in logic + fills + ["TAP"]}
    row, stretch, k, periods = ["TAP"], 0, 0, 0
    while periods < 4:
        c = logic[k % len(logic)]
        if stretch + w[c] > t["tap_max_pitch_nm"]:
            row.append("TAP")
            stretch, periods = 0, periods + 1
            continue
        row.append(c)
        stretch += w[c]
        k += 1
    if drop_tap is not None:
        taps = [i for i, c in enumerate(row) if c == "TAP"]
        i = taps[drop_tap]
        fill = fills[0]
        n = w["TAP"] // w[fill]
        if n * w[fill] != w["TAP"]:
            raise RuntimeError(f"{fill} does not tile a TAP")
        row = row[:i] + [fill] * n + row[i + 1:]
    return row_gds(out, top, row, src, mirrored_row=True), row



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


def counts_of(lyrdb):
    """per_cell of a deck report; RuntimeError (naming the file) when it is missing or not whole."""
    return qa.per_cell(lyrdb)


def judge_case(name, rule, kind, lyrdb):
    """A case's deck report: a clean case no item at all, a violating one items under its rule only."""
    try:
        tot = qa.total(counts_of(lyrdb))
    except RuntimeError as e:
        return say(False, name, str(e))
    if kind == "ok":
        return say(sum(tot.values()) == 0, name, f"clean case has items: {fmt(tot)}")
    others = {k: v for k, v in tot.items() if k != rule}
    return say(rule in qa.RULES and tot[rule] >= 1 and not others, name, f"want items under {rule} only, got {fmt(tot)}")


CASE_RUNS = {}  # (name, rule, kind) -> lyrdb of a case run, for the damaged-input cases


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
            lyrdb = os.path.join(OUT, "cases", top + ".lyrdb")
            qa.run_deck(gds, top, lyrdb)
        except Exception as e:  # noqa: BLE001
            say(False, name, str(e))
            continue
        judge_case(name, rule, "bad", lyrdb)
    for recipe in sorted(glob.glob(os.path.join(qa.CASES, "*.stick"))):
        base = os.path.basename(recipe)[:-6]
        m = re.match(r"(.*)_(ok|bad)(_\w+)?$", base)
        if not m or m.group(1) not in qa.RULES:
            say(False, f"qa_v1 case {base}", "name is not <rule>_ok|bad[_what].stick")
            continue
        rule, kind = m.group(1), m.group(2)
        name = f"qa_v1 case {base}"
        try:
            gds, cell = qa.generate(recipe, os.path.join(OUT, "cases"))
            top = cell
            frame = qa.frame_of(recipe)
            if frame:
                src = {c: os.path.join(yk.GDS_DIR, c + ".gds") for c in frame if c != "CELL"}
                src[cell] = gds
                top = "F_" + cell
                gds = row_gds(os.path.join(OUT, "cases", top + ".gds"), top,
                                 [cell if c == "CELL" else c for c in frame], src)
            lyrdb = os.path.join(OUT, "cases", top + ".lyrdb")
            qa.run_deck(gds, top, lyrdb)
        except Exception as e:  # noqa: BLE001
            say(False, name, str(e))
            continue
        judge_case(name, rule, kind, lyrdb)
        CASE_RUNS[(name, rule, kind)] = lyrdb


def template_margins(path=os.path.join(ROOT, "docs", "template.md")):
    """docs/template.md 'Abutment margins': each figure written 'value = `formula`' equals its formula of
    tech/yarq.tech keys; the table names every edge_margin rule of the deck and no other."""
    name = "qa_v1 docs/template.md abutment margins"
    if not os.path.isfile(path):
        return say(False, name, f"{path} missing")
    text = open(path).read()
    m = re.search(r"## Abutment margins\n(.*?)\n## ", text, re.S)
    if not m:
        return say(False, name, "section '## Abutment margins' missing")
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
    return say(n > 0 and not bad, f"{name}: {n} figures equal their tech/yarq.tech formulas",
               "; ".join(bad[:4]) or "no figures found")


def judge_cells(cells, lyrdb, top="LIB_ARRAY"):
    """The library array's deck report: no item in any cell, none at the array's level."""
    try:
        counts = counts_of(lyrdb)
    except RuntimeError as e:
        return say(False, "qa_v1 library array", str(e))
    ok = True
    for c in cells:  # each cell is checked as a child of the array
        ok &= say(sum(counts[c].values()) == 0, f"qa_v1 cell {c}", fmt(counts[c]))
    stray = {c: v for c, v in counts.items() if c not in cells and c != top}
    ok &= say(sum(counts[top].values()) == 0 and not stray, "qa_v1 library array (rails at abutment, TAP distance)",
              f"{fmt(counts[top])}; items in cells not placed: {sorted(stray)}")
    return ok


LIB_RUN = {}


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
    lyrdb = os.path.join(OUT, "LIB_ARRAY.lyrdb")
    try:
        qa.run_deck(gds, "LIB_ARRAY", lyrdb)
    except Exception as e:  # noqa: BLE001
        say(False, "qa_v1 library array", str(e))
        return
    judge_cells(cells, lyrdb)
    LIB_RUN.update(cells=cells, lyrdb=lyrdb)


# ---------------------------------------------------------------- planted faults (test inputs)
def fault_copy(cell, out, kind, rename=None):
    """A copy of a real cell with one planted fault:
    'pin5': the first non-rail Metal1 pin shape moved 5 nm in x (its label stays on it);
    'rail': the VSS rail narrowed by 40 nm over the last 240 nm at the right edge;
    'label_shared': every label of one pin net renamed to another pin net's name."""
    t = yk.tech()
    layout = kdb.Layout()
    layout.read(os.path.join(yk.GDS_DIR, cell + ".gds"))
    c = layout.cell(cell)
    W = c.bbox_per_layer(layout.find_layer(*t["layers"]["prBoundary"])).width()
    hw = t["rail_width_nm"] // 2
    if kind == "pin5":
        li = layout.find_layer(*t["layers"]["Metal1.pin"])
        for s in c.shapes(li).each():
            b = s.bbox()
            if b.bottom > hw and b.top < t["row_height_nm"] - hw:
                s.transform(kdb.Trans(kdb.Vector(5, 0)))
                break
        else:
            raise RuntimeError(f"{cell}: no non-rail pin")
    elif kind == "label_shared":  # the label of one non-rail pin net renamed to another pin's name
        li = layout.find_layer(*t["layers"]["Metal1.text"])
        texts = [s for s in c.shapes(li).each() if s.is_text() and s.text_string not in ("VDD", "VSS")]
        names = sorted({s.text_string for s in texts})
        if len(names) < 2:
            raise RuntimeError(f"{cell}: needs two pin nets")
        for s in texts:
            if s.text_string == names[1]:
                s.text_string = names[0]
    elif kind == "rail":
        li = layout.find_layer(*t["layers"]["Metal1"])
        m1 = kdb.Region(c.shapes(li)) - kdb.Region(kdb.Box(W - 240, hw - 40, W, hw))
        c.shapes(li).clear()
        c.shapes(li).insert(m1)
    else:
        raise ValueError(kind)
    if rename:
        c.name = rename
    layout.write(out)
    return out


def judge_fault(name, lyrdb, cell, rule, only=False):
    """A planted fault is caught when the deck's whole report has items under rule in cell (and, with
    only, under no other rule)."""
    try:
        counts = counts_of(lyrdb)
    except RuntimeError as e:
        return say(False, name, str(e))
    tot = qa.total(counts) if cell is None else counts[cell]
    ok = tot[rule] >= 1 and (not only or sum(tot.values()) == tot[rule])
    return say(ok, name, f"want {rule}{' only' if only else ''}: {fmt(tot)}")


FAULT_RUNS = {}  # name -> (lyrdb, cell, rule, only)


def fault(name, gds, top, cell, rule, only=False):
    lyrdb = os.path.splitext(gds)[0] + ".lyrdb"
    qa.run_deck(gds, top, lyrdb)
    judge_fault(name, lyrdb, cell, rule, only)
    FAULT_RUNS[name] = (lyrdb, cell, rule, only)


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
        gds = fault_copy(cell, os.path.join(d, "pin5.gds"), "pin5")
        fault(f"qa_v1 fault: {cell} pin nudged 5 nm off track", gds, cell, cell, "pin_on_track")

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

        gds = fault_copy(cell, os.path.join(d, "rail.gds"), "rail")
        fault(f"qa_v1 fault: {cell} rail narrowed at one edge", gds, cell, cell, "rail_width")

        cut = cell + "_RAILCUT"
        gds_cut = fault_copy(cell, os.path.join(d, "rail_cut_cell.gds"), "rail", rename=cut)
        src = {"TAP": os.path.join(yk.GDS_DIR, "TAP.gds"), cell: os.path.join(yk.GDS_DIR, cell + ".gds"), cut: gds_cut}
        gds = row_gds(os.path.join(d, "rail_row.gds"), "RAIL_ROW", ["TAP", cut, cell, "TAP"], src)
        fault("qa_v1 fault: narrowed rail seen at abutment in a row", gds, "RAIL_ROW", "RAIL_ROW", "rail_width")

        gds, row = long_array(os.path.join(d, "LONG.gds"), "LONG")
        lyrdb = os.path.join(d, "LONG.lyrdb")
        qa.run_deck(gds, "LONG", lyrdb)
        judge_case(f"qa_v1 long array clean ({len(row)} cells a row, TAPs at the maximum pitch)", None, "ok", lyrdb)
        gds, row = long_array(os.path.join(d, "LONG_NOTAP.gds"), "LONG_NOTAP", drop_tap=2)
        fault("qa_v1 fault: TAP removed from the long array", gds, "LONG_NOTAP", None, "tap_distance", only=True)
        # Sub-checks: a label shared by two nets, a gap in a row's rails, a placement off the grid.
        gds = fault_copy(cell, os.path.join(d, "label_shared.gds"), "label_shared")
        fault(f"qa_v1 fault: {cell} two nets labelled alike", gds, cell, cell, "pin_label")
        src = {"TAP": os.path.join(yk.GDS_DIR, "TAP.gds"), cell: os.path.join(yk.GDS_DIR, cell + ".gds")}
        gds = row_gds(os.path.join(d, "gap_row.gds"), "GAP_ROW", ["TAP", cell, cell, "TAP"], src,
                         shift={2: (t["site_width_nm"], 0), 3: (t["site_width_nm"], 0)})
        fault("qa_v1 fault: one-site gap in a row's rails", gds, "GAP_ROW", "GAP_ROW", "rail_width")
        gds = row_gds(os.path.join(d, "offgrid_row.gds"), "OFFGRID_ROW", ["TAP", cell, "TAP"], src,
                         shift={0: (-2, 0), 1: (-2, 0), 2: (-2, 0)})
        fault("qa_v1 fault: a row placed 2 nm off the grid", gds, "OFFGRID_ROW", "OFFGRID_ROW", "offgrid")
    except Exception as e:  # noqa: BLE001
        say(False, "qa_v1 planted faults", str(e))


# ---------------------------------------------------------------- the kit's library
def kit_listing(counts):
    """The findings of a kit run as text: per rule of RULES its items, its cells and each cell's items."""
    lines = ["# Findings of decks/qa_v1.drc on the kit's sg13g2_stdcell with the kit's template",
             "# (scripts/qa_v1.py kit_template), compared by tests/suites/40_qa_v1.py; rewrite with",
             "# `python3 tests/suites/40_qa_v1.py kit-listing > tests/cases/pt_qa_v1_kit.txt` and say why in docs/kit-qa-v1.md.",
             "# rule items=N cells=N: cell:items ..."]
    for r in qa.RULES:
        hit = sorted((c, v[r]) for c, v in counts.items() if v[r])
        lines.append(f"{r} items={sum(n for _, n in hit)} cells={len(hit)}:"
                     + "".join(f" {c}:{n}" for c, n in hit))
    return "\n".join(lines) + "\n"


def read_listing(path):
    """{rule: line} of a kit listing; raises RuntimeError when missing, or when a rule's line is missing,
    repeated or does not parse."""
    if not os.path.isfile(path):
        raise RuntimeError(f"{path} missing")
    out = {}
    for k, ln in enumerate(open(path).read().splitlines(), 1):
        if not ln.strip() or ln.startswith("#"):
            continue
        m = re.fullmatch(r"(\w+) items=(\d+) cells=(\d+):((?: [\w.]+:\d+)*)", ln)
        if not m or m.group(1) not in qa.RULES or m.group(1) in out:
            raise RuntimeError(f"{path} line {k} does not parse: {ln[:100]}")
        per = [int(x.split(":")[1]) for x in m.group(4).split()]
        if sum(per) != int(m.group(2)) or len(per) != int(m.group(3)):
            raise RuntimeError(f"{path} line {k}: its counts do not add up: {ln[:100]}")
        out[m.group(1)] = ln
    gone = [r for r in qa.RULES if r not in out]
    if gone:
        raise RuntimeError(f"{path}: no line for {', '.join(gone)}")
    return out


def judge_kit(lyrdb, listing):
    name = "qa_v1 on the kit's sg13g2_stdcell: findings equal tests/cases/pt_qa_v1_kit.txt"
    try:
        counts = counts_of(lyrdb)
        want = read_listing(listing)
    except RuntimeError as e:
        return say(False, name, str(e))
    have = {ln.split()[0]: ln for ln in kit_listing(counts).splitlines() if not ln.startswith("#")}
    diff = [r for r in qa.RULES if have[r] != want[r]]
    n = sum(qa.total(counts).values())
    return say(n > 0 and not diff, f"{name} ({n} findings)",
               "; ".join(f"{r}: run '{have[r][:90]}' vs listing '{want[r][:90]}'" for r in diff[:3]) or "no finding")


KIT_RUN = {}


def kit_library():
    lyrdb = os.path.join(OUT, "kit.lyrdb")
    try:
        tmpl, _ = qa.kit_template()
        _, dt = qa.run_deck(yk.KIT_GDS, None, lyrdb, tmpl)
    except Exception as e:  # noqa: BLE001
        say(False, "qa_v1 on the kit's sg13g2_stdcell", f"the deck did not finish: {e}")
        return
    print(f"time qa_v1 on the kit's sg13g2_stdcell {dt:.1f} s")
    judge_kit(lyrdb, KIT_LISTING)
    KIT_RUN["lyrdb"] = lyrdb


# ---------------------------------------------------------------- make's report
def judge_allcells(report):
    """The ALLCELLS line of make's report (the deck once on the layout the kit's DRC checks): it parses
    (qa=<items> then rule:count words, qa_s=<seconds>) and has no item. Returns its seconds or None."""
    import check_cells_drc
    top = check_cells_drc.TOP
    name = f"qa_v1 on the {top} layout the kit's DRC runs on"
    if not os.path.isfile(report):
        say(False, name, f"{report} missing (make writes it: scripts/qa_v1.py cells)")
        return None
    line = next((ln.strip() for ln in open(report) if ln.startswith(top + " ")), None)
    m = re.fullmatch(rf"{top} qa=(\d+)((?: \w+:\d+)*) qa_s=(\d+(?:\.\d+)?)", line or "")
    if not m:
        say(False, name, f"no {top} line that parses in {report}: {line!r}")
        return None
    rules = dict(w.split(":") for w in m.group(2).split())
    bad = [r for r in rules if r not in qa.RULES] + ([] if sum(map(int, rules.values())) == int(m.group(1))
                                                      else ["qa= is not the sum of its rules"])
    if bad:
        say(False, name, f"{top} line does not parse ({', '.join(bad)}): {line}")
        return None
    say(int(m.group(1)) == 0, name, line)
    return float(m.group(3))


def allcells_time():
    """The deck's time on the one-run layout beside the kit DRC's on the same layout: printed, not judged."""
    import check_cells_drc
    t = judge_allcells(QA_REPORT)
    kt = qa.kit_time_of(check_cells_drc.REPORT, check_cells_drc.TOP)
    print(f"time qa_v1 on {check_cells_drc.TOP}: deck {t if t is not None else '?'} s, kit DRC "
          f"{kt if kt is not None else '?'} s (reported, not judged)")


# ---------------------------------------------------------------- damaged inputs
def damaged():
    d = os.path.join(OUT, "damaged")
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)

    def x(name, fn, expect):  # fn builds the damaged copy itself, so that a damage that changes nothing fails the case
        damage.expect_fail(name, fn, expect=expect)

    def text(path):
        return open(path, errors="replace").read() if path and os.path.isfile(path) else ""

    tmpl = os.path.join(ROOT, "docs", "template.md")
    x("input_qa_v1_template_margins_removed", lambda: template_margins(damage.missing(d, "template.md")), "missing")
    x("input_qa_v1_template_margins_section_deleted",
      lambda: template_margins(damage.write(d, "sec/template.md", damage.section_deleted(
          text(tmpl), r"^## Abutment margins", r"^## "))), "section .* missing")
    x("input_qa_v1_template_margins_word_changed",
      lambda: template_margins(damage.write(d, "word/template.md", damage.word_changed(
          text(tmpl), r"0\.28 = `rail_width_nm`", "0.28", "0.29"))), "the table gives 0.28")
    # A case: its report removed, cut short, one rule's category deleted.
    ok_case = next(((n, r, k, p) for (n, r, k), p in sorted(CASE_RUNS.items()) if k == "ok"), None)
    bad_case = next(((n, r, k, p) for (n, r, k), p in sorted(CASE_RUNS.items()) if k == "bad"), None)
    if ok_case is None or bad_case is None:
        say(False, "input_qa_v1 case damaged inputs", "no case ran, nothing to damage")
    else:
        n, r, k, p = ok_case
        x("input_qa_v1_case_ok_removed", lambda: judge_case(n, r, k, damage.missing(d, "case.lyrdb")), "missing")
        x("input_qa_v1_case_ok_truncated",
          lambda: judge_case(n, r, k, damage.write(d, "trunc/case.lyrdb", damage.truncated(text(p)))), "does not parse")
        x("input_qa_v1_case_ok_category_deleted",
          lambda: judge_case(n, r, k, damage.write(d, "cat/case.lyrdb", damage.section_deleted(
              text(p), rf"<name>{r}</name>", r"</category>"))), "does not parse|categories missing")
        n, r, k, p = bad_case
        x("input_qa_v1_case_bad_removed", lambda: judge_case(n, r, k, damage.missing(d, "case.lyrdb")), "missing")
        x("input_qa_v1_case_bad_items_deleted",
          lambda: judge_case(n, r, k, damage.write(d, "items/case.lyrdb", damage.section_deleted(
              text(p), r"^ <items>", r"^</report-database>"))), "items section: missing")
    if LIB_RUN:
        cells, p = LIB_RUN["cells"], LIB_RUN["lyrdb"]
        x("input_qa_v1_library_array_removed", lambda: judge_cells(cells, damage.missing(d, "lib.lyrdb")), "missing")
        x("input_qa_v1_library_array_truncated",
          lambda: judge_cells(cells, damage.write(d, "trunc/lib.lyrdb", damage.truncated(text(p)))), "does not parse")
        x("input_qa_v1_library_array_category_deleted",
          lambda: judge_cells(cells, damage.write(d, "cat/lib.lyrdb", damage.section_deleted(
              text(p), r"^  <category>", r"^  <category>"))), "categories missing")
    else:
        say(False, "input_qa_v1 library array damaged inputs", "the library array did not run, nothing to damage")
    pin5 = next((k for k in FAULT_RUNS if "pin nudged 5 nm" in k), None)
    if pin5:
        p, cell, rule, only = FAULT_RUNS[pin5]
        x("input_qa_v1_fault_removed", lambda: judge_fault(pin5, damage.missing(d, "fault.lyrdb"), cell, rule, only),
          "missing")
        x("input_qa_v1_fault_truncated",
          lambda: judge_fault(pin5, damage.write(d, "trunc/fault.lyrdb", damage.truncated(text(p))), cell, rule, only),
          "does not parse")
        x("input_qa_v1_fault_word_changed",
          lambda: judge_fault(pin5, damage.write(d, "word/fault.lyrdb", damage.word_changed(
              text(p), rf"<category>{rule}</category>", rule, rule + "_x")), cell, rule, only), "item 1 does not parse")
    else:
        say(False, "input_qa_v1 fault damaged inputs", "the pin fault did not run, nothing to damage")
    if KIT_RUN:
        p = KIT_RUN["lyrdb"]
        lst = text(KIT_LISTING)
        x("input_qa_v1_kit_removed", lambda: judge_kit(damage.missing(d, "kit.lyrdb"), KIT_LISTING), "missing")
        x("input_qa_v1_kit_truncated",
          lambda: judge_kit(damage.write(d, "trunc/kit.lyrdb", damage.truncated(text(p))), KIT_LISTING),
          "does not parse")
        x("input_qa_v1_kit_listing_removed", lambda: judge_kit(p, damage.missing(d, "pt_qa_v1_kit.txt")), "missing")
        x("input_qa_v1_kit_listing_line_deleted",
          lambda: judge_kit(p, damage.write(d, "del/pt_qa_v1_kit.txt", damage.lines_deleted(lst, r"^well_edges "))),
          "no line for well_edges")
        x("input_qa_v1_kit_listing_word_changed",
          lambda: judge_kit(p, damage.write(d, "word/pt_qa_v1_kit.txt", damage.word_changed(
              lst, r"^pin_on_track ", "sg13g2_inv_1", "sg13g2_inv_2"))), "pin_on_track: run")
    else:
        say(False, "input_qa_v1 kit damaged inputs", "the kit run did not finish, nothing to damage")
    rep = text(QA_REPORT)
    x("input_qa_v1_allcells_removed", lambda: judge_allcells(damage.missing(d, "qa_v1.txt")), "missing")
    x("input_qa_v1_allcells_truncated",
      lambda: judge_allcells(damage.write(d, "trunc/qa_v1.txt", damage.truncated(rep))), "no .* line that parses")
    x("input_qa_v1_allcells_word_changed",
      lambda: judge_allcells(damage.write(d, "word/qa_v1.txt", damage.word_changed(rep, r"^ALLCELLS ", "qa_s", "time"))),
      "no .* line that parses")


if __name__ == "__main__":
    if sys.argv[1:] == ["kit-listing"]:
        tmpl, _ = qa.kit_template()
        os.makedirs(OUT, exist_ok=True)
        counts, _ = qa.run_deck(yk.KIT_GDS, None, os.path.join(OUT, "kit_listing.lyrdb"), tmpl)
        sys.stdout.write(kit_listing(counts))
        sys.exit(0)
    template_margins()
    case_checks()
    real_cells()
    faults()
    kit_library()
    allcells_time()
    damaged()
