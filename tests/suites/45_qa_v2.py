#!/usr/bin/env python3
"""QA deck v2 (decks/qa_v2.py): LEF against GDS, Liberty against the Verilog models.
- each rule: tests/cases/qa_v2/<rule>_ok* gives no item at all, each <rule>_bad* gives items under that rule
  and under no other (exactly what a '# expect:' line says, where a case has one). LEF cases are checked against
  the cells of their MACROs (tests/cases/qa_v2/<cell>.layout, made into GDS here); a Liberty/Verilog case takes
  the view it does not have from <rule>_ok;
- the real library (lib/yarq.lef with build/gds, lib/yarq_<corner>.lib x3 with lib/yarq.v) has no item for
  any cell of cells/*.stick, the deck evaluated everything it met, and it really compared things (macros,
  functions, arcs counted); a missing lib/ file is a FAIL naming it;
- planted faults on copies of the real views are caught: a LEF pin moved off its shape, a MACRO's OBS
  dropped, a SIZE one site wider, A and B swapped in CMPENC_X1's Liberty function and in its Verilog model,
  a Liberty timing arc removed, an OBS Metal2 rectangle over CMPENC_X1's pin B (exactly one lef_pin_access
  item, naming PIN B and M2.b). Caught means: the deck ran to its end, and its items under the fault's rule in
  CMPENC_X1 name the fault (the pin, the function, the arc, the size), with no item in any other cell;
- a missing input stops the deck with a line naming the file;
- make's report build/reports/qa_v2.txt has a clean line for every cell, TOTAL qa2=0 over all cells, a
  CHECKED line that compared every macro, and no NOT_EVALUATED line.
Every judge takes its inputs (report, the deck's printed lines, make's report) as parameters; the input_*
cases run them on removed and garbled copies (tests/lib/damage.py, in build/qa2/tests/damaged), each of
which must fail: a case's report removed, truncated, without its items, with an item's pin renamed, its
'# expect:' line with a count that is no number; a
case's deck output cut off, without or with a garbled 'QA2 checked' line; the library's report removed and
truncated, its deck output with a count changed and with a 'not evaluated' line; a fault's report without
its items and removed; make's report removed, truncated, without a cell's line, with its TOTAL changed,
without its CHECKED line, with a NOT_EVALUATED line; a view removed; the missing-input message without the
file's name. None re-runs the deck."""
import glob
import os
import re
import shutil
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path[:0] = [os.path.join(ROOT, "scripts"), os.path.join(ROOT, "tests", "lib")]
import damage  # noqa: E402
import qa_v2 as qa  # noqa: E402
import yarqkit as yk  # noqa: E402
from yarqkit import say  # noqa: E402

OUT = os.path.join(qa.QA2, "tests")
DMG = os.path.join(OUT, "damaged")
CASE_CELLS = ["QENC", "QMRG", "QTIE", "QTAP"]
MAKE_REPORT = os.path.join(yk.BUILD, "reports", "qa_v2.txt")
RUNS = {}   # what a judge read, for the damaged-input cases: {key: (report, deck stdout)}


def rel(p):
    return os.path.relpath(p, yk.ROOT)


def fmt(c):
    return " ".join(f"{k}:{v}" for k, v in sorted(c.items()) if v) or "none"


def first_items(its, n=2):
    return "; ".join(f"{c} {r}: {t}" for c, r, t in its[:n])


def read_run(report, stdout, where):
    """(per-cell counts, items, stats, skips) of one deck run; raises RuntimeError naming what is missing or
    unreadable."""
    stats, skips = qa.parse_output(stdout, where)
    if not os.path.isfile(report):
        raise RuntimeError(f"{rel(report)} missing (the deck's report)")
    try:
        return qa.per_cell(report), qa.items(report), stats, skips
    except RuntimeError as e:
        raise RuntimeError(f"{rel(report)} unreadable: {str(e).splitlines()[0][:120]}")


def deck(key, report, **kw):
    """Runs the deck; returns (report, stdout) and keeps them for the damaged-input cases (stdout None when
    the deck stopped: its message instead)."""
    out = []
    try:
        qa.run_deck(report, out=out, **kw)
    except RuntimeError as e:
        return report, None, str(e)
    RUNS[key] = (report, "\n".join(out) + "\n")
    return report, RUNS[key][1], ""


