#!/usr/bin/env python3
"""The all-pairs abutment array (scripts/abut_array.py, checked by scripts/check_abut.py in `make`):
- abut_array_drc_zero: the kit's full DRC (--no_density) reports 0 on every chunk of the array;
- abut_array_coverage: every ordered pair of (cell, orientation) side by side in both row kinds and every
  (upper, lower, site offset) across both shared rails is in it (counted from the placements);
- planted_abut_side: a copy of NAND2_X1 whose pSD stops 0.10 um short of its left edge (template: on
  the edge) fails the kit DRC beside its neighbours in R0 and MY;
- planted_abut_rail_alone_clean / planted_abut_rail: a copy of FILL4 with a poly bar 0.06 um below its
  top edge is clean between two TAPs but fails under its mirror across the shared VDD rail (Gat.b).
The planted arrays are small (a few cells) and use the same placements as the array.
The report (scripts/check_abut.py) must hold its first line with cells=<the number of cells/*.stick> and
chunks=<N>, then N lines 'chunk ABUT_<i> rows=<a>-<b> ... drc=<n>', consecutive (each starts at the row
the one before ends on, the first at 0, the last at the last row) and adding up to the first line's drc.
A line the check cannot read (a field missing or not a number, a chunk whose kit run did not finish:
'drc=failed ... error: <why>') fails naming it. A planted fault counts only when its kit run ended with
a verdict its report bears out (yarqkit.drc_report_counts). Inputs removed or garbled (printed as
input_<gate>_<how>, each must fail): copies in build/test_abut/input/.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "tests", "lib"))
import abut_array  # noqa: E402
import damage  # noqa: E402
import yarqkit as yk  # noqa: E402

import klayout.db as kdb  # noqa: E402

say = yk.say
WORK = os.path.join(yk.BUILD, "test_abut")
REPORT = os.path.join(yk.BUILD, "reports", "abut.txt")


def fields(line):
    return dict(w.split("=", 1) for w in line.split(" error: ", 1)[0].split() if "=" in w)


def read_report(path):
    """(first line's fields, [chunk line fields], first line) of the report; raises ValueError (one line)
    when it is missing, its first line is not 'ABUT ...', or its chunk lines do not match chunks=<N>,
    do not follow each other over the rows or do not add up to drc=."""
    if not os.path.exists(path):
        raise ValueError(f"{path}: missing (run make)")
    lines = open(path).read().splitlines()
    if not lines or lines[0].split()[:1] != ["ABUT"]:
        raise ValueError(f"{path}: no first line 'ABUT ...'")
    f = fields(lines[0])
    for k in ("drc", "cells", "rows", "chunks"):
        if not re.fullmatch(r"\d+", f.get(k, "")):
            raise ValueError(f"{path}: {k}={f.get(k, '(missing)')} in: {lines[0][:200]}")
    chunks = [fields(ln) for ln in lines[1:] if ln.startswith("chunk ")]
    if len(chunks) != int(f["chunks"]):
        raise ValueError(f"{path}: {len(chunks)} chunk lines, chunks={f['chunks']}")
    nxt, total = 0, 0
    for k, c in enumerate(chunks):
        m = re.fullmatch(r"(\d+)-(\d+)", c.get("rows", ""))
        if not m or not re.fullmatch(r"\d+", c.get("drc", "")):
            raise ValueError(f"{path}: chunk line {k} not 'rows=<a>-<b> ... drc=<n>': {lines[1 + k][:200]}")
        if int(m.group(1)) != nxt:
            raise ValueError(f"{path}: chunk line {k} starts at row {m.group(1)}, want {nxt}")
        nxt, total = int(m.group(2)), total + int(c["drc"])
    if chunks and nxt != int(f["rows"]) - 1:
        raise ValueError(f"{path}: the chunks end at row {nxt}, the array has {f['rows']} rows")
    if total != int(f["drc"]):
        raise ValueError(f"{path}: drc={f['drc']}, its chunks add up to {total}")
    return f, chunks, lines[0]


def report_checks(path=REPORT, cells=None):
    cells = yk.cells() if cells is None else cells
    try:
        f, chunks, first = read_report(path)
    except (OSError, ValueError) as e:
        say(False, "abut_array_drc_zero", str(e))
        return say(False, "abut_array_coverage", str(e))
    say(f["drc"] == "0", "abut_array_drc_zero", first)
    cov = [f.get(k) for k in ("side_pairs", "rail_triples_vdd", "rail_triples_vss")]
    pairs = [re.fullmatch(r"(\d+)/(\d+)", c or "") for c in cov]
    full = all(p and p.group(1) == p.group(2) and int(p.group(1)) > 0 for p in pairs)
    why = f"side {cov[0]}, VDD {cov[1]}, VSS {cov[2]}, cells {f['cells']} of {len(cells)}"
    ok = say(full and int(f["cells"]) == len(cells), "abut_array_coverage", why)
    print(f"  {first}")
    return ok


def layout_with(cells, damage):
    """A layout holding cells (from build/gds); damage(layout, cell, layers) edits one cell in place."""
    t = yk.tech()
    ly = kdb.Layout()
    ly.dbu = 0.001
    for c in cells:
        ly.read(os.path.join(yk.GDS_DIR, c + ".gds"))
    damage(ly, t)
    return ly, t


def place_rows(ly, t, rows, name, out):
    """rows: [(flipped, [(cell, orient)...])] stacked from y = 0; written to out; returns out."""
    site, h = t["site_width_nm"], t["row_height_nm"]
    bnd = ly.find_layer(*t["layers"]["prBoundary"])
    top = ly.create_cell(name)
    for k, (_, items) in enumerate(rows):
        x = 0
        for cell, orient in items:
            c = ly.cell(cell)
            w = c.bbox_per_layer(bnd).width()
            top.insert(kdb.CellInstArray(c.cell_index(), abut_array.placement(orient, x, k * h, w, h)))
            x += w
    opt = kdb.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    ly.write(out, opt)
    return out


def drc_total(gds, top):
    """(items, Counter) of the kit's run on gds: raises KitRunError unless the run ended with a verdict."""
    counts = yk.run_drc(gds, top, os.path.join(WORK, top))
    return sum(counts.values()), counts


def run_files(top):
    run = os.path.join(WORK, top)
    return os.path.join(run, f"{top}_{top}_full.lyrdb"), os.path.join(run, "run.log")


def judge_side(report, log):
    counts = yk.drc_report_counts(report, log, "PLANT_SIDE")
    return say(sum(counts.values()) > 0, "planted_abut_side",
               f"pSD pulled 0.10 um in from NAND2_X1's left edge: kit DRC {dict(counts)}")


def judge_rail_alone(report, log):
    counts = yk.drc_report_counts(report, log, "PLANT_RAIL_ALONE")
    return say(not counts, "planted_abut_rail_alone_clean",
               f"the damaged FILL4 alone between TAPs: kit DRC {dict(counts)}")


def judge_rail(report, log):
    counts = yk.drc_report_counts(report, log, "PLANT_RAIL")
    return say(any(re.match(r"Gat\.b", k) for k in counts), "planted_abut_rail",
               f"poly bar 0.06 um under FILL4's top edge, mirrored row above: kit DRC {dict(counts)}")


def planted_side():
    def damage(ly, t):
        c = ly.cell("NAND2_X1")
        li = ly.find_layer(*t["layers"]["pSD"])
        region = kdb.Region(c.shapes(li)) - kdb.Region(kdb.Box(-1000, -1000, 100, 10000))
        c.shapes(li).clear()
        c.shapes(li).insert(region)
    ly, t = layout_with(["TAP", "NAND2_X1", "INV_X1"], damage)
    row = [("TAP", "R0"), ("INV_X1", "R0"), ("NAND2_X1", "R0"), ("INV_X1", "MY"), ("NAND2_X1", "MY"), ("TAP", "R0")]
    gds = place_rows(ly, t, [(False, row)], "PLANT_SIDE", os.path.join(WORK, "PLANT_SIDE.gds"))
    n, counts = drc_total(gds, "PLANT_SIDE")
    judge_side(*run_files("PLANT_SIDE"))
    print(f"  planted side: {dict(counts)}")


def planted_rail():
    def damage(ly, t):
        c = ly.cell("FILL4")
        h = t["row_height_nm"]
        c.shapes(ly.layer(*t["layers"]["GatPoly"])).insert(kdb.Box(600, h - 60 - 130, 1320, h - 60))
    ly, t = layout_with(["TAP", "FILL4"], damage)
    alone = place_rows(ly, t, [(False, [("TAP", "R0"), ("FILL4", "R0"), ("TAP", "R0")])], "PLANT_RAIL_ALONE",
                       os.path.join(WORK, "PLANT_RAIL_ALONE.gds"))
    n0, c0 = drc_total(alone, "PLANT_RAIL_ALONE")
    judge_rail_alone(*run_files("PLANT_RAIL_ALONE"))
    ly, t = layout_with(["TAP", "FILL4"], damage)
    rows = [(False, [("TAP", "R0"), ("FILL4", "R0"), ("TAP", "R0")]),
            (True, [("TAP", "MX"), ("FILL4", "MX"), ("TAP", "MX")])]
    gds = place_rows(ly, t, rows, "PLANT_RAIL", os.path.join(WORK, "PLANT_RAIL.gds"))
    n, counts = drc_total(gds, "PLANT_RAIL")
    judge_rail(*run_files("PLANT_RAIL"))
    print(f"  planted rail: alone {dict(c0)}, across the rail {dict(counts)}")


def input_cases():
    """The gates on removed and garbled copies of their inputs (build/test_abut/input/): each must fail."""
    w = os.path.join(WORK, "input")
    if os.path.exists(REPORT):
        t = open(REPORT).read()
        g = "input_abut_report"
        for how, make, expect in (
                ("truncated", lambda: t.splitlines()[0] + "\n" if "\nchunk " in t else damage.truncated(t),
                 r"chunk lines|first line"),
                ("chunk_deleted", lambda: damage.section_deleted(t, r"^chunk ABUT_1 ", r"^(chunk|  )"),
                 r"chunk lines"),
                ("drc_word", lambda: damage.word_changed(t, "^ABUT ", "0", "none"), r"drc=none"),
                ("chunk_word", lambda: damage.word_changed(t, "^chunk ABUT_0 ", "drc=0", "drc=zero"),
                 r"chunk line 0"),
                ("cells_field_deleted", lambda: re.sub(r" cells=\d+", "", t, count=1), r"cells=\(missing\)"),
                ("side_pairs_word", lambda: re.sub(r"side_pairs=(\d+)/", r"side_pairs=all/", t, count=1),
                 r"side all/")):
            # the damage is made inside the case: one that changes nothing fails the case, not the suite
            damage.expect_fail(f"{g}_{how}", lambda how=how, make=make: report_checks(
                damage.write(w + "/" + how, "abut.txt", make())), expect=expect)
        damage.expect_fail(f"{g}_removed", report_checks, damage.missing(w, "abut.txt"), expect=r"missing")
        damage.expect_fail(f"{g}_fewer_cells", report_checks, REPORT, yk.cells() + ["EXTRA_X1"],
                           expect=r"cells \d+ of \d+")
    else:
        say(False, "input cases of abut_array_drc_zero", f"{REPORT}: missing, nothing to damage")
    for top, judge in (("PLANT_SIDE", judge_side), ("PLANT_RAIL", judge_rail),
                       ("PLANT_RAIL_ALONE", judge_rail_alone)):
        report, log = run_files(top)
        if not (os.path.exists(report) and os.path.exists(log)):
            say(False, f"input cases of {judge.__name__}", f"{report} or {log}: missing, nothing to damage")
            continue
        g = f"input_{top.lower()}"
        damage.expect_fail(f"{g}_report_removed", judge, damage.missing(w + "/" + top, os.path.basename(report)),
                           log, expect=r"KitRunError: .*no report")
        damage.expect_fail(f"{g}_report_truncated", judge, damage.write(w + f"/{top}_cut", os.path.basename(report),
                           damage.truncated(open(report).read())), log, expect=r"KitRunError: .*unreadable")
        damage.expect_fail(f"{g}_log_end_deleted", judge, report, damage.write(w + f"/{top}_log", "run.log",
                           damage.lines_deleted(open(log).read(), re.escape(yk.DRC_END))),
                           expect=r"KitRunError: .*end line")
        if top == "PLANT_RAIL_ALONE":  # a clean verdict: the word that gives it changed
            damage.expect_fail(f"{g}_log_verdict_word", judge, report, damage.write(
                w + f"/{top}_word", "run.log", damage.word_changed(open(log).read(), yk.DRC_PASSED, "Passed",
                                                                   "Failed")), expect=r"KitRunError: .*exit 0")


def planted(name, fn):
    try:
        fn()
    except Exception as e:  # the fault could not be planted or its kit run did not finish: a failure
        say(False, name, f"{type(e).__name__}: {e}")


if __name__ == "__main__":
    os.makedirs(WORK, exist_ok=True)
    report_checks()
    planted("planted_abut_side", planted_side)
    planted("planted_abut_rail", planted_rail)
    input_cases()
