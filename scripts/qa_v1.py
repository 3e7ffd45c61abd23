#!/usr/bin/env python3
"""QA deck v1 (decks/qa_v1.drc): runner and reports (the rows and faults its tests check are built by
tests/suites/40_qa_v1.py).

  qa_v1.py cells CELL...   run the deck on TAP | CELL | TAP for each cell (the input the kit's DRC gets)
                           and on the abutment array; writes build/reports/qa_v1.txt
  qa_v1.py kit             run the deck on the kit's sg13g2_stdcell with the kit's template, measured from
                           the kit's own LEF and cells; writes build/reports/qa_v1_kit.txt (+ .lyrdb)
  qa_v1.py timing CELL...  deck time per cell and on the array beside the kit DRC times in build/reports
"""
import os
import re
import subprocess
import sys
import time
from collections import Counter, defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import assemble  # noqa: E402
import yarqkit as yk  # noqa: E402

import klayout.db as kdb  # noqa: E402

DECK = os.path.join(yk.ROOT, "decks", "qa_v1.drc")
QA = os.path.join(yk.BUILD, "qa")
GEN = os.path.join(yk.BUILD, "gen", "yarqgen")
TECH = os.path.join(yk.ROOT, "tech", "yarq.tech")
CASES = os.path.join(yk.ROOT, "tests", "cases")
RULES = ["boundary", "rail_width", "pin_on_track", "well_edges", "pin_label", "offgrid", "tap_distance",
         "edge_margin_active", "edge_margin_poly", "edge_margin_cont", "edge_margin_metal1", "edge_margin_metal2",
         "edge_margin_via", "edge_margin_well"]


def run_deck(gds, top, report, extra=None):
    """Run the deck. Returns (per-cell Counter of rule -> items, seconds). Raises if the deck fails."""
    os.makedirs(os.path.dirname(report), exist_ok=True)
    cmd = ["klayout", "-b", "-r", DECK, "-rd", f"input={gds}", "-rd", f"report={report}"]
    if top:
        cmd += ["-rd", f"topcell={top}"]
    for k, v in (extra or {}).items():
        cmd += ["-rd", f"{k}={v}"]
    if os.path.exists(report):
        os.remove(report)
    t0 = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True)
    dt = time.time() - t0
    if p.returncode != 0 or not os.path.exists(report):
        raise RuntimeError(f"qa_v1.drc failed on {gds} ({p.returncode}): {(p.stderr or p.stdout)[-600:]}")
    return per_cell(report), dt


def per_cell(report):
    """{cell: Counter(rule -> items)} of a deck report (.lyrdb). Raises RuntimeError naming the file when
    it is missing, does not parse as a whole (a run cut short), lacks a category of RULES (the deck
    declares every one, with or without items) or its items section, or holds an item whose category is
    not a rule or whose cell the report does not list."""
    import xml.etree.ElementTree as ET
    if not os.path.isfile(report):
        raise RuntimeError(f"{report} missing")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as e:
        raise RuntimeError(f"{report} does not parse ({e})") from None
    cats = {c.findtext("name") for c in root.findall("./categories/category")}
    gone = [r for r in RULES if r not in cats]
    if root.tag != "report-database" or gone or root.find("items") is None:
        raise RuntimeError(f"{report}: not a whole deck report (categories missing: {gone or '-'}; "
                           f"items section: {'present' if root.find('items') is not None else 'missing'})")
    cells = {c.findtext("name") for c in root.findall("./cells/cell")}
    out = defaultdict(Counter)
    for k, it in enumerate(root.findall("./items/item"), 1):
        cat = (it.findtext("category") or "").strip("'")
        cell = (it.findtext("cell") or "").strip("'")
        if cell not in cells and cell.split(":")[0] in cells:
            cell = cell.split(":")[0]  # a cell variant
        if cat not in RULES or cell not in cells:
            raise RuntimeError(f"{report}: item {k} does not parse (category {cat!r}, cell {cell!r})")
        out[cell][cat] += 1
    return out


def total(counts):
    c = Counter()
    for v in counts.values():
        c.update(v)
    return c