# ---------------------------------------------------------------- cases
def judge_case(base, files, report, stdout):
    name = f"qa_v2 case {base}"
    m = re.match(r"(.*?)_(ok|bad)(_\w+)?$", base)
    if not m or m.group(1) not in qa.RULES:
        return say(False, name, "name is not <rule>_ok|bad[_what].lef|lib|v")
    rule, kind = m.group(1), m.group(2)
    try:
        counts, its, stats, skips = read_run(report, stdout, base)
    except RuntimeError as e:
        return say(False, name, str(e))
    if skips:
        return say(False, name, f"the deck did not evaluate {len(skips)} thing(s): {skips[0]}")
    tot = qa.total(counts)
    if kind == "ok":
        if rule in qa.LEF_RULES:
            compared = stats.get("macros", 0) == 1 and stats.get("lef_pin_rects", 0) > 0
            if rule == "lef_pin_access":   # the clean case must have found access, not skipped every pin
                compared = compared and stats.get("access_points", 0) >= stats.get("access_pins", 0) > 0
        else:
            compared = stats.get("functions", 0) > 0 and stats.get("arcs_both", 0) > 0
        return say(sum(tot.values()) == 0 and compared, name,
                   f"clean case has items: {fmt(tot)} ({first_items(its)})" if sum(tot.values())
                   else f"deck compared nothing: {stats}")
    others = {k: v for k, v in tot.items() if k != rule}
    ok = tot[rule] >= 1 and not others
    why = f"want items under {rule} only, got {fmt(tot)} ({first_items(its)})"
    # '# expect: rule=N "text" ...' in a case pins the exact result: N items, each text in one of them
    for f in files:
        for line in open(f):
            em = re.match(r"\s*(?:#|//)\s*expect:\s*(\w+)=(\d+)(.*)$", line)
            if not em:
                if re.search(r"\bexpect:", line):
                    return say(False, name, f"{os.path.basename(f)}: unreadable expect line '{line.strip()}' "
                                            "(want '# expect: rule=N \"text\" ...')")
                continue
            hit = [t for c, r, t in its if r == em.group(1)]
            miss = [w for w in re.findall(r'"([^"]*)"', em.group(3)) if not any(w in t for t in hit)]
            if len(hit) != int(em.group(2)) or miss:
                ok = False
                why = f"want exactly {em.group(1)}={em.group(2)} with {em.group(3).strip()}, got {fmt(tot)} ({first_items(its)})"
    return say(ok, name, why)


def case_checks():
    d = qa.CASES
    gds_dir = os.path.join(OUT, "cases", "gds")
    layouts = sorted(glob.glob(os.path.join(d, "*.layout")))
    for f in layouts:   # QAC (every LEF rule), QAO (lef_pin_access off grid)
        try:
            cell = os.path.basename(f)[:-len(".layout")]
            made, name = qa.layout_gds(f, os.path.join(gds_dir, cell + ".gds"))
            if name != cell:
                raise RuntimeError(f"{f}: cell {name}, want {cell} (the file's name)")
        except (OSError, RuntimeError) as e:
            say(False, f"qa_v2 case cell {os.path.basename(f)}", str(e))
            return
    if not layouts:
        say(False, "qa_v2 case cells", f"no *.layout in {d}")
        return
    cases = {}
    for f in sorted(glob.glob(os.path.join(d, "*.lef")) + glob.glob(os.path.join(d, "*.lib")) + glob.glob(os.path.join(d, "*.v"))):
        base = os.path.basename(f).rsplit(".", 1)[0]
        cases.setdefault(base, []).append(f)
    for rule in qa.RULES:
        for kind in ("ok", "bad"):
            if not any(re.match(rf"{rule}_{kind}(_\w+)?$", b) for b in cases):
                say(False, f"qa_v2 case {rule}_{kind}", "missing: every rule needs a clean and a violating case")
    for base, files in sorted(cases.items()):
        m = re.match(r"(.*?)_(ok|bad)(_\w+)?$", base)
        if not m or m.group(1) not in qa.RULES:
            judge_case(base, files, "", "")
            continue
        rule = m.group(1)
        report = os.path.join(OUT, "cases", base + ".lyrdb")
        if rule in qa.LEF_RULES:
            lef = os.path.join(d, base + ".lef")
            if not os.path.exists(lef):
                say(False, f"qa_v2 case {base}", f"{lef}: missing (a LEF rule's case is a .lef file)")
                continue
            macros = re.findall(r"^\s*MACRO\s+(\S+)", open(lef).read(), re.M)
            report, stdout, err = deck(base, report, lef=lef, gds_dir=gds_dir, cells=macros)
        else:
            lib = os.path.join(d, base + ".lib")
            ver = os.path.join(d, base + ".v")
            lib = lib if os.path.exists(lib) else os.path.join(d, f"{rule}_ok.lib")
            ver = ver if os.path.exists(ver) else os.path.join(d, f"{rule}_ok.v")
            report, stdout, err = deck(base, report, liberty=[lib], verilog=ver, cells=CASE_CELLS)
        if err:
            say(False, f"qa_v2 case {base}", err)
            continue
        judge_case(base, files, report, stdout)
    return cases


