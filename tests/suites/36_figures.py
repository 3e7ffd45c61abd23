#!/usr/bin/env python3
"""Every reported figure of README.md, docs/compare.md, docs/blocks.md and docs/blocks-kit.md against its
one source. Prints PASS/FAIL lines. Needs `make` (build/reports) first.

- figures_rel_tol: scripts/figures.py compares with the one REL_TOL of scripts/yarqkit.py (0.5 %, the
  tolerance tests/suites/50_views.py uses too), on both sides and no more.
- figures_<section>: each section between <!-- figures:NAME --> markers (docs/blocks.md, docs/blocks-kit.md,
  README Blocks) equals the one scripts/figures.py regenerates from build/reports/blocks/{timing,spice}.txt,
  build/reports/blocks/<b>.txt, build/reports/signoff/<b>.txt, build/flow/<b>/final.{v,def} and the
  committed flow/kit/blocks_kit.txt: text identical, numbers within REL_TOL.
- figures_same_across_docs: a figure shown in two sections (or documents) is written the same way.
- figures_sta_one_value: the STA arrival of spice.txt equals timing.txt's (the documents show timing.txt's).
- figures_prose_<doc>: outside the generated sections (README: its Blocks section) no figure is typed by
  hand: every number with a decimal point or a unit is a setting of figures.py CONSTANTS, equal to its
  source file.
- compare_md_generated: docs/compare.md above its notes equals build/reports/compare.md (char/compare.py):
  text identical, numbers within REL_TOL.
- compare_md_ours_from_liberty: our figures in docs/compare.md (Cin, delay, leakage, energy) equal
  lib/yarq_typ_1p20V_25C.lib at the compare point (char/compare.py liberty_figures), within REL_TOL.
- compare_md_kit_liberty: the kit-vs-Liberty section: Liberty figures equal the kit's Liberty, bench figures
  equal the kit column of the cell table, ratios and the median row follow from them.
- compare_md_ratios: every 'a / b (r)' of the cell tables has r = a / b within REL_TOL.
- compare_md_notes: each figure of the written notes is a '<column> <ratio>' claim equal to its row.
- readme_compare_same: the README cell table writes area, kit area, area ratio and delay as docs/compare.md.
- planted_<doc>_1pct / _0p2pct (readme, blocks_md, blocks_kit_md, compare_md): one number of a copy of the
  document 1 % up must fail the document's check, 0.2 % up must pass it.
- input_<gate>_<how>: the same judges run again on removed and garbled copies of what they read
  (tests/lib/damage.py; copies in build/test_figures/damaged, the sources through figures.Sources(files=),
  the documents and docs/compare.md as paths), each named gate must fail naming the damage: every report
  (timing, spice, power, a block's kit DRC/LVS report, a signoff report, the kit's blocks report, a
  block's final.v and final.def, a bench) removed and garbled (truncated, a line deleted or given twice, a
  value changed or made no number); README.md, docs/blocks.md, docs/blocks-kit.md removed, truncated, without a section,
  with a table figure, a prose setting, a stray figure and a figure's writing changed; docs/compare.md
  removed, without its kit section, with INV_X1's delay and a note's claim changed; make's compare.md
  removed and truncated; our and the kit's Liberty removed; the README area table removed and with a
  delay changed. figures_rel_tol runs on scripts/figures.py with tests/patches/rg_figures_rel_tol.patch
  applied (a copy, tests/lib/patching.py) and must fail.
"""
import importlib.util
import os
import re
import shutil
import statistics
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path[:0] = [os.path.join(ROOT, d) for d in ("char", "scripts", os.path.join("tests", "lib"))]
os.chdir(ROOT)
import damage  # noqa: E402
import patching  # noqa: E402
import yarqkit as yk  # noqa: E402
import figures as F  # noqa: E402

