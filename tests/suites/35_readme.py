#!/usr/bin/env python3
"""README's area table equals the one made from the GDS of this build; its limits table equals the one
made from the committed slow-corner Liberty; each figure of the hand-written Cells prose under the table
(CELLS_CLAIMS: widths from the table, ratios from docs/compare.md, the compare load) equals its source
rounded to the digits it is written with. The Blocks section's figures are generated (scripts/figures.py)
and checked by tests/suites/36_figures.py."""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "scripts"))
import area_table  # noqa: E402
import limits_table  # noqa: E402
import yarqkit as yk  # noqa: E402

text = open(os.path.join(yk.ROOT, "README.md")).read()
m = re.search(r"<!-- area-table[^>]*-->\n(.*?)\n<!-- /area-table -->", text, re.S)
yk.say(bool(m) and m.group(1).strip() == area_table.table().strip(), "README area table matches the built cells",
       "regenerate with scripts/area_table.py")
m = re.search(r"<!-- limits-table[^>]*-->\n(.*?)\n<!-- /limits-table -->", text, re.S)
try:
    want = limits_table.table().strip()
except (OSError, ValueError, IndexError) as e:
    want = f"unreadable: {e}"
yk.say(bool(m) and m.group(1).strip() == want, "README limits table matches lib/yarq_slow_1p08V_125C.lib",
       "regenerate with scripts/limits_table.py")

# The hand-written Cells prose under the table quotes figures of the table and of docs/compare.md; each is
# held to its source, rounded to the digits it is written with (README.md keeps the numbers short).
sys.path.insert(0, os.path.join(yk.ROOT, "char"))
import bench as B  # noqa: E402
import compare  # noqa: E402


def table_rows(md):
    return {w[0]: w for w in ([c.strip() for c in l.strip().strip("|").split("|")] for l in md.splitlines()
                              if l.startswith("| ")) if w and w[0] not in ("cell",) and not w[0].startswith("---")}


def pair(text):
    """'a / b (r)' -> (a, b) as floats."""
    m = re.match(r"\s*([\d.]+) / ([\d.]+)", text)
    return (float(m.group(1)), float(m.group(2))) if m else None


AREA = table_rows(area_table.table())
CMP = table_rows(open(os.path.join(yk.ROOT, "docs", "compare.md")).read().split("<!-- notes:")[0])
COLS = {"Cin": 3, "delay": 4}


def width(cell):
    return float(AREA[cell][1])


def kit_width(cell):
    return float(AREA[cell][5].split(" x ")[0])


def cmp_ratio(cell, col):
    a, b = pair(CMP[cell][COLS[col]])
    return a / b


def area_ratio(cell):
    return float(AREA[cell][3]) / float(AREA[cell][6])


