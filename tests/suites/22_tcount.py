#!/usr/bin/env python3
"""Transistor counts recomputed from each logic cell's extracted netlist (scripts/tcount.py) equal its
schematic (cells/<cell>.cdl) and, for the wide ANDs, the paper's figures (tcount.PAPER); the table of
docs/transistor-counts.md equals the one scripts/tcount.py prints.

Removed and garbled inputs (tests/lib/damage.py), each judged by the same functions on a damaged copy in
build/test_tcount: AND8_X1's extracted netlist removed, truncated, with a device line deleted, with a
model name changed, with every device deleted; its schematic removed and with an ng= word changed; its
recipe with its run line deleted; docs/transistor-counts.md removed, truncated, without its table, with
one count changed."""
import os
import shutil
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path[:0] = [os.path.join(ROOT, "scripts"), os.path.join(ROOT, "tests", "lib")]
import damage  # noqa: E402
import tcount  # noqa: E402
import yarqkit as yk  # noqa: E402

WORK = os.path.join(yk.BUILD, "test_tcount")
DOC = os.path.join(yk.ROOT, "docs", "transistor-counts.md")


def check_cell(cell, cdl=None, extracted=None, stick=None):
    """One cell's counts: extracted == schematic (== the paper's where it has one)."""
    c, e, paper, bad = tcount.counts(cell, cdl, extracted, stick)
    return yk.say(not bad, f"{cell} transistor count extracted={e} schematic={c} paper={paper or '-'}",
                  "; ".join(bad))


def check_doc(doc, want):
    """The table of doc (from its '| cell |' header to the last table row) equals want."""
    name = "docs/transistor-counts.md table equals scripts/tcount.py's"
    if not os.path.isfile(doc):
        return yk.say(False, name, f"{tcount.rel(doc)} missing")
    lines = open(doc).read().splitlines()
    start = next((k for k, ln in enumerate(lines) if ln.startswith("| cell |")), None)
    if start is None:
        return yk.say(False, name, f"{tcount.rel(doc)}: no table ('| cell |' header)")
    got = []
    for ln in lines[start:]:
        if not ln.startswith("|"):
            break
        got.append(ln)
    w = want.splitlines()
    diff = next((k for k in range(max(len(got), len(w))) if k >= len(got) or k >= len(w) or got[k] != w[k]), None)
    why = "" if diff is None else (
        f"{tcount.rel(doc)}: table row {diff + 1} '{got[diff] if diff < len(got) else '(none)'}', "
        f"scripts/tcount.py gives '{w[diff] if diff < len(w) else '(none)'}' (regenerate: python3 scripts/tcount.py)")
    return yk.say(diff is None, name, why)


def damaged_inputs():
    if os.path.isdir(WORK):
        shutil.rmtree(WORK)
    cell = "AND8_X1"
    ext = open(tcount.extracted_path(cell)).read()
    cdl = open(tcount.cdl_path(cell)).read()
    stick = open(tcount.stick_path(cell)).read()
    W = lambda name, text: damage.write(WORK, name, text)  # noqa: E731
    f = damage.expect_fail
    f("input_tcount_extracted_removed", check_cell, cell, None, damage.missing(WORK, "ext.cir"),
      expect=r"ext\.cir missing")
    f("input_tcount_extracted_truncated", check_cell, cell, None, W("trunc.cir", damage.truncated(ext)),
      expect=r"extracted \d+ differs from the schematic's 30")
    f("input_tcount_extracted_device_deleted", check_cell, cell, None,
      W("dev_deleted.cir", damage.lines_deleted(ext, r"^M\$1 ")), expect=r"extracted 29 differs")
    f("input_tcount_extracted_model_word", check_cell, cell, None,
      W("model_word.cir", damage.word_changed(ext, r"^M\$1 ", "sg13_lv_nmos", "sg13_lv_nmox")),
      expect=r"model_word\.cir: unreadable device line")
    f("input_tcount_extracted_width_word", check_cell, cell, None,
      W("width_word.cir", damage.word_changed(ext, r"^M\$1 ", "W=0.74u", "W=0.5u")),
      expect=r"W=0\.5u is no whole number")
    f("input_tcount_extracted_empty", check_cell, cell, None,
      W("empty.cir", damage.lines_deleted(ext, r"^(M|\+)")), expect=r"empty\.cir: no device")
    f("input_tcount_cdl_removed", check_cell, cell, damage.missing(WORK, "x.cdl"), expect=r"x\.cdl missing")
    f("input_tcount_cdl_ng_word", check_cell, cell, W("ng_word.cdl", damage.word_changed(cdl, r"^M", "ng=1", "ng=one")),
      expect=r"ng_word\.cdl: unreadable device line")
    f("input_tcount_stick_run_deleted", check_cell, cell, None, None,
      W("norun.stick", damage.lines_deleted(stick, r"^run ")), expect=r"norun\.stick: no run line")
    want, _ = tcount.table()
    doc = open(DOC).read()
    f("input_tcount_doc_removed", check_doc, damage.missing(WORK, "tc.md"), want, expect=r"tc\.md missing")
    f("input_tcount_doc_truncated", check_doc, W("tc_trunc.md", damage.truncated(doc)), want, expect=r"table row \d+")
    f("input_tcount_doc_table_deleted", check_doc, W("tc_notable.md", damage.section_deleted(doc, r"^\| cell \|")),
      want, expect=r"no table")
    f("input_tcount_doc_count_word", check_doc,
      W("tc_word.md", damage.word_changed(doc, r"^\| AND8_X1 ", "30", "31")), want, expect=r"'\| AND8_X1 \| 31")


def main():
    cells = tcount.logic_cells()
    yk.say(bool(cells), f"tcount logic cells ({len(cells)})", "no logic cell in cells/*.stick")
    for cell in cells:
        check_cell(cell)
    want, _ = tcount.table()
    check_doc(DOC, want)
    damaged_inputs()


if __name__ == "__main__":
    main()