# ---------------------------------------------------------------- real library
def lib_inputs(v=None):
    v = v or qa.lib_views()
    files = [v["lef"], *v["liberty"], v["verilog"]]
    missing = [f for f in files if not os.path.exists(f)]
    for f in missing:
        say(False, f"qa_v2 library view {rel(f)}", "missing (the views flow writes it)")
    cells = yk.cells()
    nogds = [c for c in cells if not os.path.exists(os.path.join(yk.GDS_DIR, c + ".gds"))]
    for c in nogds:
        say(False, f"qa_v2 cell {c}", f"build/gds/{c}.gds missing (run make)")
    return (v, cells) if not missing and not nogds else (None, cells)


def outputs_of(cells):
    n = 0
    for c in cells:
        for line in open(os.path.join(yk.ROOT, "cells", c + ".stick")):
            w = line.split("#")[0].split()
            if len(w) == 3 and w[0] == "pin" and w[2] == "output":
                n += 1
    return n


def judge_library(cells, n_liberty, report, stdout):
    try:
        counts, its, stats, skips = read_run(report, stdout, "the library")
    except RuntimeError as e:
        return say(False, "qa_v2 real library", str(e))
    # The clean result must come from real comparisons: every macro read, every output function
    # evaluated in each corner, arcs matched, nothing met and left unevaluated.
    nout = outputs_of(cells) * n_liberty
    say(stats.get("macros", 0) >= len(cells), f"qa_v2 LEF macros compared ({stats.get('macros', 0)} of {len(cells)})",
        f"stats {stats}")
    say(stats.get("functions", 0) >= nout, f"qa_v2 functions compared ({stats.get('functions', 0)}, recipes x corners {nout})",
        f"stats {stats}")
    say(stats.get("arcs_both", 0) > 0 and stats.get("lef_pin_rects", 0) > 0,
        f"qa_v2 arcs and pin rectangles compared (arcs {stats.get('arcs_both', 0)}, rects {stats.get('lef_pin_rects', 0)})",
        f"stats {stats}")
    say(not skips, "qa_v2 library: the deck evaluated everything it met",
        f"{len(skips)} not evaluated, e.g. {skips[:2]}")
    for c in cells:
        why = "; ".join(f"{r}: {t}" for cc, r, t in its if cc == c)[:600]
        say(sum(counts[c].values()) == 0, f"qa_v2 cell {c}", why)
    for c in sorted(set(counts) - set(cells)):  # views holding a cell that has no recipe
        say(sum(counts[c].values()) == 0, f"qa_v2 view cell {c} (no recipe)",
            "; ".join(f"{r}: {t}" for cc, r, t in its if cc == c)[:600])


def real_library(v, cells):
    report, stdout, err = deck("library", os.path.join(OUT, "lib.lyrdb"), lef=v["lef"], gds_dir=yk.GDS_DIR,
                               liberty=v["liberty"], verilog=v["verilog"], cells=cells)
    if err:
        return say(False, "qa_v2 real library", err)
    judge_library(cells, len(v["liberty"]), report, stdout)


# ---------------------------------------------------------------- planted faults on copies
def block(text, start_pat, end_pat):
    """(start, end) of the first block from start_pat to end_pat (regexes), or None."""
    m = re.search(start_pat, text, re.M)
    if not m:
        return None
    e = re.compile(end_pat, re.M).search(text, m.end())
    return (m.start(), e.end()) if e else None