say = yk.say
WORK = os.path.join(ROOT, "build", "test_figures")
DMG = os.path.join(WORK, "damaged")
DOC_NAME = {"readme": "readme", "blocks": "blocks_md", "kit": "blocks_kit_md"}
DOCS = {d: os.path.join(ROOT, p) for d, p in F.DOCS.items()}
COMPARE = os.path.join(ROOT, "docs", "compare.md")
COMPARE_MADE = os.path.join(ROOT, "build", "reports", "compare.md")
README = os.path.join(ROOT, "README.md")


def read(p):
    with open(p) as f:
        return f.read()


def rel(p):
    return os.path.relpath(p, ROOT)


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


def judge_sta(S):
    """The spice table shows timing.txt's STA arrival: spice.txt's must be the same value."""
    try:
        bad = []
        for b in F.TIMED:
            for o in F.OUTPUTS:
                x, y = F.number(S.spice(b, o, "sta_ns")), F.number(S.timing(b, "typ", f"t_{o}_ns"))
                if abs(x - y) > F.REL_TOL * max(x, y):
                    bad.append(f"{b} {o}: spice.txt {x}, timing.txt {y}")
        return say(not bad, "figures_sta_one_value", "; ".join(bad))
    except F.SourceError as e:
        return say(False, "figures_sta_one_value", str(e))


def sections(S=None, docs=None):
    """Every gate of the generated sections and the prose of the three documents (docs: {doc: path})."""
    S = S or F.Sources()
    docs = docs or DOCS
    rendered, committed = {}, {}
    texts = {d: read(p) if os.path.isfile(p) else None for d, p in docs.items()}
    for n, (doc, _) in F.SECTIONS.items():
        if texts[doc] is None:
            say(False, f"figures_{n}", f"{rel(docs[doc])} missing")
            continue
        span = F.find(texts[doc], n)
        try:
            rendered[n] = F.render(n, S)
        except F.SourceError as e:
            say(False, f"figures_{n}", str(e))
            continue
        if span is None:
            say(False, f"figures_{n}", f"{rel(docs[doc])}: no single pair of {F.begin(n)} ... {F.end(n)}")
            continue
        old = texts[doc][span[0]:span[1]]
        why = F.compare(old, F.plain(rendered[n]))
        say(not why, f"figures_{n}", f"{rel(docs[doc])}: {why} (regenerate: make figures)")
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
    judge_sta(S)
    # written prose: settings equal to their source, no other figure
    for doc in docs:
        if texts[doc] is None:
            say(False, f"figures_prose_{DOC_NAME[doc]}", f"{rel(docs[doc])} missing")
            continue
        bad, covered = F.check_constants(doc, texts[doc])
        stray = F.stray_figures(doc, texts[doc], covered)
        bad += [f"line {ln}: '{tok}' written in, not from a source ({line[:90]})" for ln, tok, line in stray]
        say(not bad, f"figures_prose_{DOC_NAME[doc]}", f"{rel(docs[doc])}: " + "; ".join(bad[:3]))
    # planted: the first delay of each document's main block table, in a copy
    for doc, first in (("blocks", "blocks-timing"), ("kit", "kit-compare"), ("readme", "readme-blocks")):
        if texts[doc] is None:
            for tag in ("1pct", "0p2pct"):
                say(False, f"planted_{DOC_NAME[doc]}_{tag}", f"{rel(docs[doc])} missing")
            continue
        planted(DOC_NAME[doc], texts[doc], F.find(texts[doc], first),
                lambda t, doc=doc: check_doc(doc, t, S, rendered), rel(docs[doc]))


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


