#!/usr/bin/env python3
"""QA deck v2 (decks/qa_v2.py): LEF against GDS, Liberty against the Verilog models.
- each rule: tests/cases/qa_v2/<rule>_ok* gives no item at all, each <rule>_bad* gives items under that rule
  and under no other (exactly what a '# expect:' line says, where a case has one). LEF cases are checked against
  the cells of their MACROs (tests/cases/qa_v2/<cell>.layout, made into GDS here); a Liberty/Verilog case takes the view it does not have from <rule>_ok;
- the real library (lib/yarq.lef with build/gds, lib/yarq_<corner>.lib x3 with lib/yarq.v) has no item for
  any cell of cells/*.stick, and the deck really compared things (macros, functions, arcs counted);
  a missing lib/ file is a FAIL naming it;
- planted faults on copies of the real views are caught: a LEF pin moved off its shape, a MACRO's OBS
  dropped, a SIZE one site wider, A and B swapped in CMPENC_X1's Liberty function and in its Verilog model,
  a Liberty timing arc removed; an OBS Metal2 rectangle over CMPENC_X1's pin A (exactly one lef_pin_access item);
- a missing input stops the deck with a line naming the file;
- make's report build/reports/qa_v2.txt exists and is clean."""
import glob
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "scripts"))
import qa_v2 as qa  # noqa: E402
import yarqkit as yk  # noqa: E402
from yarqkit import say  # noqa: E402

OUT = os.path.join(qa.QA2, "tests")
CASE_CELLS = ["QENC", "QMRG", "QTIE", "QTAP"]


def fmt(c):
    return " ".join(f"{k}:{v}" for k, v in sorted(c.items()) if v) or "none"


def first_items(report, n=2):
    return "; ".join(f"{c} {r}: {t}" for c, r, t in qa.items(report)[:n])


# ---------------------------------------------------------------- cases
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
        name = f"qa_v2 case {base}"
        if not m or m.group(1) not in qa.RULES:
            say(False, name, "name is not <rule>_ok|bad[_what].lef|lib|v")
            continue
        rule, kind = m.group(1), m.group(2)
        report = os.path.join(OUT, "cases", base + ".lyrdb")
        try:
            if rule in qa.LEF_RULES:
                lef = os.path.join(d, base + ".lef")
                if not os.path.exists(lef):
                    raise RuntimeError(f"{lef}: missing (a LEF rule's case is a .lef file)")
                macros = re.findall(r"^\s*MACRO\s+(\S+)", open(lef).read(), re.M)
                counts, _, stats = qa.run_deck(report, lef=lef, gds_dir=gds_dir, cells=macros)
                compared = stats.get("macros", 0) == 1 and stats.get("lef_pin_rects", 0) > 0
                if rule == "lef_pin_access":   # the clean case must have found access, not skipped every pin
                    compared = compared and stats.get("access_points", 0) >= stats.get("access_pins", 0) > 0
            else:
                lib = os.path.join(d, base + ".lib")
                ver = os.path.join(d, base + ".v")
                lib = lib if os.path.exists(lib) else os.path.join(d, f"{rule}_ok.lib")
                ver = ver if os.path.exists(ver) else os.path.join(d, f"{rule}_ok.v")
                counts, _, stats = qa.run_deck(report, liberty=[lib], verilog=ver, cells=CASE_CELLS)
                compared = stats.get("functions", 0) > 0 and stats.get("arcs_both", 0) > 0
        except RuntimeError as e:
            say(False, name, str(e))
            continue
        tot = qa.total(counts)
        if kind == "ok":
            say(sum(tot.values()) == 0 and compared, name,
                f"clean case has items: {fmt(tot)} ({first_items(report)})" if sum(tot.values())
                else f"deck compared nothing: {stats}")
        else:
            others = {k: v for k, v in tot.items() if k != rule}
            ok = tot[rule] >= 1 and not others
            why = f"want items under {rule} only, got {fmt(tot)} ({first_items(report)})"
            # '# expect: rule=N "text" ...' in a case pins the exact result: N items, each text in one of them
            for f in files:
                for line in open(f):
                    em = re.match(r"\s*(?:#|//)\s*expect:\s*(\w+)=(\d+)(.*)$", line)
                    if not em:
                        continue
                    its = [t for c, r, t in qa.items(report) if r == em.group(1)]
                    miss = [w for w in re.findall(r'"([^"]*)"', em.group(3)) if not any(w in t for t in its)]
                    if len(its) != int(em.group(2)) or miss:
                        ok = False
                        why = f"want exactly {em.group(1)}={em.group(2)} with {em.group(3).strip()}, got {fmt(tot)} ({first_items(report)})"
            say(ok, name, why)


