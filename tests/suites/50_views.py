#!/usr/bin/env python3
"""Views and characterisation checks (issue 5). Prints PASS/FAIL lines.

Needs `make` first (build/gds, build/extract, build/views, build/reports/functional_*).
- lef_equal / lib_equal_<corner> / verilog_equal / cdl_equal: committed lib/ file == the one `make`
  regenerated in build/views, byte for byte (the Liberty is written again from its cell groups: the
  re-characterised ones and the committed ones whose key is current, char/keys.py; that every key is
  current is tests/suites/53_char_keys.py's check; LEF coordinates exact on the 1 nm grid).
- planted_<view>_x2 / _1pct / _0p2pct (datasheet, compare.md): one measured number of a copy doubled or
  1 % off must fail the comparison, 0.2 % off must pass. planted_lib_x2 / _past / _inside: the
  comparison a full re-characterisation is judged by (scripts/lib_regen.py, REL_TOL) must catch a doubled
  number and one just past REL_TOL, and pass one just inside.
- lef_pins_on_gds: every LEF PIN rectangle set equals the GDS Metal1 piece holding the pin shapes (8/2) of that label.
- resim_<cell>: one arc per cell (all its sensitising states, the worst kept) re-simulated in a fresh deck
  at slew 0.3294 ns / load 0.0648 pF (typ), cell_rise and cell_fall within 10 % of
  lib/yarq_typ_1p20V_25C.lib.
- sta_reads_<corner>: OpenSTA reads the Liberty, links a netlist using every logic cell and runs
  report_checks with no warning or error.
- verilog_arcs_match_liberty, views_cover_all_cells, functional_<corner> (typ and slow reports).
- planted_lef_pin_moved / planted_lib_delay_halved: damaged copies must be caught by the checks above.
- datasheets_equal: each committed docs/datasheets/<CELL>.md equals the sheet views/datasheet.py writes
  from this build's Liberty files (build/views; numbers within REL_TOL).
"""
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path[:0] = [os.path.join(ROOT, d) for d in ("char", "views", "scripts")]
os.chdir(ROOT)
import yarqkit as yk  # noqa: E402
import cellinfo as ci  # noqa: E402
import bench as B  # noqa: E402
import characterise as CH  # noqa: E402
import libparse as LP  # noqa: E402
import lef as LEF  # noqa: E402
import lib_regen  # noqa: E402

say = yk.say
CORNERS = list(B.CORNERS)
LIB = {k: f"lib/yarq_{k}.lib" for k in CORNERS}
BV = "build/views"
RESIM = (3, 3)


def read(p):
    with open(p) as f:
        return f.read()


NUM = yk.NUM
REL_TOL = yk.REL_TOL  # one tolerance for every regenerated document (scripts/yarqkit.py)
lines_match_numeric = yk.numbers_match


def check_equal(name, committed, regenerated, numeric=False):
    if not os.path.exists(committed):
        return say(False, name, f"{committed} missing")
    if not os.path.exists(regenerated):
        return say(False, name, f"{regenerated} missing (run make)")
    a, b = read(committed).splitlines(), read(regenerated).splitlines()
    if a == b:
        return say(True, name)
    if numeric and len(a) == len(b):
        flips = [k for k, (x, y) in enumerate(zip(a, b)) if x != y]
        if all(lines_match_numeric(a[k], b[k]) for k in flips):
            return say(True, name, f"equal; {len(flips)} line(s) with numbers within {REL_TOL:.1%}")
    for k, (x, y) in enumerate(zip(a, b)):
        if x != y and not (numeric and lines_match_numeric(x, y)):
            return say(False, name, f"{committed}:{k + 1} differs from {regenerated}: '{x.strip()}' vs '{y.strip()}'")
    return say(False, name, f"{committed} and {regenerated} differ in length ({len(a)} vs {len(b)} lines)")


def differs(committed, regenerated):
    """check_equal run without printing finds the two files different (a damaged copy is caught)."""
    import contextlib
    import io
    with contextlib.redirect_stdout(io.StringIO()):
        return not check_equal("planted", committed, regenerated, numeric=True)