def brace_block(text, start):
    """end index of the { } group whose '{' is the first after start."""
    i = text.index("{", start)
    depth = 0
    for k in range(i, len(text)):
        depth += text[k] == "{"
        depth -= text[k] == "}"
        if depth == 0:
            return k + 1
    raise ValueError("unbalanced braces")


def swap_ab(s):
    return re.sub(r"\b(A|B)\b", lambda m: "B" if m.group(1) == "A" else "A", s)


FAULT_CELL = "CMPENC_X1"


def judge_fault(name, rule, want, report, stdout, cell=FAULT_CELL, exactly=None):
    """The deck ran to its end; items under rule in cell, each text matching regex want (exactly N of them
    when exactly is given); no item in any other cell."""
    try:
        counts, its, _, _ = read_run(report, stdout, name)
    except RuntimeError as e:
        return say(False, name, str(e))
    hit = [t for c, r, t in its if c == cell and r == rule]
    named = [t for t in hit if re.search(want, t)]
    elsewhere = [(c, r, t) for c, r, t in its if c != cell]
    n_ok = len(named) >= 1 if exactly is None else len(hit) == len(named) == exactly
    return say(n_ok and not elsewhere, name,
               f"want {exactly or 'one or more'} {rule} item(s) in {cell} matching /{want}/, got {hit[:2] or fmt(counts.get(cell, {}))}"
               + (f"; items in other cells: {elsewhere[:2]}" if elsewhere else ""))


def fault_run(key, name, rule, want, report, exactly=None, **kw):
    report, stdout, err = deck(key, report, **kw)
    if err:
        return say(False, name, err)
    return judge_fault(name, rule, want, report, stdout, exactly=exactly)