# ---------------------------------------------------------------- real library
def lib_inputs():
    v = qa.lib_views()
    files = [v["lef"], *v["liberty"], v["verilog"]]
    missing = [f for f in files if not os.path.exists(f)]
    for f in missing:
        say(False, f"qa_v2 library view {os.path.relpath(f, yk.ROOT)}", "missing (the views flow writes it)")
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


def real_library(v, cells):
    report = os.path.join(OUT, "lib.lyrdb")
    try:
        counts, dt, stats = qa.run_deck(report, v["lef"], yk.GDS_DIR, v["liberty"], v["verilog"], cells)
    except RuntimeError as e:
        say(False, "qa_v2 real library", str(e))
        return
    its = qa.items(report)
    for c in cells:
        why = "; ".join(f"{r}: {t}" for cc, r, t in its if cc == c)[:600]
        say(sum(counts[c].values()) == 0, f"qa_v2 cell {c}", why)
    extra = sorted(set(counts) - set(cells))
    for c in extra:  # views holding a cell that has no recipe
        say(sum(counts[c].values()) == 0, f"qa_v2 view cell {c} (no recipe)",
            "; ".join(f"{r}: {t}" for cc, r, t in its if cc == c)[:600])
    # The clean result must come from real comparisons: every macro read, every output function
    # evaluated in each corner, arcs matched.
    nout = outputs_of(cells) * len(v["liberty"])
    say(stats.get("macros", 0) >= len(cells), f"qa_v2 LEF macros compared ({stats.get('macros', 0)} of {len(cells)})",
        f"stats {stats}")
    say(stats.get("functions", 0) >= nout, f"qa_v2 functions compared ({stats.get('functions', 0)}, recipes x corners {nout})",
        f"stats {stats}")
    say(stats.get("arcs_both", 0) > 0 and stats.get("lef_pin_rects", 0) > 0,
        f"qa_v2 arcs and pin rectangles compared (arcs {stats.get('arcs_both', 0)}, rects {stats.get('lef_pin_rects', 0)}, {dt:.1f} s)",
        f"stats {stats}")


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


def fault_run(name, rule, report, **kw):
    try:
        counts, _, _ = qa.run_deck(report, **kw)
    except RuntimeError as e:
        say(False, name, str(e))
        return
    tot = qa.total(counts)
    say(tot[rule] >= 1, name, f"no item under {rule}: {fmt(tot)}")


