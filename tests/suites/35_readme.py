#!/usr/bin/env python3
"""README's area table equals the one made from the GDS of this build; its limits table equals the one
made from the committed slow-corner Liberty; each figure of the Cells prose (written, not generated) under the table
(CELLS_CLAIMS: widths from the table, ratios from docs/compare.md, the compare load) equals its source
rounded to the digits it is written with. The Blocks section's figures are generated (scripts/figures.py)
and checked by tests/suites/36_figures.py.

Removed and garbled inputs (tests/lib/damage.py), judged by the same functions on damaged copies in
build/test_readme, each of which must fail: the README removed, truncated, without its area table, limits
table or Cells prose, with a word changed in a row of each table and in a prose figure; docs/compare.md
removed and without INV_X1's or MX2_X1's row; the GDS folder removed; the slow-corner Liberty removed."""
import os
import re
import shutil
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path[:0] = [os.path.join(ROOT, "scripts"), os.path.join(ROOT, "tests", "lib"), os.path.join(ROOT, "char")]
import area_table  # noqa: E402
import damage  # noqa: E402
import limits_table  # noqa: E402
import yarqkit as yk  # noqa: E402
import bench as B  # noqa: E402
import compare  # noqa: E402

README = os.path.join(yk.ROOT, "README.md")
COMPARE = os.path.join(yk.ROOT, "docs", "compare.md")
WORK = os.path.join(yk.BUILD, "test_readme")
AREA_NAME = "README area table matches the built cells"
LIMITS_NAME = "README limits table matches lib/yarq_slow_1p08V_125C.lib"
PROSE_NAME = "README cells prose figures match the table and docs/compare.md"


def rel(p):
    return os.path.relpath(p, yk.ROOT)


def read(path, what):
    """The file's text, or None after a FAIL line naming it."""
    if not os.path.isfile(path):
        yk.say(False, what, f"{rel(path)} missing")
        return None
    return open(path).read()


def first_difference(got, want):
    g, w = got.strip().splitlines(), want.strip().splitlines()
    for k in range(max(len(g), len(w))):
        a, b = (g[k] if k < len(g) else "(none)"), (w[k] if k < len(w) else "(none)")
        if a != b:
            return f"row {k + 1}: README '{a[:90]}', regenerated '{b[:90]}'"
    return ""


def judge_table(name, readme, marker, want, how):
    """README section <!-- marker ... --> ... <!-- /marker --> equals want (a table text, or an error)."""
    text = read(readme, name)
    if text is None:
        return False
    m = re.search(rf"<!-- {marker}[^>]*-->\n(.*?)\n<!-- /{marker} -->", text, re.S)
    if not m:
        return yk.say(False, name, f"{rel(readme)}: no <!-- {marker} --> ... <!-- /{marker} --> section")
    if isinstance(want, Exception):
        return yk.say(False, name, f"cannot make the table: {want}")
    why = first_difference(m.group(1), want)
    return yk.say(not why, name, f"{why} (regenerate with {how})")


def area_want(compare_path=COMPARE, gds_dir=None):
    try:
        return area_table.table(compare_path, gds_dir)
    except (area_table.TableError, OSError, RuntimeError) as e:
        return e


def limits_want(slow=None, typ=None):
    """limits_table.table() on the given Liberty files (its module paths, put back after)."""
    saved = limits_table.SLOW, limits_table.TYP
    limits_table.SLOW, limits_table.TYP = slow or saved[0], typ or saved[1]
    try:
        for p in (limits_table.SLOW, limits_table.TYP):
            if not os.path.isfile(p):
                return FileNotFoundError(f"{rel(p)} missing")
        return limits_table.table()
    except (OSError, ValueError, IndexError, KeyError) as e:
        return e
    finally:
        limits_table.SLOW, limits_table.TYP = saved


def check_area(readme=README, compare_path=COMPARE, gds_dir=None, want=None):
    return judge_table(AREA_NAME, readme, "area-table", want if want is not None else area_want(compare_path, gds_dir),
                       "scripts/area_table.py")


def check_limits(readme=README, slow=None, want=None):
    return judge_table(LIMITS_NAME, readme, "limits-table", want if want is not None else limits_want(slow),
                       "scripts/limits_table.py")


# The Cells prose under the table (written, not generated) quotes figures of the table and of docs/compare.md; each is
# held to its source, rounded to the digits it is written with (README.md keeps the numbers short).
def table_rows(md):
    return {w[0]: w for w in ([c.strip() for c in l.strip().strip("|").split("|")] for l in md.splitlines()
                              if l.startswith("| ")) if w and w[0] not in ("cell",) and not w[0].startswith("---")}


def pair(text):
    """'a / b (r)' -> (a, b) as floats."""
    m = re.match(r"\s*([\d.]+) / ([\d.]+)", text)
    if not m:
        raise ValueError(f"'{text}' is no 'a / b (r)' pair")
    return float(m.group(1)), float(m.group(2))


COLS = {"Cin": 3, "delay": 4}
AREA, CMP = {}, {}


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