def check_compare(text, our_lib=None, kit_lib=None):
    """{test: [problems]} of docs/compare.md against the Liberty files (default: char/compare.py's) and
    itself."""
    import cellinfo as ci
    import compare as C
    out = {k: [] for k in ("ours", "kit", "ratios", "notes")}
    head = text.split(C.NOTES)[0]
    main_part, _, kit_part = head.partition("## Our bench on the kit's schematic vs the kit's own Liberty")
    ours_lib, kit_lib = C.read_liberty(our_lib or C.OUR_LIB), C.read_liberty(kit_lib or C.KIT_LIB)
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
    pairs = 0
    for r in rows(head):
        for c in r:
            m = PAIR.match(c)
            if m and "—" not in m.groups() and float(m.group(2)) != 0:
                pairs += 1
                if not close(float(m.group(1)) / float(m.group(2)), float(m.group(3))):
                    out["ratios"].append(f"{r[0]}: '{c}'")
    if not pairs:
        out["ratios"].append("no 'a / b (r)' figure in the tables")
    # the kit's bench beside its Liberty
    krows = [r for r in rows(kit_part) if len(r) == 7 and r[0] != "kit cell"]
    if not krows or krows[-1][0] != "median (range)":
        out["kit"].append("no kit-vs-Liberty table with a median row")
    else:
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
                if not m:   # no figure: only where the kit's Liberty has none (or zero)
                    if r[k] != "—" or want.get(q, 0) != 0:
                        out["kit"].append(f"{kit} {q}: '{r[k]}'")
                    continue
                if q not in want:
                    out["kit"].append(f"{kit} {q}: '{r[k]}', the kit's Liberty has none")
                    continue
                if not close(float(m.group(2)), want[q]):
                    out["kit"].append(f"{kit} {q}: Liberty '{m.group(2)}', the kit's Liberty gives {want[q]:.6g}")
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


def judge_generated(committed, made):
    """docs/compare.md above its notes equals make's build/reports/compare.md: text identical, numbers
    within REL_TOL."""
    name = "compare_md_generated"
    for p, what in ((committed, ""), (made, " (char/compare.py, `make`)")):
        if not os.path.isfile(p):
            return say(False, name, f"{rel(p)} missing{what}")
    a = read(committed).split("<!-- notes:")[0].rstrip().splitlines()
    b = read(made).rstrip().splitlines()
    if not b:
        return say(False, name, f"{rel(made)}: empty")
    pairs = [((a[k] if k < len(a) else "(none)"), (b[k] if k < len(b) else "(none)")) for k in range(max(len(a), len(b)))]
    diff = next((k for k, (x, y) in enumerate(pairs) if x != y and not F.numbers_match(x, y)), None)
    why = "" if diff is None else (f"{rel(committed)}:{diff + 1} differs from {rel(made)}: "
                                   f"'{pairs[diff][0].strip()[:80]}' vs '{pairs[diff][1].strip()[:80]}'")
    return say(diff is None, name, why)


def judge_rel_tol(Fm):
    """The figures module Fm compares with the shared REL_TOL, on both sides and no more."""
    return say(Fm.REL_TOL == yk.REL_TOL and not Fm.compare("0.2000", "0.2009") and not Fm.compare("0.2009", "0.2000")
               and bool(Fm.compare("0.2000", "0.2011")) and bool(Fm.compare("0.2000", "0.1989"))
               and bool(Fm.compare("a 0.2", "b 0.2")), "figures_rel_tol",
               f"{Fm.__file__}: REL_TOL {Fm.REL_TOL} vs scripts/yarqkit.py {yk.REL_TOL}, or compare() not "
               f"within it on both sides")


def judge_readme_same(readme, compare_text):
    """The README cell table writes area, kit area, area ratio and delay as docs/compare.md."""
    name = "readme_compare_same"
    if not os.path.isfile(readme):
        return say(False, name, f"{rel(readme)} missing")
    m = re.search(r"<!-- area-table[^>]*-->\n(.*?)\n<!-- /area-table -->", read(readme), re.S)
    rt = {r[0]: r for r in rows(m.group(1)) if len(r) == 10 and r[0] != "cell"} if m else {}
    ct = {r[0]: r for r in rows(compare_text.split("<!-- notes:")[0]) if len(r) == 7}
    bad, n = [], 0
    for cell, r in rt.items():
        c = ct.get(cell)
        pm = PAIR.match(c[2]) if c else None
        if r[4] == "-":  # no kit cell in the README table (TAP: compare.md puts it beside fill_2)
            continue
        if not pm:
            bad.append(f"{cell}: README names kit cell {r[4]}, compare.md has no area pair for it")
            continue
        n += 1
        if (r[3], r[6], r[7]) != pm.groups():
            bad.append(f"{cell} area: README {r[3]} / {r[6]} ({r[7]}), compare.md {c[2]}")
        if "/" in c[4] and r[9] != c[4]:
            bad.append(f"{cell} delay: README {r[9]}, compare.md {c[4]}")
    return say(not bad and n > 0, name, "; ".join(bad[:3]) or f"no README cell table in {rel(readme)} matched to compare.md")