def faults(v, cells):
    d = os.path.join(OUT, "faults")
    os.makedirs(d, exist_ok=True)
    cell = FAULT_CELL
    if cell not in cells:
        say(False, "qa_v2 planted faults", f"cells/{cell}.stick missing: the faults are planted in {cell}")
        return
    lef = open(v["lef"]).read()
    mb = block(lef, rf"^\s*MACRO\s+{cell}\s*$", rf"^\s*END\s+{cell}\s*$")
    rect_re = r"RECT\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)"
    if not mb:
        say(False, "qa_v2 planted faults (LEF)", f"no MACRO {cell} in {v['lef']}")
    else:
        mac = lef[mb[0]:mb[1]]
        # a LEF pin moved off its shape: pin A's first RECT 0.48 um (one site) to the right
        pb = block(mac, r"^\s*PIN\s+A\s*$", r"^\s*END\s+A\s*$")
        rm = re.search(rect_re, mac[pb[0]:pb[1]]) if pb else None
        if not rm:
            say(False, "qa_v2 fault: LEF pin moved off its shape", f"no PIN A RECT in MACRO {cell}")
        else:
            x0, y0, x1, y1 = (float(x) for x in rm.groups())
            # A pin may span several sites: move the first RECT one site past the pin's last one, so it
            # cannot land on another rectangle of the same pin.
            xs = [float(r[2]) for r in re.findall(rect_re, mac[pb[0]:pb[1]])]
            dx = round((max(xs) - x1) / 0.48) * 0.48 + 0.48
            moved = f"RECT {x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f}"
            a = mb[0] + pb[0] + rm.start()
            text = lef[:a] + moved + lef[a + len(rm.group(0)):]
            f = os.path.join(d, "pin_moved.lef")
            open(f, "w").write(text)
            fault_run("pin_moved", f"qa_v2 fault: {cell} LEF pin A moved one site past its shape", "lef_pin_on_gds",
                      r"^PIN A rectangle .* outside the GDS conductor of pin A",
                      os.path.join(d, "pin_moved.lyrdb"), lef=f, gds_dir=yk.GDS_DIR, cells=cells)
        # OBS dropped
        ob = block(mac, r"^\s*OBS\s*$", r"^\s*END\s*$")
        if not ob:
            say(False, "qa_v2 fault: OBS dropped", f"MACRO {cell} has no OBS block (its in-cell Metal1 is not covered)")
        else:
            text = lef[:mb[0] + ob[0]] + lef[mb[0] + ob[1]:]
            f = os.path.join(d, "obs_dropped.lef")
            open(f, "w").write(text)
            fault_run("obs_dropped", f"qa_v2 fault: {cell} OBS dropped", "lef_obs",
                      r"^Metal1 \(.*\) is neither a pin shape nor under OBS Metal1",
                      os.path.join(d, "obs_dropped.lyrdb"), lef=f, gds_dir=yk.GDS_DIR, cells=cells)
        sm = re.search(r"SIZE\s+([\d.]+)\s+BY", mac)
        if not sm:
            say(False, "qa_v2 fault: SIZE one site wider", f"MACRO {cell} has no SIZE")
        else:
            a = mb[0] + sm.start(1)
            wide = f"{float(sm.group(1)) + 0.48:.3f}"
            text = lef[:a] + wide + lef[a + len(sm.group(1)):]
            f = os.path.join(d, "size_wide.lef")
            open(f, "w").write(text)
            fault_run("size_wide", f"qa_v2 fault: {cell} SIZE one site wider", "lef_size",
                      rf"^SIZE {float(wide):g} BY .* prBoundary is", os.path.join(d, "size_wide.lyrdb"),
                      lef=f, gds_dir=yk.GDS_DIR, cells=cells)

        # pin access closed: an OBS Metal2 rectangle over pin B's whole Metal1 span (its bounding box), so no
        # Metal2 pad on any of B's crossings keeps M2.b; the OBS block gets the rectangle (lef_obs still holds)
        pb = block(mac, r"^\s*PIN\s+B\s*$", r"^\s*END\s+B\s*$")
        m1 = re.search(r"\bPORT\b.*?LAYER\s+Metal1\s*;(.*?)(?:LAYER|END)", mac[pb[0]:pb[1]], re.S) if pb else None
        rs = [tuple(float(x) for x in r) for r in re.findall(rect_re, m1.group(1))] if m1 else []
        if not rs or not ob:
            say(False, "qa_v2 fault: pin access closed", f"MACRO {cell}: no PIN B Metal1 RECT or no OBS block")
        else:
            box = (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs))
            at = mb[0] + ob[1] - len(re.search(r"END\s*$", mac[ob[0]:ob[1]]).group(0))
            text = (lef[:at] + "    LAYER Metal2 ;\n      RECT " + " ".join(f"{x:.3f}" for x in box) + " ;\n  "
                    + lef[at:])
            f = os.path.join(d, "access_closed.lef")
            open(f, "w").write(text)
            fault_run("access_closed", f"qa_v2 fault: {cell} pin B's access closed by OBS Metal2 over {box}",
                      "lef_pin_access", r"^PIN B: .*Metal2 pad.*\(M2\.b\)", os.path.join(d, "access_closed.lyrdb"),
                      exactly=1, lef=f, gds_dir=yk.GDS_DIR, cells=cells)

    lib_path = v["liberty"][0]
    lib = open(lib_path).read()
    cm = re.search(rf"^\s*cell\s*\(\s*\"?{cell}\"?\s*\)", lib, re.M)
    if not cm:
        say(False, "qa_v2 planted faults (Liberty)", f"no cell ({cell}) in {lib_path}")
    else:
        end = brace_block(lib, cm.end())
        body = lib[cm.start():end]
        # A and B swapped in the functions
        fb = re.sub(r'(function\s*:\s*")([^"]*)(")', lambda m: m.group(1) + swap_ab(m.group(2)) + m.group(3), body)
        if fb == body:
            say(False, "qa_v2 fault: A and B swapped in the Liberty function", f"no function naming A or B in cell {cell}")
        else:
            f = os.path.join(d, "func_swapped.lib")
            open(f, "w").write(lib[:cm.start()] + fb + lib[end:])
            fault_run("func_swapped", f"qa_v2 fault: {cell} A and B swapped in the Liberty function", "lib_v_function",
                      r"^func_swapped\.lib: \w+ = .* differs from the Verilog model",
                      os.path.join(d, "func_swapped.lyrdb"), liberty=[f], verilog=v["verilog"], cells=cells)
        # one timing arc removed
        tm = re.search(r"\btiming\s*\(\s*\)\s*\{", body)
        if not tm:
            say(False, "qa_v2 fault: a Liberty timing arc removed", f"no timing group in cell {cell}")
        else:
            te = brace_block(body, tm.start())
            arc = body[tm.start():te]
            rp = re.search(r'related_pin\s*:\s*"?(\w+)', arc)
            f = os.path.join(d, "arc_removed.lib")
            open(f, "w").write(lib[:cm.start()] + body[:tm.start()] + body[te:] + lib[end:])
            fault_run("arc_removed", f"qa_v2 fault: {cell} one Liberty timing arc removed", "lib_v_arcs",
                      rf"^arc_removed\.lib: specify path \({rp.group(1) if rp else '?'} => \w+\) has no Liberty timing arc",
                      os.path.join(d, "arc_removed.lyrdb"), liberty=[f], verilog=v["verilog"], cells=cells)

    ver = open(v["verilog"]).read()
    mm = re.search(rf"\bmodule\s+{cell}\b.*?\bendmodule\b", ver, re.S)
    if not mm:
        say(False, "qa_v2 planted faults (Verilog)", f"no module {cell} in {v['verilog']}")
    else:
        mod = mm.group(0)
        # swap A and B in the logic (assign statements and gate primitives), not in ports or specify
        hdr_end = mod.index(";") + 1
        sp = re.search(r"\bspecify\b", mod)
        logic_end = sp.start() if sp else len(mod)
        logic = mod[hdr_end:logic_end]
        lines = [swap_ab(l) if not re.match(r"\s*(input|output|inout)\b", l) else l for l in logic.split(";")]
        new = mod[:hdr_end] + ";".join(lines) + mod[logic_end:]
        if new == mod:
            say(False, "qa_v2 fault: A and B swapped in the Verilog model", f"module {cell} logic names no A or B")
        else:
            f = os.path.join(d, "model_swapped.v")
            open(f, "w").write(ver[:mm.start()] + new + ver[mm.end():])
            fault_run("model_swapped", f"qa_v2 fault: {cell} A and B swapped in the Verilog model", "lib_v_function",
                      r"^yarq_\w+\.lib: \w+ = .* differs from the Verilog model",
                      os.path.join(d, "model_swapped.lyrdb"), liberty=v["liberty"][:1], verilog=f, cells=cells)


