#!/usr/bin/env python3
"""Every reported figure of README.md, docs/compare.md, docs/blocks.md and docs/blocks-kit.md against its
one source. Prints PASS/FAIL lines. Needs `make` (build/reports) first.

- figures_rel_tol: scripts/figures.py compares with REL_TOL of tests/suites/50_views.py (0.5 %), on
  both sides and no more.
- figures_<section>: each section between <!-- figures:NAME --> markers (docs/blocks.md, docs/blocks-kit.md,
  README Blocks) equals the one scripts/figures.py regenerates from build/reports/blocks/{timing,spice}.txt,
  build/reports/blocks/<b>.txt, build/reports/signoff/<b>.txt, build/flow/<b>/final.{v,def} and the
  committed flow/kit/blocks_kit.txt: text identical, numbers within REL_TOL.
- figures_same_across_docs: a figure shown in two sections (or documents) is written the same way.
- figures_sta_one_value: the STA arrival of spice.txt equals timing.txt's (the documents show timing.txt's).
- figures_prose_<doc>: outside the generated sections (README: its Blocks section) no figure is typed by
  hand: every number with a decimal point or a unit is a setting of figures.py CONSTANTS, equal to its
  source file.
- compare_md_generated: docs/compare.md above its notes equals build/reports/compare.md (char/compare.py).
- compare_md_ours_from_liberty: our figures in docs/compare.md (Cin, delay, leakage, energy) equal
  lib/yarq_typ_1p20V_25C.lib at the compare point (char/compare.py liberty_figures), within REL_TOL.
- compare_md_kit_liberty: the kit-vs-Liberty section: Liberty figures equal the kit's Liberty, bench figures
  equal the kit column of the cell table, ratios and the median row follow from them.
- compare_md_ratios: every 'a / b (r)' of the cell tables has r = a / b within REL_TOL.
- compare_md_notes: each figure of the hand-written notes is a '<column> <ratio>' claim equal to its row.
- readme_compare_same: the README cell table writes area, kit area, area ratio and delay as docs/compare.md.
- planted_<doc>_1pct / _0p2pct (readme, blocks_md, blocks_kit_md, compare_md): one number of a copy of the
  document 1 % up must fail the document's check, 0.2 % up must pass it.
"""
import os
import re
import statistics
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path[:0] = [os.path.join(ROOT, d) for d in ("char", "scripts")]
os.chdir(ROOT)
import yarqkit as yk  # noqa: E402
import figures as F  # noqa: E402

say = yk.say
WORK = os.path.join(ROOT, "build", "test_figures")
DOC_NAME = {"readme": "readme", "blocks": "blocks_md", "kit": "blocks_kit_md"}


def read(p):
    with open(p) as f:
        return f.read()


# ---------------------------------------------------------------- generated sections
def check_doc(doc, text, S, rendered=None):
    """[problems] of one document's generated sections against their sources."""
    bad = []
    for n, (d, _) in F.SECTIONS.items():
        if d != doc:
            continue
        span = F.find(text, n)
        if span is None:
            bad.append(f"{n}: no single marker pair")
            continue
        try:
            r = rendered[n] if rendered and n in rendered else F.render(n, S)
        except F.SourceError as e:
            bad.append(f"{n}: {e}")
            continue
        why = F.compare(text[span[0]:span[1]], F.plain(r))
        if why:
            bad.append(f"{n}: {why}")
    return bad


def damaged(text, span, factor):
    """Copy of text with the first nonzero decimal number inside span multiplied by factor: (copy, token)."""
    for m in re.finditer(r"\d+\.\d+", text[span[0]:span[1]]):
        if float(m.group()) != 0:
            a, b = span[0] + m.start(), span[0] + m.end()
            return text[:a] + f"{float(m.group()) * factor:.6g}" + text[b:], m.group()
    return None, None