def faults(v, cells):
    d = os.path.join(OUT, "faults")
    os.makedirs(d, exist_ok=True)
    cell = "CMPENC_X1"
    if cell not in cells:
        say(False, "qa_v2 planted faults", "cells/CMPENC_X1.stick missing: the faults are planted in CMPENC_X1")
        return
    lef = open(v["lef"]).read()
    mb = block(lef, rf"^\s*MACRO\s+{cell}\s*$", rf"^\s*END\s+{cell}\s*$")
    if not mb:
        say(False, "qa_v2 planted faults (LEF)", f"no MACRO {cell} in {v['lef']}")
    else:
        mac = lef[mb[0]:mb[1]]
        # a LEF pin moved off its shape: pin A's first RECT 0.48 um (one site) to the right
        pb = block(mac, r"^\s*PIN\s+A\s*$", r"^\s*END\s+A\s*$")
        rect_re = r"RECT\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)"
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
            fault_run(f"qa_v2 fault: {cell} LEF pin A moved one site past its shape", "lef_pin_on_gds",
                      os.path.join(d, "pin_moved.lyrdb"), lef=f, gds_dir=yk.GDS_DIR, cells=cells)
        # OBS dropped
        ob = block(mac, r"^\s*OBS\s*$", r"^\s*END\s*$")
        if not ob:
            say(False, "qa_v2 fault: OBS dropped", f"MACRO {cell} has no OBS block (its in-cell Metal1 is not covered)")
        else:
            text = lef[:mb[0] + ob[0]] + lef[mb[0] + ob[1]:]
            f = os.path.join(d, "obs_dropped.lef")
            open(f, "w").write(text)
            fault_run(f"qa_v2 fault: {cell} OBS dropped", "lef_obs", os.path.join(d, "obs_dropped.lyrdb"),
                      lef=f, gds_dir=yk.GDS_DIR, cells=cells)
        sm = re.search(r"SIZE\s+([\d.]+)\s+BY", mac)
        if not sm:
            say(False, "qa_v2 fault: SIZE one site wider", f"MACRO {cell} has no SIZE")
        else:
            a = mb[0] + sm.start(1)
            text = lef[:a] + f"{float(sm.group(1)) + 0.48:.3f}" + lef[a + len(sm.group(1)):]
            f = os.path.join(d, "size_wide.lef")
            open(f, "w").write(text)
            fault_run(f"qa_v2 fault: {cell} SIZE one site wider", "lef_size", os.path.join(d, "size_wide.lyrdb"),
                      lef=f, gds_dir=yk.GDS_DIR, cells=cells)

        # pin access closed: an OBS Metal2 rectangle over pin A's whole Metal1 span (its bounding box), so no
        # Metal2 pad on any of A's crossings keeps M2.b; the OBS block gets the rectangle (lef_obs still holds)
        pb = block(mac, r"^\s*PIN\s+A\s*$", r"^\s*END\s+A\s*$")
        m1 = re.search(r"\bPORT\b.*?LAYER\s+Metal1\s*;(.*?)(?:LAYER|END)", mac[pb[0]:pb[1]], re.S) if pb else None
        rs = [tuple(float(x) for x in r) for r in re.findall(rect_re, m1.group(1))] if m1 else []
        if not rs or not ob:
            say(False, "qa_v2 fault: pin access closed", f"MACRO {cell}: no PIN A Metal1 RECT or no OBS block")
        else:
            box = (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs))
            at = mb[0] + ob[1] - len(re.search(r"END\s*$", mac[ob[0]:ob[1]]).group(0))
            text = (lef[:at] + "    LAYER Metal2 ;\n      RECT " + " ".join(f"{x:.3f}" for x in box) + " ;\n  "
                    + lef[at:])
            f = os.path.join(d, "access_closed.lef")
            open(f, "w").write(text)
            rep = os.path.join(d, "access_closed.lyrdb")
            name = f"qa_v2 fault: {cell} pin A's access closed by OBS Metal2 over {box}"
            try:
                counts, _, _ = qa.run_deck(rep, lef=f, gds_dir=yk.GDS_DIR, cells=cells)
                hit = [t for c, r, t in qa.items(rep) if c == cell and r == "lef_pin_access"]
                say(len(hit) == 1 and hit[0].startswith("PIN A:"), name,
                    f"want one lef_pin_access item for {cell} PIN A, got {hit or fmt(counts.get(cell, {}))}")
            except RuntimeError as e:
                say(False, name, str(e))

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
            fault_run(f"qa_v2 fault: {cell} A and B swapped in the Liberty function", "lib_v_function",
                      os.path.join(d, "func_swapped.lyrdb"), liberty=[f], verilog=v["verilog"], cells=cells)
        # one timing arc removed
        tm = re.search(r"\btiming\s*\(\s*\)\s*\{", body)
        if not tm:
            say(False, "qa_v2 fault: a Liberty timing arc removed", f"no timing group in cell {cell}")
        else:
            te = brace_block(body, tm.start())
            f = os.path.join(d, "arc_removed.lib")
            open(f, "w").write(lib[:cm.start()] + body[:tm.start()] + body[te:] + lib[end:])
            fault_run(f"qa_v2 fault: {cell} one Liberty timing arc removed", "lib_v_arcs",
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
            fault_run(f"qa_v2 fault: {cell} A and B swapped in the Verilog model", "lib_v_function",
                      os.path.join(d, "model_swapped.lyrdb"), liberty=v["liberty"][:1], verilog=f, cells=cells)


def missing_input():
    gone = os.path.join(OUT, "no_such.lef")
    try:
        qa.run_deck(os.path.join(OUT, "missing.lyrdb"), lef=gone, gds_dir=yk.GDS_DIR)
        say(False, "qa_v2 missing input stops the deck", "deck ran without its LEF")
    except RuntimeError as e:
        say(gone in str(e) and "missing" in str(e), "qa_v2 missing input stops the deck with a line naming the file", str(e))


def make_report():
    rep = os.path.join(yk.BUILD, "reports", "qa_v2.txt")
    if not os.path.exists(rep):
        say(False, "qa_v2 make report", "build/reports/qa_v2.txt missing (make runs mk/qa2.mk)")
        return
    tot = [l for l in open(rep) if l.startswith("TOTAL")]
    say(bool(tot) and re.match(r"TOTAL qa2=0\b", tot[0]) is not None, "qa_v2 make report build/reports/qa_v2.txt clean",
        tot[0].strip() if tot else "no TOTAL line")


if __name__ == "__main__":
    case_checks()
    missing_input()
    v, cells = lib_inputs()
    if v:
        real_library(v, cells)
        faults(v, cells)
    make_report()
