#!/usr/bin/env python3
"""No cell of ours equals a kit cell (XOR of Activ, GatPoly, Metal1; scripts/xor_kit.py).
- build/reports/xor_kit.txt (written here) holds exactly one parsed line for each cell of cells/*.stick,
  and each says 'equal=-' (a cell missing from the report, a line twice or an unparsed line fails);
- planted: the kit's inv_1 copied under another name must be reported equal to sg13g2_inv_1, xor_ratio 0;
- removed and garbled inputs (tests/lib/damage.py), each of which must fail: the report (removed,
  truncated, a word changed, a cell's line reported equal), the planted case's line (garbled, not found
  equal), a cell's GDS and the kit's GDS missing, a kit GDS without sg13g2_ cells."""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "scripts"))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "lib"))
import damage  # noqa: E402
import xor_kit  # noqa: E402
import yarqkit as yk  # noqa: E402

import klayout.db as kdb  # noqa: E402

REPORT = os.path.join(yk.BUILD, "reports", "xor_kit.txt")
WORK = os.path.join(yk.BUILD, "xor_kit")
LINE = re.compile(r"^(\S+) equal=(\S+) nearest=(sg13g2_\w+) xor_ratio=(\d+\.\d+)$")
PLANTED = "INV_COPY"


def parse(line):
    """(cell, [equal kit cells], nearest, ratio) of a report line, or None when unparsed."""
    m = LINE.match(line)
    if not m:
        return None
    eq = [] if m.group(2) == "-" else m.group(2).split(",")
    return m.group(1), eq, m.group(3), float(m.group(4))


def judge(path, cells):
    """One PASS/FAIL line per cell from the report at path."""
    if not cells:
        return yk.say(False, "XOR vs kit", "no cell to compare (cells/*.stick)")
    if not os.path.exists(path):
        return yk.say(False, "XOR vs kit report", f"{path}: missing")
    seen = {}
    for ln in open(path).read().splitlines():
        p = parse(ln)
        if p is None:
            yk.say(False, "XOR vs kit report", f"unparsed line: {ln!r}")
            continue
        if p[0] in seen:
            yk.say(False, f"XOR vs kit report: {p[0]}", "two lines")
        seen[p[0]] = (p, ln)
    for c in sorted(set(seen) - set(cells)):
        yk.say(False, f"XOR vs kit report: {c}", "not a cell of cells/*.stick")
    for c in cells:
        if c not in seen:
            yk.say(False, f"XOR vs kit: {c} equals no kit cell", f"no line for {c} in {path}")
            continue
        (_, eq, _, _), ln = seen[c]
        yk.say(not eq, f"XOR vs kit: {c} equals no kit cell", ln)


def judge_planted(line):
    """The renamed kit cell's line: found equal to sg13g2_inv_1 with xor_ratio 0."""
    name = "XOR check catches a renamed kit cell"
    p = parse(line.strip())
    if p is None:
        return yk.say(False, name, f"unparsed line: {line.strip()!r}")
    return yk.say(p[0] == PLANTED and "sg13g2_inv_1" in p[1] and p[3] == 0.0, name, line.strip())


def planted_gds():
    """The kit's inv_1 copied under the name PLANTED; returns its path."""
    kit = kdb.Layout()
    kit.read(yk.KIT_GDS)
    src = kit.cell("sg13g2_inv_1")
    copy = kdb.Layout()
    copy.dbu = kit.dbu
    c = copy.create_cell(PLANTED)
    c.copy_tree(src)
    path = os.path.join(WORK, PLANTED + ".gds")
    os.makedirs(WORK, exist_ok=True)
    copy.write(path)
    return path


def damaged_inputs(cells, planted_line):
    ef = damage.expect_fail
    w = lambda name, text: damage.write(os.path.join(WORK, "damage"), name, text)  # noqa: E731
    if not os.path.exists(REPORT):
        yk.say(False, "input cases on the XOR report", f"{REPORT}: missing")
    else:
        text = open(REPORT).read()
        first = text.split()[0]
        ef("input_xor_kit_report_removed", judge, damage.missing(WORK, "xor_kit.txt"), cells, expect="missing")
        ef("input_xor_kit_report_truncated", judge, w("truncated.txt", damage.truncated(text)), cells,
           expect=f"no line for {cells[len(cells) // 2]} ")
        ef("input_xor_kit_report_word_changed", judge,
           w("word.txt", damage.word_changed(text, "^" + re.escape(first) + " ", "equal=-", "equals=-")), cells,
           expect="unparsed line")
        ef("input_xor_kit_report_cell_equal", judge,
           w("equal.txt", damage.word_changed(text, "^" + re.escape(first) + " ", "equal=-", "equal=sg13g2_inv_1")), cells,
           expect=f"{re.escape(first)} equals no kit cell: {re.escape(first)} equal=sg13g2_inv_1")
    if planted_line:
        ef("input_xor_kit_planted_word_changed", judge_planted,
           damage.word_changed(planted_line, "^" + PLANTED, "xor_ratio=0.000", "xor_ratio=0.0.0"), expect="unparsed line")
        ef("input_xor_kit_planted_not_found", judge_planted,
           damage.word_changed(planted_line, "^" + PLANTED, planted_line.split()[1], "equal=-"), expect="equal=-")
    gds = os.path.join(yk.GDS_DIR, cells[0] + ".gds")
    ef("input_xor_kit_cell_gds_removed", xor_kit.main, [damage.missing(WORK, cells[0] + ".gds")], expect="missing")
    ef("input_xor_kit_kit_gds_removed", xor_kit.main, [gds], damage.missing(WORK, "sg13g2_stdcell.gds"), expect="missing")
    ef("input_xor_kit_kit_gds_wrong", xor_kit.main, [gds], gds, expect="no sg13g2_ cell")


def main():
    cells = yk.cells()
    if os.path.exists(REPORT):
        os.remove(REPORT)   # a run that fails leaves no old report behind
    try:
        lines = xor_kit.main([os.path.join(yk.GDS_DIR, c + ".gds") for c in cells])
    except RuntimeError as e:
        yk.say(False, "XOR vs kit", str(e))
        lines = None
    if lines is not None:
        os.makedirs(os.path.dirname(REPORT), exist_ok=True)
        with open(REPORT, "w") as f:
            f.write("\n".join(lines) + "\n")
        judge(REPORT, cells)
    planted = None
    try:
        planted = xor_kit.main([planted_gds()])[0]
        judge_planted(planted)
    except RuntimeError as e:
        yk.say(False, "XOR check catches a renamed kit cell", str(e))
    damaged_inputs(cells, planted)


if __name__ == "__main__":
    main()