def parse_lef_pins(text):
    """{macro: {pin: set of (x0,y0,x1,y1) in nm}}"""
    out, macro, pin, inport, layer = {}, None, None, False, "Metal1"
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "MACRO":
            macro = w[1]
            out[macro] = {}
        elif w[0] == "PIN" and macro:
            pin = w[1]
            out[macro][pin] = set()
        elif w[0] == "PORT":
            inport = True
        elif w[0] == "END" and inport and len(w) == 1:
            inport = False
        elif w[0] == "LAYER" and inport:
            layer = w[1]
        elif w[0] == "RECT" and inport and pin:
            # Metal1 rectangles as before; other layers tagged so they are compared layer by layer
            r = tuple(round(float(v) * 1000) for v in w[1:5])
            out[macro][pin].add(r if layer == "Metal1" else (layer,) + r)
        elif w[0] == "POLYGON" and inport:
            out[macro][pin].add(("poly",) + tuple(w[1:-1]))
        elif w[0] == "END" and len(w) == 2 and w[1] == pin:
            pin = None
    return out


def lef_vs_gds(text, cells):
    """List of problems: LEF pin geometry that is not exactly the Metal1 piece holding the GDS pin shapes (8/2) of that label."""
    import klayout.db as kdb
    probs = []
    lef = parse_lef_pins(text)
    for c in cells:
        if c not in lef:
            probs.append(f"{c}: no MACRO")
            continue
        g = LEF.geometry(c)
        for p, polys in g["pins"].items():
            want = kdb.Region()
            for q in polys:
                want.insert(q)
            got, got2, want2 = kdb.Region(), kdb.Region(), kdb.Region()
            for q in g["pins2"].get(p, ()):
                want2.insert(q)
            for r in lef[c].get(p, ()):
                if r[0] == "poly":
                    probs.append(f"{c}.{p}: POLYGON pin not checked")
                    continue
                if r[0] == "Metal2":
                    got2.insert(kdb.Box(*r[1:]))
                elif isinstance(r[0], str):
                    probs.append(f"{c}.{p}: PORT rectangle on {r[0]}")
                else:
                    got.insert(kdb.Box(*r))
            if not (want.merged() ^ got.merged()).is_empty():
                probs.append(f"{c}.{p}: LEF pin shapes differ from the GDS Metal1 holding its 8/2 shapes")
            if not (want2.merged() ^ got2.merged()).is_empty():
                probs.append(f"{c}.{p}: LEF Metal2 port differs from the GDS Metal2 joined to the pin")
        for p in lef[c]:
            if p not in g["pins"]:
                probs.append(f"{c}.{p}: LEF pin without GDS pin shape")
    return probs


def lib_table(lib, cell, related, out, key):
    c = lib.sub("cell", cell)
    if not c:
        raise KeyError(f"no cell {cell}")
    for t in c[0].sub("pin", out)[0].sub("timing"):
        if t.attrs.get("related_pin") == related:
            return LP.table(t.sub(key)[0])
    raise KeyError(f"no arc {related}->{out} in {cell}")


def resim(cell):
    """(cell_rise, cell_fall) in ns at RESIM for the cell's first arc, one copy, fresh ngspice."""
    c = ci.load(cell)
    arc = c.arcs()[0]  # every sensitising state: the table holds the worst of them
    corner = "typ_1p20V_25C"
    lines, meta = CH.timing_copies(c, corner, [RESIM], [arc], prefix="r")
    res = B.run(CH.deck(c, corner, lines), os.path.join(ROOT, "build", "test_views", "resim"), cell)
    tabs, _ = CH.reduce_timing(c, corner, res, meta, [arc], cell)
    i, j = RESIM
    return arc, tabs[0]["cell_rise"][i][j], tabs[0]["cell_fall"][i][j]


def resim_compare(lib, cell, arc, rise, fall):
    i, j = RESIM
    bad = []
    for key, v in (("cell_rise", rise), ("cell_fall", fall)):
        t = lib_table(lib, cell, arc[0], arc[1], key)[i][j]
        if abs(v - t) > 0.10 * abs(t):
            bad.append(f"{key} {arc[0]}->{arc[1]} simulated {v * 1000:.1f} ps, table {t * 1000:.1f} ps")
    return bad