# ---------------------------------------------------------------- the deck's stop, make's report
def judge_missing(msg, gone):
    return say(gone in msg and "missing" in msg, "qa_v2 missing input stops the deck with a line naming the file", msg)


def missing_input():
    gone = os.path.join(OUT, "no_such.lef")
    try:
        qa.run_deck(os.path.join(OUT, "missing.lyrdb"), lef=gone, gds_dir=yk.GDS_DIR)
        return say(False, "qa_v2 missing input stops the deck with a line naming the file", "deck ran without its LEF")
    except RuntimeError as e:
        RUNS["missing"] = str(e)
        return judge_missing(str(e), gone)


def judge_make_report(path, cells):
    """make's build/reports/qa_v2.txt: a 'CELL qa2=0' line for every cell, 'TOTAL qa2=0 ... cells=N' over all
    of them, a CHECKED line that compared every macro, functions, arcs and pin rectangles, no NOT_EVALUATED
    line and no line it cannot read."""
    name = "qa_v2 make report build/reports/qa_v2.txt clean"
    if not os.path.isfile(path):
        return say(False, name, f"{rel(path)} missing (make runs mk/qa2.mk)")
    bad, per, total, checked = [], {}, None, None
    for ln in open(path).read().splitlines():
        w = ln.split()
        if not w:
            continue
        if w[0] == "TOTAL":
            total = ln
        elif w[0] == "CHECKED":
            checked = ln
        elif w[0] == "NOT_EVALUATED":
            bad.append(f"not evaluated: {ln}")
        elif len(w) >= 2 and re.fullmatch(r"qa2=\d+", w[1]):
            per[w[0]] = int(w[1][4:])
        else:
            bad.append(f"unreadable line '{ln[:80]}'")
    missing = [c for c in cells if c not in per]
    if missing:
        bad.append(f"no line for {', '.join(missing[:4])}")
    dirty = [f"{c} qa2={n}" for c, n in per.items() if n]
    if dirty:
        bad.append("items: " + ", ".join(dirty[:4]))
    m = re.match(r"TOTAL qa2=(\d+)\b.*\bcells=(\d+)\b", total or "")
    if not m:
        bad.append(f"no TOTAL line with qa2= and cells= ({total!r})")
    elif int(m.group(1)) != 0 or int(m.group(2)) != len(cells):
        bad.append(f"'{total}': want qa2=0 over cells={len(cells)}")
    kv = dict(re.findall(r"(\w+)=(\d+)", checked or ""))
    if not checked:
        bad.append("no CHECKED line")
    elif int(kv.get("macros", 0)) < len(cells) or not all(int(kv.get(k, 0)) > 0 for k in ("functions", "arcs_both", "lef_pin_rects")):
        bad.append(f"'{checked[:120]}': compared fewer than {len(cells)} macros, or no functions, arcs or pin rectangles")
    return say(not bad, name, "; ".join(bad[:3]))