def compare_md(committed=COMPARE, made=COMPARE_MADE, our_lib=None, kit_lib=None, readme=README, Fm=F):
    gates = ("compare_md_ours_from_liberty", "compare_md_kit_liberty", "compare_md_ratios", "compare_md_notes")
    judge_generated(committed, made)
    judge_rel_tol(Fm)
    if not os.path.isfile(committed):
        for g in gates + ("readme_compare_same", "planted_compare_md_1pct", "planted_compare_md_0p2pct"):
            say(False, g, f"{rel(committed)} missing")
        return
    text = read(committed)
    try:
        res = check_compare(text, our_lib, kit_lib)
    except Exception as e:  # noqa: BLE001 - one line, not a crash
        res = {k: [f"{type(e).__name__}: {e}"] for k in ("ours", "kit", "ratios", "notes")}
    for g, k in zip(gates, ("ours", "kit", "ratios", "notes")):
        say(not res[k], g, "; ".join(res[k][:3]))
    # planted: INV_X1's delay (ours) in a copy
    m = re.search(r"^\| INV_X1 \|[^\n]*", text, re.M)
    span = None
    if m:
        cols = m.group(0).split("|")
        start = m.start() + len("|".join(cols[:5])) + 1
        span = (start, start + len(cols[5]))

    def caught(t):
        r = check_compare(t, our_lib, kit_lib)
        return r["ours"] + r["ratios"]
    planted("compare_md", text, span, caught, rel(committed))
    judge_readme_same(readme, text)


# ---------------------------------------------------------------- removed and garbled inputs
def gates_fail(how, fn, args, gates):
    """Runs fn(*args) with its output captured; for each gate: regex, prints PASS input_<gate>_<how> when
    the gate printed a FAIL line matching the regex, FAIL otherwise."""
    failed, why, out = damage.verdict(fn, *args)
    fails = {}
    for ln in out.splitlines():
        if ln.startswith("FAIL "):
            fails.setdefault(ln[5:].split(": ", 1)[0], ln)
    for gate, rx in gates.items():
        ln = fails.get(gate)
        name = f"input_{gate}_{how}"
        if ln and re.search(rx, ln):
            print(f"PASS {name}: fails as it should ({ln[:160]})", flush=True)
        elif ln:
            print(f"FAIL {name}: failed, but not on the damage (wanted /{rx}/): {ln[:160]}", flush=True)
        else:
            print(f"FAIL {name}: passed on a damaged input" + (f" ({why[:120]})" if why and "FAIL" not in why else ""),
                  flush=True)


def case(how, gates, make, fn):
    """make() -> args of fn (the damaged copies written); a damage that changed nothing fails every gate."""
    try:
        args = make()
    except (damage.Unchanged, OSError, AttributeError) as e:
        for gate in gates:
            print(f"FAIL input_{gate}_{how}: no damaged copy ({type(e).__name__}: {e})", flush=True)
        return
    gates_fail(how, fn, args, gates)


def src(rel_path, text_fn=None):
    """Sources reading a damaged copy of rel_path (text_fn(text) -> its text; None: removed)."""
    name = rel_path.replace("/", "_")
    if text_fn is None:
        p = damage.missing(DMG, name)
    else:
        p = damage.write(DMG, name, text_fn(read(os.path.join(ROOT, rel_path))))
    return (F.Sources({rel_path: p}),)