def sta(libpath, cells):
    logic = [ci.load(c) for c in cells]
    logic = [c for c in logic if c.kind == "logic"]
    work = tempfile.mkdtemp(prefix="sta_", dir=os.path.join(ROOT, "build", "test_views"))
    ins, outs, insts = [], [], []
    for k, c in enumerate(logic):
        conns = []
        for p in c.inputs:
            ins.append(f"i{k}_{p}")
            conns.append(f".{p}(i{k}_{p})")
        for p in c.outputs:
            outs.append(f"o{k}_{p}")
            conns.append(f".{p}(o{k}_{p})")
        insts.append(f"  {c.name} u{k} ({', '.join(conns)});\n")
    v = (f"module top ({', '.join(ins + outs)});\n" + "".join(f"  input {x};\n" for x in ins) +
         "".join(f"  output {x};\n" for x in outs) + "".join(insts) + "endmodule\n")
    open(os.path.join(work, "top.v"), "w").write(v)
    tcl = (f"read_liberty {os.path.abspath(libpath)}\nread_verilog top.v\nlink_design top\n"
           "set_input_transition 0.1 [all_inputs]\nset_load 0.01 [all_outputs]\n"
           "set_input_delay 0 [all_inputs]\nset_output_delay 0 [all_outputs]\n"
           "create_clock -name vclk -period 10\nreport_checks -unconstrained\nexit\n")
    open(os.path.join(work, "run.tcl"), "w").write(tcl)
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=work, capture_output=True,
                       text=True)
    text = r.stdout + r.stderr
    bad = [l for l in text.splitlines() if re.search(r"warning|error", l, re.I)]
    if r.returncode != 0 and not bad:
        bad = [f"sta exited {r.returncode}"]
    if "slack" not in text and "Startpoint" not in text:
        bad.append("report_checks printed no path")
    return bad


def verilog_arcs(text):
    arcs, mod = set(), None
    for line in text.splitlines():
        m = re.match(r"\s*module\s+(\w+)", line)
        if m:
            mod = m.group(1)
        m = re.match(r"\s*\((\w+)\s*([+-]?)=>\s*(\w+)\)", line)
        if m:
            sense = {"+": "positive_unate", "-": "negative_unate", "": "non_unate"}[m.group(2)]
            arcs.add((mod, m.group(1), m.group(3), sense))
    return arcs


def liberty_arcs(lib):
    arcs = set()
    for c in lib.sub("cell"):
        for p in c.sub("pin"):
            for t in p.sub("timing"):
                arcs.add((c.args[0], t.attrs["related_pin"], p.args[0], t.attrs["timing_sense"]))
    return arcs


def check_datasheets(cells):
    """Committed datasheets (text) against sheets made from this build's Liberty files."""
    import datasheet as DS
    libs = {}
    for k in CORNERS:
        p = f"{BV}/yarq_{k}.lib"
        if not os.path.exists(p):
            return say(False, "datasheets_equal", f"{p} missing (run make)")
        libs[k] = LP.parse(read(p))
    out = "build/test_views/datasheets"
    os.makedirs(out, exist_ok=True)
    bad = []
    for c in cells:
        fresh = os.path.join(out, c + ".md")
        open(fresh, "w").write(DS.sheet(c, libs))
        if differs(f"docs/datasheets/{c}.md", fresh):
            bad.append(c)
    say(not bad, "datasheets_equal", "stale (run make datasheets): " + ", ".join(bad[:6]))
    # planted: the first delay of INV_X1's typical table (second column of the first slew row)
    planted_tolerance("datasheet", "docs/datasheets/INV_X1.md", os.path.join(out, "INV_X1.md"),
                      lambda t: t.startswith("| 0.0186 |"), column=2)


def planted_lib_regen(committed):
    """Copies of the committed typical Liberty with its first measured table value doubled, just past
    REL_TOL and just inside it: scripts/lib_regen.py's comparison must catch the first two only."""
    text = read(committed)
    m = re.search(r'(?m)^\s+"(-?\d+\.\d+)', text)
    if not m or float(m.group(1)) == 0:
        return say(False, "planted_lib", f"{committed}: no table value to damage")
    for tag, factor, caught in (("x2", 2.0, True), ("past", 1 + REL_TOL * 1.02, True),
                                ("inside", 1 + REL_TOL * 0.98, False)):
        damaged = text[:m.start(1)] + f"{float(m.group(1)) * factor:.6g}" + text[m.end(1):]
        _, _, problems = lib_regen.compare(text, damaged, "planted")
        say(bool(problems) == caught, f"planted_lib_{tag}",
            f"{m.group(1)} x{factor:.5g} was " + ("not caught" if caught else "rejected"))


