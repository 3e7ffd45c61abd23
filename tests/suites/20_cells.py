#!/usr/bin/env python3
"""Every cell: kit DRC zero errors between TAPs, LVS match (or the structural check for TAP/FILL),
(the all-pairs abutment array: 26_abut.py). Reads the reports `make` wrote this run (build/reports):
- <CELL> kit DRC / LVS: build/reports/cells/<CELL>.txt (scripts/check_cell.py), one line
  '<CELL> drc=<n> <rule:count..> lvs=<result> lvs_s=<t>', newer than build/gds/<CELL>.gds; drc=0, and
  lvs=match (logic) or structural-ok (TAP, FILL, TIE without devices).
- cells_drc_run: build/reports/cells_drc.txt (scripts/check_cells_drc.py, the one kit DRC run on every
  TAP|cell|TAP): one line per cell of cells/*.stick, then 'ALLCELLS drc=<n> cells=<k> unattributed=0 ..'
  with k the number of cells and n the items of the cells' lines (an unattributed item is on every line).
A line the check cannot read (missing, empty, another cell's, a field missing or not a number, a kit run
that did not finish: 'failed ... error: <why>') is a failure naming the file and what is wrong.
Inputs removed or garbled (printed as input_<gate>_<how>, each must fail): copies in build/test_cells/.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "tests", "lib"))
import damage  # noqa: E402
import yarqkit as yk  # noqa: E402

WORK = os.path.join(yk.BUILD, "test_cells")
CELLS_DRC = os.path.join(yk.BUILD, "reports", "cells_drc.txt")


def fields(line):
    """{key: value} of the 'key=value' words before any 'error:' of a report line."""
    head = line.split(" error: ", 1)[0]
    return dict(w.split("=", 1) for w in head.split()[1:] if "=" in w)


def judge_cell(cell, rep, gds):
    """The two gates of one cell on its report rep (fresh against gds)."""
    dname, lname = f"{cell} kit DRC TAP|cell|TAP zero errors", f"{cell} LVS {want_lvs(cell)}"
    if not os.path.exists(rep):
        yk.say(False, dname, f"{rep}: missing; run make")
        return yk.say(False, lname, f"{rep}: missing; run make")
    lines = open(rep).read().splitlines()
    if any(" error: " in ln for ln in lines):  # a kit run that did not finish (its report is dated 1970)
        yk.say(False, dname, f"{rep}: {' | '.join(lines)}")
        return yk.say(False, lname, f"{rep}: {' | '.join(lines)}")
    if os.path.getmtime(rep) < os.path.getmtime(gds):
        yk.say(False, dname, f"{rep}: older than {gds}; run make")
        return yk.say(False, lname, f"{rep}: older than {gds}; run make")
    line = lines[0] if len(lines) == 1 else None
    if line is None or line.split()[:1] != [cell]:
        why = f"{rep}: want one line starting '{cell}', found {len(lines)} lines: {' | '.join(lines)[:120]!r}"
        yk.say(False, dname, why)
        return yk.say(False, lname, why)
    f = fields(line)
    drc = f.get("drc")
    yk.say(drc == "0", dname, f"{rep}: " + (f"no drc= field: {line}" if drc is None else line))
    lvs = f.get("lvs")
    return yk.say(lvs == want_lvs(cell), lname, f"{rep}: " + (f"no lvs= field: {line}" if lvs is None else line))


def want_lvs(cell):
    return "match" if yk.recipe_kind(cell) == "logic" else "structural-ok"


def judge_cells_drc(path, cells):
    """cells_drc_run: the one-run kit DRC report holds one line per cell and a summary that adds up."""
    name = "cells_drc_run"
    if not os.path.exists(path):
        return yk.say(False, name, f"{path}: missing; run make")
    lines = [ln for ln in open(path).read().splitlines() if ln.strip()]
    summary = [ln for ln in lines if ln.split()[0] == "ALLCELLS"]
    if len(summary) != 1 or lines[-1] != summary[0]:
        return yk.say(False, name, f"{path}: want one closing 'ALLCELLS ...' line, found {len(summary)}: "
                                   f"{' | '.join(summary)[:200]}")
    s = fields(summary[0])
    numbers = all(re.fullmatch(r"\d+", s.get(k, "")) for k in ("drc", "cells", "unattributed"))
    if " error: " in summary[0] or not numbers:
        return yk.say(False, name, f"{path}: {summary[0]}")
    per = {}
    for ln in lines[:-1]:
        c, f = ln.split()[0], fields(ln)
        if c in per or c not in cells or not re.fullmatch(r"\d+", f.get("drc", "")):
            return yk.say(False, name, f"{path}: line not one of a cell with drc=<n>: {ln}")
        per[c] = int(f["drc"])
    missing = [c for c in cells if c not in per]
    n, k, lost = int(s["drc"]), int(s["cells"]), int(s["unattributed"])
    why = []
    if missing:
        why.append(f"no line for {' '.join(missing)}")
    if k != len(cells):
        why.append(f"cells={k}, cells/*.stick holds {len(cells)}")
    if lost:
        why.append(f"{lost} items under no cell")
    if not missing and n != sum(per.values()) - (len(cells) - 1) * lost:
        why.append(f"drc={n}, the cells' lines add up to {sum(per.values()) - (len(cells) - 1) * lost}")
    return yk.say(not why, name, f"{path}: " + "; ".join(why) if why else "")


def input_cases(cells):
    """Removed and garbled copies of the reports: every gate must fail on each. A cell's report is one line:
    cut short, it is the first half of its characters."""
    cell = "INV_X1" if "INV_X1" in cells else cells[0]
    rep = os.path.join(yk.BUILD, "reports", "cells", cell + ".txt")
    gds = os.path.join(yk.GDS_DIR, cell + ".gds")
    if not os.path.exists(rep):
        yk.say(False, "input cases of the cell report", f"{rep}: missing, nothing to damage")
    else:
        text = open(rep).read()
        w = os.path.join(WORK, "cell")
        g = "input_cell_report"
        damage.expect_fail(f"{g}_removed", judge_cell, cell, damage.missing(w, cell + ".txt"), gds,
                           expect=r"missing")
        damage.expect_fail(f"{g}_truncated", judge_cell, cell, damage.write(w + "/truncated", cell + ".txt",
                           text[:len(text) // 2]), gds, expect=r"no lvs= field|LVS \S+: \S+: \S+ drc=\S+ lvs=\S*$")
        damage.expect_fail(f"{g}_drc_word", judge_cell, cell, damage.write(w + "/drc_word", cell + ".txt",
                           damage.word_changed(text, "drc=", "0", "zero")), gds, expect=r"drc=zero")
        damage.expect_fail(f"{g}_lvs_word", judge_cell, cell, damage.write(w + "/lvs_word", cell + ".txt",
                           damage.word_changed(text, "lvs=", "match", "failed")), gds, expect=r"lvs=failed")
        damage.expect_fail(f"{g}_lvs_field_deleted", judge_cell, cell, damage.write(w + "/lvs_field", cell + ".txt",
                           re.sub(r" lvs=\S+", "", text)), gds, expect=r"no lvs= field")
        damage.expect_fail(f"{g}_other_cell", judge_cell, cell, damage.write(w + "/other", cell + ".txt",
                           damage.word_changed(text, "drc=", cell, "NAND2_X1")), gds, expect=r"want one line")
        failed = damage.write(w + "/failed", cell + ".txt", f"{cell} drc=0 lvs=failed lvs_s=0.1 error: kit LVS run "
                              f"build/check/{cell}/lvs: exit 2 (build/check/{cell}/lvs/run.log)\n")
        os.utime(failed, (0, 0))  # as scripts/check_cell.py dates a failed run's report
        damage.expect_fail(f"{g}_run_failed", judge_cell, cell, failed, gds, expect=r"lvs=failed .*error: ")
    if not os.path.exists(CELLS_DRC):
        yk.say(False, "input cases of cells_drc_run", f"{CELLS_DRC}: missing, nothing to damage")
        return
    text = open(CELLS_DRC).read()
    w = os.path.join(WORK, "cells_drc")
    g = "input_cells_drc_run"
    damage.expect_fail(f"{g}_removed", judge_cells_drc, damage.missing(w, "cells_drc.txt"), cells, expect=r"missing")
    damage.expect_fail(f"{g}_truncated", judge_cells_drc, damage.write(w + "/truncated", "cells_drc.txt",
                       damage.truncated(text)), cells, expect=r"closing 'ALLCELLS")
    damage.expect_fail(f"{g}_cell_line_deleted", judge_cells_drc, damage.write(w + "/line", "cells_drc.txt",
                       damage.lines_deleted(text, rf"^{cell} ")), cells, expect=rf"no line for {cell}")
    damage.expect_fail(f"{g}_summary_word", judge_cells_drc, damage.write(w + "/word", "cells_drc.txt",
                       damage.word_changed(text, "^ALLCELLS ", "0", "none")), cells,
                       expect=r"FAIL cells_drc_run: .*ALLCELLS")
    damage.expect_fail(f"{g}_run_failed", judge_cells_drc, damage.write(w + "/failed", "cells_drc.txt",
                       f"ALLCELLS drc=failed cells={len(cells)} error: kit DRC run build/check/ALLCELLS/drc: "
                       "no report\n"),
                       cells, expect=r"drc=failed")


def main():
    cells = yk.cells()
    judge_cells_drc(CELLS_DRC, cells)
    for cell in cells:
        judge_cell(cell, os.path.join(yk.BUILD, "reports", "cells", cell + ".txt"),
                   os.path.join(yk.GDS_DIR, cell + ".gds"))
    try:
        input_cases(cells)
    except Exception as e:  # a damage that could not be made (damage.Unchanged) or a crash: a failure
        yk.say(False, "input cases of the cell gates", f"{type(e).__name__}: {e}")


if __name__ == "__main__":
    main()
# The abutment array (every pair, every orientation, across both rails): tests/suites/26_abut.py.