CELLS_CLAIMS = [  # (phrase with one group per figure, [[source values of group 1], [.. of group 2], ..])
    (r"NAND3_X1: (\d+\.\d+) vs (\d+\.\d+) um\)",
     lambda: [[width(c) for c in ("AND2_X1", "BUF_X2", "NAND3_X1")],
              [kit_width(c) for c in ("AND2_X1", "BUF_X2", "NAND3_X1")]]),
    (r"costs width: (\d+\.\d+) um against the\s+kit's (\d+\.\d+)",
     lambda: [[width("MX2_X1")], [kit_width("MX2_X1")]]),
    (r"It is (\d+\.\d+)x the\s+kit's delay", lambda: [[cmp_ratio("MX2_X1", "delay")]]),
    (r"\(Cin (\d+\.\d+)x the kit's buffered inputs\)", lambda: [[cmp_ratio("MX2_X1", "Cin")]]),
    (r"(\d+\.\d+) um wide like the kit's nand2_2/nor2_2, (\d+\.\d+)x their area",
     lambda: [[width("NAND2_X2"), width("NOR2_X2"), kit_width("NAND2_X2"), kit_width("NOR2_X2")],
              [area_ratio("NAND2_X2"), area_ratio("NOR2_X2")]]),
    (r"have the kit's widths \((\d+\.\d+), (\d+\.\d+)\)",
     lambda: [[width("INV_X8"), kit_width("INV_X8")], [width("BUF_X8"), kit_width("BUF_X8")]]),
    (r"so it is (\d+\.\d+)x the kit's delay at (\d+) fF with (\d+\.\d+)x its Cin",
     lambda: [[cmp_ratio("BUF_X8", "delay")], [B.LOADS[compare.JL] * 1000], [cmp_ratio("BUF_X8", "Cin")]]),
    (r"XOR2_X1 is the dual of XNOR2_X1 .*?: the kit's area, (\d+\.\d+)x its delay",
     lambda: [[cmp_ratio("XOR2_X1", "delay")]]),
    (r"BUF_X1 \(the blocks'\s+port buffer, the kit's buf_1 transistor sizes\) is (\d+\.\d+) um against buf_1's (\d+\.\d+)",
     lambda: [[width("BUF_X1")], [kit_width("BUF_X1")]]),
    (r"shares it; the paper's 9 T\s+encoder is pass-transistor logic\), (\d+\.\d+) um \(was 16 T",
     lambda: [[width("CMPENC_X1")]]),
    (r"EQN = OAI21\(An, B, GN\),\s+12 T, (\d+\.\d+) um\.", lambda: [[width("CMPENCN_X1")]]),
    (r"G the X1 OAI21 \(it feeds one gate\), 14 T, (\d+\.\d+) um;", lambda: [[width("CMPMRGP_X2")]]),
    (r"A21OI_X1, A21O_X1, A221OI_X1 and A21OI_X2 have the kit's widths\s+\((\d+\.\d+), (\d+\.\d+), (\d+\.\d+), (\d+\.\d+) um\)",
     lambda: [[width(c), kit_width(c)] for c in ("A21OI_X1", "A21O_X1", "A221OI_X1", "A21OI_X2")]),
    (r"O21AI_X2 is (\d+\.\d+) um \(the kit has no o21ai_2\)", lambda: [[width("O21AI_X2")]]),
    (r"O21AI_X1 is one site wider than o21ai_1 \((\d+\.\d+) um\) and A22OI_X1 two sites wider than a22oi_1 \((\d+\.\d+) um\)",
     lambda: [[width("O21AI_X1"), kit_width("O21AI_X1") + 0.48], [width("A22OI_X1"), kit_width("A22OI_X1") + 0.96]]),
]


def check_cells_prose():
    a = text.find("<!-- /area-table -->")
    b = text.find("\n## ", a)
    prose = text[a:b] if a >= 0 and b > a else ""
    bad = []
    for phrase, values in CELLS_CLAIMS:
        m = re.search(phrase, prose, re.S)
        if not m:
            bad.append(f"phrase /{phrase}/ not found")
            continue
        try:
            want = values()
        except (KeyError, IndexError, TypeError, ValueError, ZeroDivisionError) as e:
            bad.append(f"'{m.group(0)}': source unreadable ({e!r})")
            continue
        for k, vs in enumerate(want):
            w = m.group(k + 1)
            half = 0.5 * 10 ** -(len(w.split(".")[1]) if "." in w else 0)
            for v in vs:
                if abs(v - float(w)) > half + 1e-9:
                    bad.append(f"'{w}' in '{' '.join(m.group(0).split())}': the source gives {v:.6g}")
    if "the kit's area" in prose and abs(area_ratio("XOR2_X1") - 1) > 5e-4:
        bad.append(f"XOR2_X1 'the kit's area': area ratio {area_ratio('XOR2_X1'):.4g}")
    return bad


try:
    bad = check_cells_prose()
except (KeyError, IndexError) as e:
    bad = [f"table unreadable: {e!r}"]
yk.say(not bad, "README cells prose figures match the table and docs/compare.md", "; ".join(bad[:4]))