def planted_tolerance(view, committed, regenerated, pick, column=0):
    """Damaged copies of a committed view, one measured number changed: doubled and 1 % up must be
    caught by the comparison with the regenerated file, 0.2 % up must pass it. pick(line) chooses the
    line; the number is the first nonzero one in its column (split on '|', 0 = whole line)."""
    text = read(committed).splitlines() if os.path.exists(committed) else []
    hit = None
    for k, line in enumerate(text):
        if not pick(line):
            continue
        col = line.split("|")[column] if column else line
        off = line.index(col)
        m = next((m for m in NUM.finditer(col) if "." in m.group() and float(m.group()) != 0), None)
        if m:
            hit = (k, off + m.start(), off + m.end())
            break
    for tag, factor, caught in (("x2", 2.0, True), ("1pct", 1.01, True), ("0p2pct", 1.002, False)):
        name = f"planted_{view}_{tag}"
        if hit is None:
            say(False, name, f"{committed}: no number to damage")
            continue
        k, a, b = hit
        tok = text[k][a:b]
        damaged = list(text)
        damaged[k] = text[k][:a] + f"{float(tok) * factor:.6g}" + text[k][b:]
        f = f"build/test_views/{view}_{tag}.txt"
        open(f, "w").write("\n".join(damaged) + "\n")
        ok = differs(f, regenerated) == caught
        say(ok, name, f"{tok} x{factor} at {committed}:{k + 1} was " + ("not caught" if caught else "rejected"))