def planted(name, text, span, check, where):
    for tag, factor, caught in (("1pct", 1.01, True), ("0p2pct", 1.002, False)):
        copy, tok = damaged(text, span, factor) if span else (None, None)
        if copy is None:
            say(False, f"planted_{name}_{tag}", f"{where}: no number to damage")
            continue
        os.makedirs(WORK, exist_ok=True)
        with open(os.path.join(WORK, f"{name}_{tag}.md"), "w") as f:
            f.write(copy)
        found = bool(check(copy))
        say(found == caught, f"planted_{name}_{tag}",
            f"{tok} x{factor} in a copy of {where} was " + ("not caught" if caught else "rejected"))


def sections():
    S = F.Sources()
    rendered, committed = {}, {}
    texts = {d: read(p) for d, p in F.DOCS.items()}
    for n, (doc, _) in F.SECTIONS.items():
        span = F.find(texts[doc], n)
        try:
            rendered[n] = F.render(n, S)
        except F.SourceError as e:
            say(False, f"figures_{n}", str(e))
            continue
        if span is None:
            say(False, f"figures_{n}", f"{F.DOCS[doc]}: no single pair of {F.begin(n)} ... {F.end(n)}")
            continue
        old = texts[doc][span[0]:span[1]]
        why = F.compare(old, F.plain(rendered[n]))
        say(not why, f"figures_{n}", f"{F.DOCS[doc]}: {why} (regenerate: make figures)")
        if not why:
            committed[n] = F.committed_figures(old, rendered[n])
    # one figure, one writing, wherever it is shown
    seen, clash = {}, []
    for n, figs in committed.items():
        for key, txt in figs.items():
            if key in seen and seen[key][1] != txt:
                clash.append(f"{key.replace('|', ' ')}: '{seen[key][1]}' in {seen[key][0]}, '{txt}' in {n}")
            seen.setdefault(key, (n, txt))
    shared = sum(1 for n in committed for k in committed[n]) - len(seen)
    say(not clash and shared > 0, "figures_same_across_docs",
        "; ".join(clash[:3]) or ("no figure is shared between sections (tags lost?)" if committed
                                  else "no section matches its source (see above)"))
    # the spice table shows timing.txt's STA arrival: spice.txt's must be the same value
    try:
        bad = []
        for b in F.TIMED:
            for o in F.OUTPUTS:
                x, y = float(S.spice(b, o, "sta_ns")), float(S.timing(b, "typ", f"t_{o}_ns"))
                if abs(x - y) > F.REL_TOL * max(x, y):
                    bad.append(f"{b} {o}: spice.txt {x}, timing.txt {y}")
        say(not bad, "figures_sta_one_value", "; ".join(bad))
    except F.SourceError as e:
        say(False, "figures_sta_one_value", str(e))
    # hand-written prose: settings equal to their source, no other figure
    for doc in F.DOCS:
        bad, covered = F.check_constants(doc, texts[doc])
        stray = F.stray_figures(doc, texts[doc], covered)
        bad += [f"line {ln}: '{tok}' typed by hand ({line[:90]})" for ln, tok, line in stray]
        say(not bad, f"figures_prose_{DOC_NAME[doc]}", f"{F.DOCS[doc]}: " + "; ".join(bad[:3]))
    # planted: the first delay of each document's main block table, in a copy
    for doc, first in (("blocks", "blocks-timing"), ("kit", "kit-compare"), ("readme", "readme-blocks")):
        planted(DOC_NAME[doc], texts[doc], F.find(texts[doc], first),
                lambda t, doc=doc: check_doc(doc, t, S, rendered), F.DOCS[doc])


# ---------------------------------------------------------------- docs/compare.md
QCOL = {"cin": 3, "delay": 4, "leak": 5, "energy": 6}
PAIR = re.compile(r"^([-\d.]+|—) / ([-\d.]+|—) \(([-\d.]+|—)\)$")


def rows(text):
    """[[cells]] of every table row of text."""
    out = []
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("|---"):
            out.append([c.strip() for c in line.strip().strip("|").split("|")])
    return out