# ---------------------------------------------------------------- inputs built from generated cells
def generate(recipe, outdir):
    os.makedirs(outdir, exist_ok=True)
    p = subprocess.run([GEN, "--tech", TECH, "--outdir", outdir, recipe], capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(p.stderr.strip())
    name = None
    for line in open(recipe):
        w = line.split("#")[0].split()
        if len(w) == 2 and w[0] == "cell":
            name = w[1]
    return os.path.join(outdir, name + ".gds"), name


def frame_of(recipe):
    """'# qa_frame: TAP CELL TAP' in a case recipe: the row the case cell is checked in."""
    for line in open(recipe):
        m = re.match(r"#\s*qa_frame:\s*(.*)", line)
        if m:
            return m.group(1).split()
    return None


# ---------------------------------------------------------------- the kit's template
def kit_template():
    """The kit's template numbers: site and track pitches from its LEF, rail and well edges from its cells."""
    lef = os.path.join(yk.KIT, "libs.ref/sg13g2_stdcell/lef")
    std = open(os.path.join(lef, "sg13g2_stdcell.lef")).read()
    techlef = open(os.path.join(lef, "sg13g2_tech.lef")).read()
    site = re.search(r"SITE\s+CoreSite.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", std, re.S)
    pitch = {m.group(1): m.group(2) for m in re.finditer(r"LAYER (Metal\d)\s.*?PITCH\s+([\d.]+)", techlef, re.S)}
    nm = lambda s: int(round(float(s) * 1000))  # noqa: E731
    out = {"site_width_nm": nm(site.group(1)), "row_height_nm": nm(site.group(2)),
           "m1_track_pitch_nm": nm(pitch["Metal1"]), "m2_track_pitch_nm": nm(pitch["Metal2"])}
    layout = kdb.Layout()
    layout.read(yk.KIT_GDS)
    layers = yk.tech()["layers"]
    L = lambda name: layout.find_layer(*layers[name])  # noqa: E731
    measured = defaultdict(Counter)
    for c in layout.each_cell():
        bnd = c.bbox_per_layer(L("prBoundary"))
        if bnd.empty():
            continue
        m1 = kdb.Region(c.begin_shapes_rec(L("Metal1")))
        probe = kdb.Region(kdb.Box(bnd.left, -1000, bnd.left + 5, 1000))
        rail = (m1 & probe).bbox()
        measured["rail_width_nm"][rail.height()] += 1
        nw = kdb.Region(c.begin_shapes_rec(L("NWell"))).merged()
        psd = kdb.Region(c.begin_shapes_rec(L("pSD"))).merged().interacting(nw)
        if not nw.is_empty():
            measured["nwell_bottom_nm"][nw.bbox().bottom - bnd.bottom] += 1
            measured["nwell_side_offset_nm"][bnd.left - nw.bbox().left] += 1
        if not psd.is_empty():
            measured["psd_bottom_nm"][psd.bbox().bottom - bnd.bottom] += 1
            measured["psd_side_offset_nm"][bnd.left - psd.bbox().left] += 1
    for k, cnt in measured.items():
        out[k] = cnt.most_common(1)[0][0]  # the value most kit cells use
    return out, measured


# ---------------------------------------------------------------- commands
def batch_lines(cells, gds_dir, gds, top):
    """The deck once on every cell's TAP | CELL | TAP in one layout (assemble.batch from gds_dir, the layout
    the kit's DRC gets in scripts/check_cells_drc.py): [a line per cell: its own items and its frame's
    (items at the top, belonging to no group, count against every cell)], the run's seconds."""
    assemble.GDS_DIR = gds_dir
    import check_cells_drc
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    assemble.batch(cells, gds, check_cells_drc.BATCH_GAP_NM)
    counts, dt = run_deck(gds, top, os.path.splitext(gds)[0] + ".lyrdb")
    stray = counts.get(top, Counter())
    lines = []
    for cell in cells:
        tot = counts.get(cell, Counter()) + counts.get("T_" + cell, Counter()) + stray
        rules = " ".join(f"{k}:{v}" for k, v in sorted(tot.items()))
        lines.append(f"{cell} qa={sum(tot.values())} {rules}".rstrip())
    tot = total(counts)
    rules = " ".join(f"{k}:{v}" for k, v in sorted(tot.items()))
    lines.append(f"{top} qa={sum(tot.values())} {rules} qa_s={dt:.1f}".replace("  ", " "))
    return lines, dt


def cmd_cells(cells):
    import check_cells_drc
    top = check_cells_drc.TOP
    lines, _ = batch_lines(cells, yk.GDS_DIR, os.path.join(QA, top + ".gds"), top)
    print("\n".join(lines), flush=True)
    gds = os.path.join(QA, "ARRAY.gds")
    assemble.array(gds, cells)
    counts, dt = run_deck(gds, "ARRAY", os.path.join(QA, "ARRAY.lyrdb"))
    tot = total(counts)
    rules = " ".join(f"{k}:{v}" for k, v in sorted(tot.items()))
    lines.append(f"ARRAY qa={sum(tot.values())} {rules} qa_s={dt:.1f}".replace("  ", " "))
    print(lines[-1])
    os.makedirs(os.path.join(yk.BUILD, "reports"), exist_ok=True)
    with open(os.path.join(yk.BUILD, "reports", "qa_v1.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")


def cmd_kit():
    tmpl, measured = kit_template()
    report = os.path.join(QA, "kit", "sg13g2_stdcell_qa_v1.lyrdb")
    counts, dt = run_deck(yk.KIT_GDS, None, report, tmpl)
    lines = ["kit template: " + " ".join(f"{k}={v}" for k, v in sorted(tmpl.items()))]
    for k, cnt in sorted(measured.items()):
        lines.append(f"measured {k}: " + ", ".join(f"{v} nm x{n}" for v, n in cnt.most_common()))
    tot = total(counts)
    lines.append(f"items={sum(tot.values())} " + " ".join(f"{k}:{v}" for k, v in sorted(tot.items())) + f" time_s={dt:.1f}")
    for r in RULES:
        hit = sorted(c for c, v in counts.items() if v[r])
        lines.append(f"{r}: {len(hit)} cells" + (": " + " ".join(h.replace('sg13g2_', '') for h in hit) if hit else ""))
    with open(os.path.join(yk.BUILD, "reports", "qa_v1_kit.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))


def kit_time_of(path, name):
    """drc_s of the line named name in a kit DRC report (None when missing)."""
    if not os.path.exists(path):
        return None
    m = re.search(r"^%s .*drc_s=([\d.]+)" % re.escape(name), open(path).read(), re.M)
    return float(m.group(1)) if m else None


def cmd_timing(cells):
    """Both decks, one after the other, on the same inputs: TAP | CELL | TAP and the abutment array."""
    assemble.GDS_DIR = yk.GDS_DIR
    work = os.path.join(QA, "timing")
    os.makedirs(work, exist_ok=True)
    print("| input | qa_v1.drc s | kit run_drc.py --no_density s |\n|---|---|---|")
    rows = [(assemble.sandwich(c, work), "T_" + c, f"TAP\\|{c}\\|TAP") for c in cells]
    gds = os.path.join(work, "ARRAY.gds")
    assemble.array(gds, cells)
    rows.append((gds, "ARRAY", "ARRAY (all cells, 2 rows)"))
    for gds, top, label in rows:
        _, dt = run_deck(gds, top, os.path.join(work, top + ".lyrdb"))
        t0 = time.time()
        yk.run_drc(gds, top, os.path.join(work, "kit_" + top))
        kt = time.time() - t0
        print(f"| {label} | {dt:.1f} | {kt:.1f} |", flush=True)


if __name__ == "__main__":
    if len(sys.argv) >= 2 and sys.argv[1] == "cells":
        cmd_cells(sys.argv[2:] or yk.cells())
    elif len(sys.argv) == 2 and sys.argv[1] == "kit":
        cmd_kit()
    elif len(sys.argv) >= 2 and sys.argv[1] == "timing":
        cmd_timing(sys.argv[2:] or yk.cells())
    else:
        sys.exit(__doc__)