# ---------------------------------------------------------------- removed and garbled inputs
def damaged_inputs(cells, n_liberty):
    """The judges above on damaged copies of what they read (no deck run)."""
    if os.path.isdir(DMG):
        shutil.rmtree(DMG)
    f = damage.expect_fail
    W = lambda name, text: damage.write(DMG, name, text)  # noqa: E731

    def need(key, what):
        if key not in RUNS:
            say(False, f"input_qa_v2_{what}", f"no run '{key}' to damage (its check failed above)")
            return None
        return RUNS[key]
    bad = need("lef_obs_bad", "case")
    if bad:
        rep, out = bad
        files = [os.path.join(qa.CASES, "lef_obs_bad.lef")]
        xml = open(rep).read()
        f("input_qa_v2_case_report_removed", judge_case, "lef_obs_bad", files, damage.missing(DMG, "c.lyrdb"), out,
          expect=r"c\.lyrdb missing")
        f("input_qa_v2_case_report_truncated", judge_case, "lef_obs_bad", files, W("c_trunc.lyrdb", damage.truncated(xml)),
          out, expect=r"c_trunc\.lyrdb unreadable")
        f("input_qa_v2_case_items_deleted", judge_case, "lef_obs_bad", files,
          W("c_noitems.lyrdb", damage.section_deleted(xml, r"^\s*<item>", r"^\s*</items>")), out,
          expect=r"want items under lef_obs only, got none")
        f("input_qa_v2_case_output_truncated", judge_case, "lef_obs_bad", files, rep,
          damage.section_deleted(out, r"^QA2 total"), expect=r"no 'QA2 total' line")
    ok = need("lef_size_ok", "case_ok")
    if ok:
        rep, out = ok
        files = [os.path.join(qa.CASES, "lef_size_ok.lef")]
        f("input_qa_v2_case_checked_deleted", judge_case, "lef_size_ok", files, rep,
          damage.lines_deleted(out, r"^QA2 checked"), expect=r"0 'QA2 checked' lines")
        f("input_qa_v2_case_checked_word", judge_case, "lef_size_ok", files, rep,
          damage.word_changed(out, r"^QA2 checked", "macros=1", "macros=0"), expect=r"deck compared nothing")
        f("input_qa_v2_case_checked_unparsed", judge_case, "lef_size_ok", files, rep,
          damage.word_changed(out, r"^QA2 checked", "macros=1", "macros=one"), expect=r"unreadable word 'macros=one'")
    pa = need("lef_pin_access_bad", "case_expect")
    if pa:
        rep, out = pa
        f("input_qa_v2_case_expect_item_word", judge_case, "lef_pin_access_bad",
          [os.path.join(qa.CASES, "lef_pin_access_bad.lef")],
          W("pa_word.lyrdb", damage.word_changed(open(rep).read(), r"<value>text: 'PIN A", "A:", "C:")), out,
          expect=r"want exactly lef_pin_access=1")
        src = open(os.path.join(qa.CASES, "lef_pin_access_bad.lef")).read()
        f("input_qa_v2_case_expect_line_word", judge_case, "lef_pin_access_bad",
          [W("lef_pin_access_bad.lef", damage.word_changed(src, r"expect:", "lef_pin_access=1", "lef_pin_access=one"))],
          rep, out, expect=r"unreadable expect line")
    lib = need("library", "library")
    if lib:
        rep, out = lib
        xml = open(rep).read()
        macros = re.search(r"\bmacros=(\d+)", out).group(1)
        f("input_qa_v2_library_report_removed", judge_library, cells, n_liberty, damage.missing(DMG, "l.lyrdb"), out,
          expect=r"l\.lyrdb missing")
        f("input_qa_v2_library_report_truncated", judge_library, cells, n_liberty, W("l_trunc.lyrdb", damage.truncated(xml)),
          out, expect=r"l_trunc\.lyrdb unreadable")
        f("input_qa_v2_library_output_truncated", judge_library, cells, n_liberty, rep, damage.truncated(out),
          expect=r"no 'QA2 total' line")
        f("input_qa_v2_library_macros_word", judge_library, cells, n_liberty, rep,
          damage.word_changed(out, r"^QA2 checked", f"macros={macros}", "macros=4"), expect=r"LEF macros compared \(4 of")
        f("input_qa_v2_library_not_evaluated", judge_library, cells, n_liberty, rep,
          out.replace("QA2 checked", "QA2 not_evaluated CMPENC_X1 lib_v_function sequential function\nQA2 checked"),
          expect=r"evaluated everything")
    fl = need("access_closed", "fault")
    if fl:
        rep, out = fl
        xml = open(rep).read()
        name = "qa_v2 fault: pin B's access closed"
        f("input_qa_v2_fault_report_removed", judge_fault, name, "lef_pin_access", r"^PIN B: ",
          damage.missing(DMG, "f.lyrdb"), out, exactly=1, expect=r"f\.lyrdb missing")
        f("input_qa_v2_fault_items_deleted", judge_fault, name, "lef_pin_access", r"^PIN B: ",
          W("f_noitems.lyrdb", damage.section_deleted(xml, r"^\s*<item>", r"^\s*</items>")), out, exactly=1,
          expect=r"want 1 lef_pin_access item")
        f("input_qa_v2_fault_item_word", judge_fault, name, "lef_pin_access", r"^PIN B: .*\(M2\.b\)",
          W("f_word.lyrdb", damage.word_changed(xml, r"<value>text: 'PIN B", "(M2.b)", "(M1.b)")), out, exactly=1,
          expect=r"want 1 lef_pin_access item")
    if os.path.isfile(MAKE_REPORT):
        txt = open(MAKE_REPORT).read()
        f("input_qa_v2_make_report_removed", judge_make_report, damage.missing(DMG, "qa_v2.txt"), cells,
          expect=r"qa_v2\.txt missing")
        f("input_qa_v2_make_report_truncated", judge_make_report, W("r_trunc.txt", damage.truncated(txt)), cells,
          expect=r"no line for|no TOTAL")
        f("input_qa_v2_make_report_cell_deleted", judge_make_report, W("r_nocell.txt", damage.lines_deleted(txt, r"^CMPENC_X1 ")),
          cells, expect=r"no line for CMPENC_X1")
        f("input_qa_v2_make_report_total_word", judge_make_report,
          W("r_total.txt", damage.word_changed(txt, r"^TOTAL", "qa2=0", "qa2=3")), cells, expect=r"want qa2=0")
        f("input_qa_v2_make_report_checked_deleted", judge_make_report, W("r_nochecked.txt", damage.lines_deleted(txt, r"^CHECKED")),
          cells, expect=r"no CHECKED line")
        f("input_qa_v2_make_report_not_evaluated", judge_make_report,
          W("r_ne.txt", txt + "NOT_EVALUATED CMPENC_X1 lib_v_function sequential function\n"), cells, expect=r"not evaluated")
    v = dict(qa.lib_views())
    v["lef"] = damage.missing(DMG, "yarq.lef")
    f("input_qa_v2_view_removed", lambda: lib_inputs(v)[0] is not None, expect=r"yarq\.lef.*missing")
    if "missing" in RUNS:
        gone = os.path.join(OUT, "no_such.lef")
        f("input_qa_v2_missing_message_word", judge_missing, RUNS["missing"].replace("no_such.lef", "x.lef"), gone,
          expect=r"x\.lef")


if __name__ == "__main__":
    case_checks()
    missing_input()
    v, cells = lib_inputs()
    if v:
        real_library(v, cells)
        faults(v, cells)
    judge_make_report(MAKE_REPORT, cells)
    damaged_inputs(cells, len(qa.lib_views()["liberty"]))