def close(a, b):
    return a == b or abs(a - b) <= F.REL_TOL * max(abs(a), abs(b))


def check_compare(text):
    """{test: [problems]} of docs/compare.md against the Liberty files and itself."""
    import cellinfo as ci
    import compare as C
    out = {k: [] for k in ("ours", "kit", "ratios", "notes")}
    head = text.split(C.NOTES)[0]
    main_part, _, kit_part = head.partition("## Our bench on the kit's schematic vs the kit's own Liberty")
    ours_lib, kit_lib = C.read_liberty(C.OUR_LIB), C.read_liberty(C.KIT_LIB)
    table = {r[0]: r for r in rows(main_part) if len(r) == 7 and r[0] != "cell"}
    if not table:
        out["ours"].append("no cell table")
    for cell, r in table.items():
        if r[1] == "no kit counterpart":
            continue
        try:
            want = C.liberty_figures(ours_lib, cell, C.first_arc(ci.load(cell), C.NEAREST[cell][1]))
        except ci.CellError as e:
            out["ours"].append(f"{cell}: {e}")
            continue
        for q, k in QCOL.items():
            m = PAIR.match(r[k])
            if q not in want:
                if r[k] != "—":
                    out["ours"].append(f"{cell} {q}: '{r[k]}', the Liberty has none")
                continue
            if not m or m.group(1) == "—" or not close(float(m.group(1)), want[q]):
                out["ours"].append(f"{cell} {q}: '{r[k]}', the Liberty gives {want[q]:.6g}")
    # every 'a / b (r)' of the tables
    for r in rows(head):
        for c in r:
            m = PAIR.match(c)
            if m and "—" not in m.groups() and float(m.group(2)) != 0:
                if not close(float(m.group(1)) / float(m.group(2)), float(m.group(3))):
                    out["ratios"].append(f"{r[0]}: '{c}'")
    # the kit's bench beside its Liberty
    krows = [r for r in rows(kit_part) if len(r) == 7 and r[0] != "kit cell"]
    if not krows or krows[-1][0] != "median (range)":
        out["kit"].append("no kit-vs-Liberty table with a median row")
        return out
    ratios = {q: [] for q in QCOL}
    for r in krows[:-1]:
        kit, ours, arc = r[0], [x.strip() for x in r[1].split(",")], r[2]
        try:
            want = C.liberty_figures(kit_lib, kit, tuple(arc.split("->")) if "->" in arc else None)
        except ci.CellError as e:
            out["kit"].append(f"{kit}: {e}")
            continue
        for q, k in QCOL.items():
            m = PAIR.match(r[k])
            if not m:
                if r[k] != "—" or (want.get(q) or 0) != 0:
                    out["kit"].append(f"{kit} {q}: '{r[k]}'")
                continue
            if not close(float(m.group(2)), want.get(q, 0.0)):
                out["kit"].append(f"{kit} {q}: Liberty '{m.group(2)}', the kit's Liberty gives {want.get(q, 0):.6g}")
            for o in ours:
                tm = PAIR.match(table.get(o, [""] * 7)[k])
                if not tm or tm.group(2) != m.group(1):
                    out["kit"].append(f"{kit} {q}: bench '{m.group(1)}' but the cell table's kit column of {o} "
                                      f"says '{tm.group(2) if tm else table.get(o, ['?'] * 7)[k]}'")
            if m.group(3) != "—":
                ratios[q].append(float(m.group(3)))
    med = krows[-1]
    for q, k in QCOL.items():
        m = re.match(r"^([\d.]+) \(([\d.]+) to ([\d.]+)\)$", med[k])
        rs = ratios[q]
        if not m or not rs or not close(float(m.group(1)), statistics.median(rs)) \
                or float(m.group(2)) != min(rs) or float(m.group(3)) != max(rs):
            out["kit"].append(f"median {q}: '{med[k]}', the rows give {statistics.median(rs) if rs else None}")
    out["notes"] = F.check_notes(text)
    return out