def judge_prose(readme=README, compare_path=COMPARE, area=None):
    """Every CELLS_CLAIMS phrase is in the README's Cells prose and each figure equals its source (the area
    table area, or the one area_table.py makes; docs/compare.md's cell table)."""
    text = read(readme, PROSE_NAME)
    cmp_text = read(compare_path, PROSE_NAME) if text is not None else None
    if text is None or cmp_text is None:
        return False
    area = area if area is not None else area_want(compare_path)
    if isinstance(area, Exception):
        return yk.say(False, PROSE_NAME, f"cannot make the area table: {area}")
    AREA.clear()
    AREA.update(table_rows(area))
    CMP.clear()
    CMP.update(table_rows(cmp_text.split("<!-- notes:")[0]))
    if not CMP:
        return yk.say(False, PROSE_NAME, f"{rel(compare_path)}: no cell table")
    a = text.find("<!-- /area-table -->")
    b = text.find("\n## ", a)
    if a < 0 or b < 0:
        return yk.say(False, PROSE_NAME, f"{rel(readme)}: no Cells prose (from <!-- /area-table --> to the next ## heading)")
    prose = text[a:b]
    bad = []
    for phrase, values in CELLS_CLAIMS:
        m = re.search(phrase, prose, re.S)
        if not m:
            bad.append(f"phrase /{phrase}/ not found")
            continue
        try:
            want = values()
        except (KeyError, IndexError, TypeError, ValueError, ZeroDivisionError) as e:
            bad.append(f"'{' '.join(m.group(0).split())}': source unreadable ({e!r})")
            continue
        for k, vs in enumerate(want):
            w = m.group(k + 1)
            half = 0.5 * 10 ** -(len(w.split(".")[1]) if "." in w else 0)
            for v in vs:
                if abs(v - float(w)) > half + 1e-9:
                    bad.append(f"'{w}' in '{' '.join(m.group(0).split())}': the source gives {v:.6g}")
    if "the kit's area" in prose:
        try:
            r = area_ratio("XOR2_X1")
            if abs(r - 1) > 5e-4:
                bad.append(f"XOR2_X1 'the kit's area': area ratio {r:.4g}")
        except (KeyError, IndexError, ValueError, ZeroDivisionError) as e:
            bad.append(f"XOR2_X1 'the kit's area': source unreadable ({e!r})")
    return yk.say(not bad, PROSE_NAME, "; ".join(bad[:4]))


def damaged_inputs(area, limits):
    f = damage.expect_fail
    W = lambda name, text: damage.write(WORK, name, text)  # noqa: E731
    text, cmp_text = open(README).read(), open(COMPARE).read()
    gone = damage.missing(WORK, "README.md")
    f("input_readme_area_removed", check_area, gone, want=area, expect=r"README\.md missing")
    f("input_readme_area_section_deleted", check_area,
      W("no_area.md", damage.section_deleted(text, r"^<!-- area-table", r"^<!-- /area-table")), want=area,
      expect=r"no <!-- area-table -->")
    f("input_readme_area_row_word", check_area, W("area_word.md", damage.word_changed(text, r"^\| INV_X1 \|", "1.44", "1.92")),
      want=area, expect=r"README '\| INV_X1 \| 1\.92")
    f("input_readme_area_compare_removed", check_area, README, damage.missing(WORK, "compare.md"),
      expect=r"compare\.md missing")
    f("input_readme_area_compare_row_deleted", check_area, README,
      W("cmp_noinv.md", damage.lines_deleted(cmp_text, r"^\| INV_X1 \|")), expect=r"no row for INV_X1")
    f("input_readme_area_gds_removed", check_area, README, COMPARE, damage.missing(WORK, "gds"),
      expect=r"gds/\w+\.gds missing")
    f("input_readme_limits_removed", check_limits, gone, want=limits, expect=r"README\.md missing")
    f("input_readme_limits_truncated", check_limits, W("trunc.md", damage.truncated(text)), want=limits,
      expect=r"no <!-- limits-table -->")
    f("input_readme_limits_section_deleted", check_limits,
      W("no_limits.md", damage.section_deleted(text, r"^<!-- limits-table", r"^<!-- /limits-table")), want=limits,
      expect=r"no <!-- limits-table -->")
    lim_row = re.search(r"^\| INV_X1 \| Y: ([\d.]+)", text, re.M).group(1)
    f("input_readme_limits_row_word", check_limits,
      W("limits_word.md", damage.word_changed(text, r"^\| INV_X1 \| Y:", lim_row, "9.999")), want=limits,
      expect=r"README '\| INV_X1 \| Y: 9\.999")
    f("input_readme_limits_liberty_removed", check_limits, README, damage.missing(WORK, "slow.lib"),
      expect=r"slow\.lib missing")
    f("input_readme_prose_removed", judge_prose, gone, area=area, expect=r"README\.md missing")
    f("input_readme_prose_truncated", judge_prose, W("trunc.md", damage.truncated(text)), area=area,
      expect=r"no Cells prose|not found")
    f("input_readme_prose_section_deleted", judge_prose,
      W("no_prose.md", damage.section_deleted(text, r"^<!-- /area-table", r"^## ")), area=area,
      expect=r"no Cells prose")
    f("input_readme_prose_figure_word", judge_prose,
      W("prose_word.md", damage.word_changed(text, r"O21AI_X2 is \d", "2.40", "2.88")), area=area,
      expect=r"'2\.88' in")
    f("input_readme_prose_compare_removed", judge_prose, README, damage.missing(WORK, "compare.md"), area=area,
      expect=r"compare\.md missing")
    f("input_readme_prose_compare_row_deleted", judge_prose, README,
      W("cmp_nomx2.md", damage.lines_deleted(cmp_text, r"^\| MX2_X1 \|")), area=area,
      expect=r"source unreadable \(KeyError\('MX2_X1'")


def main():
    if os.path.isdir(WORK):
        shutil.rmtree(WORK)
    area, limits = area_want(), limits_want()
    check_area(want=area)
    check_limits(want=limits)
    judge_prose(area=area)
    damaged_inputs(area, limits)


if __name__ == "__main__":
    main()