def main():
    os.makedirs(os.path.join(ROOT, "build", "test_views"), exist_ok=True)
    try:
        cells = ci.all_cells()
        for c in cells:
            ci.load(c)
    except ci.CellError as e:
        say(False, "views_inputs", str(e))
        return
    # committed == regenerated
    check_equal("lef_equal", "lib/yarq.lef", f"{BV}/yarq.lef")
    check_equal("verilog_equal", "lib/yarq.v", f"{BV}/yarq.v")
    check_equal("cdl_equal", "lib/yarq.cdl", f"{BV}/yarq.cdl")
    check_datasheets(cells)
    # docs/compare.md: its table (above the hand-written notes) equals this build's comparison run
    notes = "<!-- notes:"
    if os.path.exists("docs/compare.md") and os.path.exists("build/reports/compare.md"):
        os.makedirs("build/test_views", exist_ok=True)
        table = read("docs/compare.md").split(notes)[0].rstrip() + "\n"
        open("build/test_views/compare_committed.md", "w").write(table)
        check_equal("compare_md_equal", "build/test_views/compare_committed.md", "build/reports/compare.md",
                    numeric=True)
        # planted: INV_X1's delay (column 5: ours / kit (ratio))
        planted_tolerance("compare", "build/test_views/compare_committed.md", "build/reports/compare.md",
                          lambda t: t.startswith("| INV_X1 |"), column=5)
    else:
        say(False, "compare_md_equal", "docs/compare.md or build/reports/compare.md missing (run make)")
    for k in CORNERS:
        check_equal(f"lib_equal_{k}", LIB[k], f"{BV}/yarq_{k}.lib")
    # the tolerance is REL_TOL and no more, on each side; a changed word is a difference
    lm = lines_match_numeric
    say(lm('"0.2000, 0.1000", \\', '"0.2009, 0.1000", \\') and lm('"0.2009, 0.1000"', '"0.2000, 0.1000"')
        and not lm('"0.2000, 0.1000", \\', '"0.2011, 0.1000", \\') and not lm('"0.2000"', '"0.1989"')
        and not lm('cell_rise (t1) {', 'cell_fall (t1) {') and not lm('"0.2000"', '"0.1"'),
        "lib_equal_tolerance_edges", f"lines_match_numeric is not {REL_TOL:.1%} on both sides")
    planted_lib_regen(LIB[CORNERS[0]])
    # LEF pins against GDS, and the planted pin move
    if os.path.exists("lib/yarq.lef"):
        text = read("lib/yarq.lef")
        probs = lef_vs_gds(text, cells)
        say(not probs, "lef_pins_on_gds", "; ".join(probs[:3]))
        m = re.search(r"(PIN (\w+)\n(?:(?!END).*\n)*?\s+PORT\n\s+LAYER Metal1 ;\n\s+RECT )([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)",
                      text)
        if m:
            y0, y1 = float(m.group(4)) + 0.42, float(m.group(6)) + 0.42
            bad = text[:m.start()] + m.group(1) + f"{m.group(3)} {y0:.3f} {m.group(5)} {y1:.3f}" + text[m.end():]
            caught = lef_vs_gds(bad, cells)
            say(bool(caught) and bad != text, "planted_lef_pin_moved",
                f"pin {m.group(2)} moved 0.42 um up in a copy was not detected")
        else:
            say(False, "planted_lef_pin_moved", "no signal pin found to move")
    # Liberty: re-simulate one arc per cell; planted halved delay
    libs = {}
    for k in CORNERS:
        try:
            libs[k] = LP.parse(read(LIB[k]))
        except (OSError, ValueError, IndexError) as e:
            say(False, f"lib_parse_{k}", f"{LIB[k]}: {e}")
    typ = libs.get("typ_1p20V_25C")
    first_logic = None
    for c in cells:
        cc = ci.load(c)
        if not cc.arcs():
            continue
        if typ is None:
            say(False, f"resim_{c}", "no typical Liberty")
            continue
        try:
            arc, r, f = resim(c)
            bad = resim_compare(typ, c, arc, r, f)
            say(not bad, f"resim_{c}", "; ".join(bad))
            if first_logic is None:
                first_logic = (c, arc, r, f)
        except (B.SimError, KeyError, IndexError) as e:
            say(False, f"resim_{c}", str(e))
    if first_logic and typ is not None:
        c, arc, r, f = first_logic
        text = read(LIB["typ_1p20V_25C"])
        # halve cell_rise of the cell's first arc at the re-simulated point, in a copy
        start = text.index(f"cell ({c})")
        tstart = text.index("cell_rise (", text.index(f'related_pin : "{arc[0]}"', start))
        vstart = text.index("values (", tstart)
        rows = text[vstart:text.index(");", vstart)]
        row_lines = rows.split("\n")
        line = row_lines[1 + RESIM[0]]
        nums = re.findall(r"-?[\d.]+", line)
        nums[RESIM[1]] = repr(float(nums[RESIM[1]]) / 2)
        newline = line[:line.index('"') + 1] + ", ".join(nums) + line[line.rindex('"'):]
        row_lines[1 + RESIM[0]] = newline
        bad_text = text[:vstart] + "\n".join(row_lines) + text[vstart + len(rows):]
        copy = os.path.join(ROOT, "build", "test_views", "halved.lib")
        open(copy, "w").write(bad_text)
        caught_resim = bool(resim_compare(LP.parse(bad_text), c, arc, r, f))
        caught_equal = read(copy).splitlines() != read(f"{BV}/yarq_typ_1p20V_25C.lib").splitlines() \
            if os.path.exists(f"{BV}/yarq_typ_1p20V_25C.lib") else False
        say(caught_resim and caught_equal, "planted_lib_delay_halved",
            f"halved {c} cell_rise in a copy: resim caught={caught_resim}, equality caught={caught_equal}")
    # OpenSTA
    for k in CORNERS:
        if k in libs:
            bad = sta(LIB[k], cells)
            say(not bad, f"sta_reads_{k}", "; ".join(bad[:3]))
    # Verilog arcs == Liberty arcs; coverage
    if os.path.exists("lib/yarq.v") and typ is not None:
        va, la = verilog_arcs(read("lib/yarq.v")), liberty_arcs(typ)
        say(va == la, "verilog_arcs_match_liberty",
            f"only in Verilog: {sorted(va - la)[:3]}, only in Liberty: {sorted(la - va)[:3]}")
    missing = []
    for c in cells:
        if f"MACRO {c}\n" not in read("lib/yarq.lef") if os.path.exists("lib/yarq.lef") else True:
            missing.append(f"{c}: LEF")
        for k, l in libs.items():
            if not l.sub("cell", c):
                missing.append(f"{c}: Liberty {k}")
        if not os.path.exists("lib/yarq.v") or not re.search(rf"module {c} ", read("lib/yarq.v")):
            missing.append(f"{c}: Verilog")
        if not os.path.exists("lib/yarq.cdl") or f".SUBCKT {c} " not in read("lib/yarq.cdl"):
            missing.append(f"{c}: CDL")
        if not os.path.exists(f"docs/datasheets/{c}.md") or not os.path.exists(f"docs/datasheets/img/{c}.png"):
            missing.append(f"{c}: datasheet")
    say(not missing, "views_cover_all_cells", ", ".join(missing[:6]))
    for k in ("typ_1p20V_25C", "slow_1p08V_125C"):
        rep = f"build/reports/functional_{k}.txt"
        if not os.path.exists(rep):
            say(False, f"functional_{k}", f"{rep} missing (run make)")
            continue
        lines = {l.split()[0]: l for l in read(rep).splitlines() if l.strip()}
        bad = [lines.get(c, f"{c}: not checked") for c in cells if " PASS " not in lines.get(c, "")]
        say(not bad, f"functional_{k}", "; ".join(bad[:3]))


if __name__ == "__main__":
    main()