def compare_md():
    import contextlib
    import io
    import importlib.util
    committed = "docs/compare.md"
    text = read(committed)
    table = text.split("<!-- notes:")[0].rstrip() + "\n"
    os.makedirs(WORK, exist_ok=True)
    mine = os.path.join(WORK, "compare_committed.md")
    with open(mine, "w") as f:
        f.write(table)
    # the regenerated copy is make's build/reports/compare.md; compared as 50_views compares views
    spec = importlib.util.spec_from_file_location("views50", os.path.join(ROOT, "tests", "suites", "50_views.py"))
    v50 = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(v50)
    os.chdir(ROOT)
    if os.path.exists("build/reports/compare.md"):
        with contextlib.redirect_stdout(io.StringIO()) as out:
            ok = v50.check_equal("compare_md_generated", mine, "build/reports/compare.md", numeric=True)
        say(ok, "compare_md_generated", out.getvalue().strip().partition(": ")[2])
    else:
        say(False, "compare_md_generated", "build/reports/compare.md missing (run make)")
    say(v50.REL_TOL == F.REL_TOL and F.numbers_match("0.2000", "0.2009") and F.numbers_match("0.2009", "0.2000")
        and not F.numbers_match("0.2000", "0.2011") and not F.numbers_match("0.2000", "0.1989")
        and not F.numbers_match("a 0.2", "b 0.2"), "figures_rel_tol",
        f"scripts/figures.py REL_TOL {F.REL_TOL} vs tests/suites/50_views.py {v50.REL_TOL}, or not on both sides")
    try:
        res = check_compare(text)
    except Exception as e:  # noqa: BLE001 - one line, not a crash
        res = {k: [f"{type(e).__name__}: {e}"] for k in ("ours", "kit", "ratios", "notes")}
    say(not res["ours"], "compare_md_ours_from_liberty", "; ".join(res["ours"][:3]))
    say(not res["kit"], "compare_md_kit_liberty", "; ".join(res["kit"][:3]))
    say(not res["ratios"], "compare_md_ratios", "; ".join(res["ratios"][:3]))
    say(not res["notes"], "compare_md_notes", "; ".join(res["notes"][:3]))
    # planted: INV_X1's delay (ours) in a copy
    m = re.search(r"^\| INV_X1 \|[^\n]*", text, re.M)
    span = None
    if m:
        cols = m.group(0).split("|")
        start = m.start() + len("|".join(cols[:5])) + 1
        span = (start, start + len(cols[5]))

    def caught(t):
        r = check_compare(t)
        return r["ours"] + r["ratios"]
    planted("compare_md", text, span, caught, committed)
    # the README cell table writes what docs/compare.md writes
    readme = read("README.md")
    rt = {r[0]: r for r in rows(re.search(r"<!-- area-table[^>]*-->\n(.*?)\n<!-- /area-table -->", readme,
                                          re.S).group(1)) if len(r) == 10}
    ct = {r[0]: r for r in rows(text.split("<!-- notes:")[0]) if len(r) == 7}
    bad = []
    for cell, r in rt.items():
        c = ct.get(cell)
        m = PAIR.match(c[2]) if c else None
        if not m or r[4] == "-":  # TAP: no kit cell in the README table (compare.md: beside fill_2)
            continue
        if (r[3], r[6], r[7]) != m.groups():
            bad.append(f"{cell} area: README {r[3]} / {r[6]} ({r[7]}), compare.md {c[2]}")
        if "/" in c[4] and r[9] != c[4]:
            bad.append(f"{cell} delay: README {r[9]}, compare.md {c[4]}")
    say(not bad and bool(rt), "readme_compare_same", "; ".join(bad[:3]) or "no README cell table")


def main():
    sections()
    compare_md()


if __name__ == "__main__":
    main()