def docs_with(doc, text_fn=None):
    """The documents with doc replaced by a damaged copy."""
    name = os.path.basename(F.DOCS[doc])
    d = dict(DOCS)
    d[doc] = damage.missing(DMG, name) if text_fn is None else damage.write(DMG, "doc_" + name, text_fn(read(DOCS[doc])))
    return (None, d)


def damaged_inputs():
    if os.path.isdir(DMG):
        shutil.rmtree(DMG)
    T, SP, PW, KIT = F.TIMING, F.SPICE, F.POWER, F.KIT_REPORT
    BT, SO = "build/reports/blocks/cmp64_tree.txt", "build/reports/signoff/alu32.txt"
    FV, FD, TB = "build/flow/cmp64_tree/final.v", "build/flow/cmp64_tree/final.def", "tests/cases/blocks/tb_cmp64.v"
    W = damage.word_changed
    # the reports the sections are made from
    case("timing_removed", {"figures_blocks-timing": r"timing\.txt missing", "figures_readme-blocks": r"timing\.txt missing",
                            "figures_sta_one_value": r"timing\.txt missing"}, lambda: src(T), sections)
    case("timing_truncated", {"figures_blocks-timing": r"timing\.txt: no t_A_LT_B_ns for cmp64_tree"},
         lambda: src(T, damage.truncated), sections)
    case("timing_value_word", {"figures_blocks-timing": r"line \d+: .*0\.833 .*regenerated .*0\.933",
                               "figures_sta_one_value": r"cmp64_tree A_LT_B: spice\.txt 0\.833, timing\.txt 0\.933"},
         lambda: src(T, lambda t: W(t, r"^cmp64_tree corner=typ", "t_A_LT_B_ns=0.833", "t_A_LT_B_ns=0.933")), sections)
    case("timing_no_number", {"figures_blocks-timing": r"t_A_LT_B_ns=: '0\.8x3' is no number"},
         lambda: src(T, lambda t: W(t, r"^cmp64_tree corner=typ", "t_A_LT_B_ns=0.833", "t_A_LT_B_ns=0.8x3")), sections)
    case("timing_line_twice", {"figures_blocks-timing": r"timing\.txt:\d+: alu32 typ on two lines"},
         lambda: src(T, lambda t: t + t.splitlines(keepends=True)[0]), sections)
    case("spice_removed", {"figures_blocks-spice": r"spice\.txt missing", "figures_sta_one_value": r"spice\.txt missing"},
         lambda: src(SP), sections)
    case("spice_line_deleted", {"figures_blocks-spice": r"spice\.txt: no .* for cmp64_tree A_LT_B"},
         lambda: src(SP, lambda t: damage.lines_deleted(t, r"^cmp64_tree A_LT_B ")), sections)
    case("power_removed", {"figures_blocks-power": r"power\.txt missing"}, lambda: src(PW), sections)
    case("power_value_word", {"figures_blocks-power": r"line 1: .*regenerated"},
         lambda: src(PW, lambda t: W(t, r"^pwr16", re.search(r"sta_uW=\S+", t).group(0), "sta_uW=99.9")), sections)
    case("block_report_removed", {"figures_blocks-table": r"cmp64_tree\.txt missing",
                                  "figures_readme-blocks": r"cmp64_tree\.txt missing"}, lambda: src(BT), sections)
    case("block_report_drc_word", {"figures_blocks-table": r"line \d+: .*regenerated"},
         lambda: src(BT, lambda t: W(t, r"^cmp64_tree", "drc=0", "drc=2")), sections)
    case("signoff_removed", {"figures_readme-blocks": r"signoff/alu32\.txt missing"}, lambda: src(SO), sections)
    case("signoff_antenna_deleted", {"figures_readme-blocks": r"signoff/alu32\.txt: no antenna items"},
         lambda: src(SO, lambda t: damage.lines_deleted(t, r"^antenna ")), sections)
    case("kit_report_removed", {g: r"blocks_kit\.txt missing" for g in
                                ("figures_kit-cells", "figures_kit-compare", "figures_kit-flow", "figures_kit-mapped",
                                 "figures_kit-mapped-kinds", "figures_blocks-vs-kit", "figures_readme-blocks")},
         lambda: src(KIT), sections)
    case("kit_report_kinds_deleted", {"figures_kit-mapped-kinds": r"no kinds line for alu32"},
         lambda: src(KIT, lambda t: damage.lines_deleted(t, r"^alu32-kit kinds ")), sections)
    case("final_v_removed", {"figures_blocks-table": r"final\.v missing"}, lambda: src(FV), sections)
    case("final_v_truncated", {"figures_blocks-table": r"final\.v: does not end with endmodule"},
         lambda: src(FV, damage.truncated), sections)
    case("final_def_removed", {"figures_blocks-table": r"final\.def missing"}, lambda: src(FD), sections)
    case("final_def_truncated", {"figures_blocks-table": r"final\.def: does not end with END DESIGN"},
         lambda: src(FD, damage.truncated), sections)
    case("bench_removed", {"figures_blocks-table": r"tb_cmp64\.v missing"}, lambda: src(TB), sections)
    case("bench_nrand_word", {"figures_blocks-table": r"tb_cmp64\.v: no parameter"},
         lambda: src(TB, lambda t: W(t, r"parameter\s+NRAND", "NRAND", "NRANDOM")), sections)
    # the documents
    case("readme_removed", {"figures_readme-blocks": r"README\.md missing", "figures_prose_readme": r"README\.md missing",
                            "planted_readme_1pct": r"README\.md missing"}, lambda: docs_with("readme"), sections)
    case("blocks_md_removed", {g: r"blocks\.md missing" for g in
                               ("figures_blocks-table", "figures_blocks-timing", "figures_blocks-spice",
                                "figures_prose_blocks_md", "planted_blocks_md_1pct")},
         lambda: docs_with("blocks"), sections)
    case("blocks_md_section_deleted", {"figures_blocks-timing": r"no single pair", "planted_blocks_md_1pct": r"no number"},
         lambda: docs_with("blocks", lambda t: damage.section_deleted(t, r"^<!-- figures:blocks-timing",
                                                                      r"^<!-- /figures:blocks-timing")), sections)
    case("blocks_md_truncated", {"figures_blocks-power": r"no single pair"},
         lambda: docs_with("blocks", damage.truncated), sections)
    case("blocks_md_table_word", {"figures_blocks-timing": r"line \d+: '\| cmp64_tree \| typ .*0\.933"},
         lambda: docs_with("blocks", lambda t: W(t, r"^\| cmp64_tree \| typ \(typ_1p20V_25C\) \| 0\.833", "0.833", "0.933")),
         sections)
    case("blocks_md_setting_word", {"figures_prose_blocks_md": r"'Metal1 followpins 0\.30 um' but"},
         lambda: docs_with("blocks", lambda t: W(t, r"Metal1 followpins 0\.28 um", "0.28", "0.30")), sections)
    case("blocks_md_stray_figure", {"figures_prose_blocks_md": r"'12\.5' written in, not from a source"},
         lambda: docs_with("blocks", lambda t: W(t, r"TAP columns, Metal1 followpins", "TAP", "TAP 12.5 ns")), sections)
    case("blocks_kit_md_removed", {g: r"blocks-kit\.md missing" for g in
                                   ("figures_kit-cells", "figures_kit-compare", "figures_prose_blocks_kit_md",
                                    "planted_blocks_kit_md_1pct")}, lambda: docs_with("kit"), sections)
    case("blocks_kit_md_truncated", {"figures_kit-mapped": r"no single pair"},
         lambda: docs_with("kit", damage.truncated), sections)
    case("readme_writing_word", {"figures_same_across_docs": r"'0\.833' in blocks-timing, '0\.8330' in readme-blocks"},
         lambda: docs_with("readme", lambda t: W(t, r"^Icarus equivalence with the reference", "0.833", "0.8330")),
         sections)
    # docs/compare.md, make's copy, the Liberty files, the README cell table
    cmp_text = read(COMPARE)
    kw = lambda **k: k  # noqa: E731

    def cmp_case(how, gates, make):
        case(how, gates, lambda: (make(),), lambda k: compare_md(**k))
    cmp_case("compare_removed", {g: r"compare\.md missing" for g in
                                 ("compare_md_generated", "compare_md_ours_from_liberty", "compare_md_kit_liberty",
                                  "compare_md_ratios", "compare_md_notes", "readme_compare_same",
                                  "planted_compare_md_1pct")}, lambda: kw(committed=damage.missing(DMG, "compare.md")))
    cmp_case("compare_made_removed", {"compare_md_generated": r"build/test_figures/damaged/removed/made\.md missing"},
             lambda: kw(made=damage.missing(DMG, "made.md")))
    cmp_case("compare_made_truncated", {"compare_md_generated": r"differs from .*made_trunc\.md"},
             lambda: kw(made=damage.write(DMG, "made_trunc.md", damage.truncated(read(COMPARE_MADE)))))
    cmp_case("compare_kit_section_deleted", {"compare_md_kit_liberty": r"no kit-vs-Liberty table"},
             lambda: kw(committed=damage.write(DMG, "cmp_nokit.md", damage.section_deleted(
                 cmp_text, r"^## Our bench on the kit's schematic", r"^<!-- notes:"))))
    inv = re.search(r"^\| INV_X1 \|[^|]*\|[^|]*\|[^|]*\| ([\d.]+) /", cmp_text, re.M).group(1)
    cmp_case("compare_inv_delay_word", {"compare_md_ours_from_liberty": r"INV_X1 delay: '190\.0 /",
                                        "compare_md_ratios": r"INV_X1: '190\.0 /",
                                        "compare_md_generated": r"cmp_inv\.md:\d+ differs"},
             lambda: kw(committed=damage.write(DMG, "cmp_inv.md", W(cmp_text, r"^\| INV_X1 \| sg13g2_inv_1", inv, "190.0"))))
    cmp_case("compare_note_word", {"compare_md_notes": r"CMPMRG_X1 two-gate area 0\.9700, the table says"},
             lambda: kw(committed=damage.write(DMG, "cmp_note.md", W(cmp_text, r"CMPMRG_X1 two-gate area", "0.9630", "0.9700"))))
    cmp_case("our_liberty_removed", {g: r"our\.lib" for g in ("compare_md_ours_from_liberty",)},
             lambda: kw(our_lib=damage.missing(DMG, "our.lib")))
    cmp_case("kit_liberty_removed", {"compare_md_kit_liberty": r"kit\.lib"}, lambda: kw(kit_lib=damage.missing(DMG, "kit.lib")))
    readme = read(README)
    cmp_case("readme_area_table_deleted", {"readme_compare_same": r"no README cell table"},
             lambda: kw(readme=damage.write(DMG, "readme_noarea.md", damage.section_deleted(
                 readme, r"^<!-- area-table", r"^<!-- /area-table"))))
    cmp_case("readme_delay_word", {"readme_compare_same": r"INV_X1 delay: README 190\.0 /"},
             lambda: kw(readme=damage.write(DMG, "readme_delay.md", W(readme, r"^\| INV_X1 \| ", inv, "190.0"))))
    cmp_case("readme_removed", {"readme_compare_same": r"readme_gone\.md missing"},
             lambda: kw(readme=damage.missing(DMG, "readme_gone.md")))

    # figures_rel_tol on scripts/figures.py with a planted bug (a patched copy, never the tree)
    def patched_figures():
        tree = patching.patched_tree("rg_figures_rel_tol.patch", os.path.join(WORK, "patched"))
        spec = importlib.util.spec_from_file_location("figures_rg_patched", os.path.join(tree, "scripts", "figures.py"))
        m = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(m)
        return (m,)
    case("patched_rel_tol", {"figures_rel_tol": r"REL_TOL 0\.01 vs"}, patched_figures, judge_rel_tol)


def main():
    sections()
    compare_md()
    damaged_inputs()


if __name__ == "__main__":
    main()
