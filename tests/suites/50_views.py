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
- functional_<corner>: the report of char/functional.py has a PASS line for every cell and its closing
  count line (a failed run leaves no report: make moved it to functional_<corner>.failed.txt).
- planted_functional_inverted: char/functional.py with tests/patches/ch_functional_inverted.patch (a
  shadow copy; each output compared with the inverse of its truth table) must fail INV_X1 and NAND2_X1,
  exit 1 and count them in its report, and functional_<corner>'s judge must fail on that report.
- make_functional_fails / make_functional_passes: make's own rule for the report (mk/views.mk), run
  with B in this suite's folder, fails (exit non-zero, report moved to .failed.txt) with the patched
  char/functional.py and passes with this tree's.
- input_<gate>_<how>: every check above run on a removed or garbled copy of its input, written in
  build/test_views/inputs (tests/lib/damage.py), must fail naming what is missing; input_resim_deck_*:
  ngspice runs of a damaged re-simulation deck (a missing include, a measurement that cannot trigger)
  must stop char/bench.py's run with one line naming the deck and its log.
"""
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path[:0] = [os.path.join(ROOT, d) for d in ("char", "views", "scripts", "tests/lib")]
os.chdir(ROOT)
import yarqkit as yk  # noqa: E402
import cellinfo as ci  # noqa: E402
import bench as B  # noqa: E402
import characterise as CH  # noqa: E402
import libparse as LP  # noqa: E402
import lef as LEF  # noqa: E402
import lib_regen  # noqa: E402
import damage  # noqa: E402
import patching  # noqa: E402

say = yk.say
CORNERS = list(B.CORNERS)
LIB = {k: f"lib/yarq_{k}.lib" for k in CORNERS}
BV = "build/views"
RESIM = (3, 3)
WORK = os.path.join(ROOT, "build", "test_views")
INPUTS = os.path.join(WORK, "inputs")  # damaged copies of the checks' inputs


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
    # Equal: the same lines, or (numeric) the same number of lines each equal within REL_TOL.
    diff = next((k for k, (x, y) in enumerate(zip(a, b)) if x != y and not (numeric and lines_match_numeric(x, y))),
                None)
    why = (f"{committed}:{diff + 1} differs from {regenerated}: '{a[diff].strip()}' vs '{b[diff].strip()}'"
           if diff is not None else
           f"{committed} and {regenerated} differ in length ({len(a)} vs {len(b)} lines)" if len(a) != len(b) else "")
    return say(not why, name, why)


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
    pins = c[0].sub("pin", out)
    if not pins:
        raise KeyError(f"{cell}: no pin {out}")
    for t in pins[0].sub("timing"):
        if t.attrs.get("related_pin") == related:
            g = t.sub(key)
            if not g:
                raise KeyError(f"{cell} arc {related}->{out}: no {key} table")
            return LP.table(g[0])
    raise KeyError(f"no arc {related}->{out} in {cell}")


def resim_deck(cell):
    """(arc, deck text, copies) re-simulating the cell's first arc at RESIM (typ), one copy per side state."""
    c = ci.load(cell)
    arc = c.arcs()[0]  # every sensitising state: the table holds the worst of them
    lines, meta = CH.timing_copies(c, CORNERS[0], [RESIM], [arc], prefix="r")
    return arc, CH.deck(c, CORNERS[0], lines), meta


def resim_run(cell, arc, deck, meta, tag=None, work=None):
    """(cell_rise, cell_fall) in ns of a re-simulation deck, fresh ngspice (char/bench.py run: any ngspice
    error raises SimError naming the deck and its log)."""
    res = B.run(deck, work or os.path.join(WORK, "resim"), tag or cell)
    tabs, _ = CH.reduce_timing(ci.load(cell), CORNERS[0], res, meta, [arc], cell)
    i, j = RESIM
    return tabs[0]["cell_rise"][i][j], tabs[0]["cell_fall"][i][j]


def resim(cell):
    """(arc, cell_rise, cell_fall) in ns at RESIM for the cell's first arc, one copy, fresh ngspice."""
    arc, deck, meta = resim_deck(cell)
    return (arc,) + resim_run(cell, arc, deck, meta)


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
    try:
        r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=work, capture_output=True,
                           text=True)
    except OSError as e:
        return [f"sta cannot run ({e.strerror})"]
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
                arcs.add((c.args[0], t.attrs.get("related_pin"), p.args[0], t.attrs.get("timing_sense")))
    return arcs


def judge_datasheets(lib_paths, sheet_dir, cells, out):
    """datasheets_equal: each committed sheet in sheet_dir against the one views/datasheet.py writes (into
    out) from the Liberty files lib_paths {corner: path}. False after a FAIL line naming what is missing."""
    import datasheet as DS
    libs = {}
    for k in CORNERS:
        p = lib_paths.get(k)
        if p is None or not os.path.exists(p):
            return say(False, "datasheets_equal", f"{p or k}: Liberty missing (run make)")
        try:
            libs[k] = LP.parse(read(p))
        except (ValueError, IndexError) as e:
            return say(False, "datasheets_equal", f"{p}: unreadable Liberty ({type(e).__name__}: {e})")
    os.makedirs(out, exist_ok=True)
    bad = []
    for c in cells:
        fresh = os.path.join(out, c + ".md")
        try:
            open(fresh, "w").write(DS.sheet(c, libs))
        except (ci.CellError, KeyError, ValueError, IndexError) as e:
            return say(False, "datasheets_equal", f"{c}: no sheet from {', '.join(lib_paths.values())} "
                                                  f"({type(e).__name__}: {e})")
        if differs(os.path.join(sheet_dir, c + ".md"), fresh):
            bad.append(c)
    return say(not bad, "datasheets_equal", "stale or missing (run make datasheets): " + ", ".join(bad[:6]))


def check_datasheets(cells):
    """Committed datasheets (text) against sheets made from this build's Liberty files."""
    out = "build/test_views/datasheets"
    judge_datasheets({k: f"{BV}/yarq_{k}.lib" for k in CORNERS}, "docs/datasheets", cells, out)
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


def read_or_none(path):
    return read(path) if os.path.exists(path) else None


def judge_lef_pins(lef_path, cells):
    """lef_pins_on_gds on one LEF file; False after a FAIL line."""
    if not os.path.exists(lef_path):
        return say(False, "lef_pins_on_gds", f"{lef_path} missing")
    probs = lef_vs_gds(read(lef_path), cells)
    return say(not probs, "lef_pins_on_gds", "; ".join(probs[:3]))


def judge_resim(lib, cell, arc, rise, fall):
    """resim_<cell>: the re-simulated delays against one parsed typical Liberty (None: none readable)."""
    if lib is None:
        return say(False, f"resim_{cell}", "no typical Liberty")
    try:
        bad = resim_compare(lib, cell, arc, rise, fall)
    except (KeyError, IndexError, ValueError) as e:
        return say(False, f"resim_{cell}", f"{type(e).__name__}: {e}")
    return say(not bad, f"resim_{cell}", "; ".join(bad))


def judge_resim_run(cell, arc, deck, meta, tag, work):
    """A re-simulation deck run by char/bench.py: False after a FAIL line when it cannot give both delays."""
    why = ""
    try:
        resim_run(cell, arc, deck, meta, tag, work)
    except (B.SimError, KeyError, IndexError) as e:
        why = str(e) or type(e).__name__
    return say(not why, f"resim_{cell}", why)


def judge_sta(corner, lib_path, cells):
    """sta_reads_<corner>: OpenSTA reads the file and times a netlist of every logic cell."""
    if not os.path.exists(lib_path):
        return say(False, f"sta_reads_{corner}", f"{lib_path} missing")
    bad = sta(lib_path, cells)
    return say(not bad, f"sta_reads_{corner}", "; ".join(bad[:3]))


def judge_verilog_arcs(v_path, lib):
    """verilog_arcs_match_liberty: the specify arcs of the Verilog against the typical Liberty's arcs."""
    if not os.path.exists(v_path) or lib is None:
        return say(False, "verilog_arcs_match_liberty",
                   f"{v_path} missing" if not os.path.exists(v_path) else "no readable typical Liberty")
    va, la = verilog_arcs(read(v_path)), liberty_arcs(lib)
    if not va or not la:
        return say(False, "verilog_arcs_match_liberty", f"no arcs in {'the Verilog' if not va else 'the Liberty'}")
    return say(va == la, "verilog_arcs_match_liberty",
               f"only in Verilog: {sorted(va - la)[:3]}, only in Liberty: {sorted(la - va, key=str)[:3]}")


def judge_cover(cells, lef_path, libs, v_path, cdl_path, sheet_dir):
    """views_cover_all_cells: every cell in the LEF, each corner's Liberty (libs {corner: parsed or None}),
    the Verilog, the CDL and the datasheets."""
    lef, v, cdl = read_or_none(lef_path), read_or_none(v_path), read_or_none(cdl_path)
    missing = [f"{p} missing" for p, t in ((lef_path, lef), (v_path, v), (cdl_path, cdl)) if t is None]
    missing += [f"Liberty {k} unreadable" for k in CORNERS if libs.get(k) is None]
    for c in cells:
        if lef is not None and f"MACRO {c}\n" not in lef:
            missing.append(f"{c}: LEF")
        for k, l in libs.items():
            if l is not None and not l.sub("cell", c):
                missing.append(f"{c}: Liberty {k}")
        if v is not None and not re.search(rf"module {c} ", v):
            missing.append(f"{c}: Verilog")
        if cdl is not None and f".SUBCKT {c} " not in cdl:
            missing.append(f"{c}: CDL")
        if not os.path.exists(os.path.join(sheet_dir, c + ".md")) or not os.path.exists(
                os.path.join(sheet_dir, "img", c + ".png")):
            missing.append(f"{c}: datasheet")
    return say(not missing, "views_cover_all_cells", ", ".join(missing[:6]))


FUNCTIONAL_END = re.compile(r"^END functional (\S+): (\d+) cells, (\d+) failed$")


def judge_functional(path, corner, cells):
    """functional_<corner>: the report holds a PASS line for every cell at this corner and its closing
    count line; a missing report (a failed run leaves functional_<corner>.failed.txt) fails naming it."""
    name = f"functional_{corner}"
    if not os.path.exists(path):
        failed = path[:-len(".txt")] + ".failed.txt"
        if os.path.exists(failed):
            first = next((l for l in read(failed).splitlines() if " FAIL " in l), "no FAIL line")
            return say(False, name, f"{path} missing: the run failed ({failed}: {first})")
        return say(False, name, f"{path} missing (run make; a run that stopped writes none)")
    lines = [l for l in read(path).splitlines() if l.strip()]
    if not lines or not FUNCTIONAL_END.match(lines[-1]):
        return say(False, name, f"{path}: no closing 'END functional' line (cut short)")
    end = FUNCTIONAL_END.match(lines[-1])
    rows, bad = {}, []
    for l in lines[:-1]:
        w = l.split()
        if len(w) < 3 or w[1] != corner or w[2] not in ("PASS", "FAIL"):
            bad.append(f"line not understood: '{l[:80]}'")
            continue
        rows[w[0]] = l
    bad += [rows.get(c, f"{c}: not checked") for c in cells if " PASS " not in rows.get(c, "")]
    if end.group(1) != corner or int(end.group(2)) != len(rows):
        bad.append(f"closing line '{lines[-1]}' does not match the {len(rows)} cell lines at {corner}")
    return say(not bad, name, "; ".join(bad[:3]))


def planted_functional(cells):
    """planted_functional_inverted: char/functional.py from a shadow tree with
    tests/patches/ch_functional_inverted.patch (each output compared with the inverse of its truth table),
    run on INV_X1 and NAND2_X1 at typ with its decks and report in this suite's folder: it must exit 1,
    report both cells FAIL and count them, and judge_functional must fail on the report."""
    name, work = "planted_functional_inverted", os.path.join(WORK, "planted_functional")
    try:
        tree = patching.patched_tree("ch_functional_inverted.patch", work)
    except patching.PatchError as e:
        return say(False, name, str(e))
    typ, rep = CORNERS[0], os.path.join(work, "functional.txt")
    if os.path.exists(rep):
        os.remove(rep)
    some = ["INV_X1", "NAND2_X1"]
    r = subprocess.run([sys.executable, os.path.join(tree, "char", "functional.py"), typ, rep, "--work",
                        os.path.join(work, "decks")] + some, capture_output=True, text=True)
    text = read(rep) if os.path.exists(rep) else ""
    failed_cells = [c for c in some if re.search(rf"(?m)^{c} {typ} FAIL ", text)]
    counted = f"END functional {typ}: 2 cells, 2 failed" in text
    judged, why, _ = damage.verdict(judge_functional, rep, typ, some)
    return say(r.returncode == 1 and failed_cells == some and counted and judged and "INV_X1" in why, name,
               f"exit {r.returncode}, FAIL lines for {failed_cells}, count line {counted}, judge failed {judged} "
               f"({why[:100]}); {r.stderr.strip()[-160:]}")


def make_functional(tree, work, cells):
    """make's own rule for functional_<typ>.txt, run from tree with B (make's build folder) in work: the
    extracted netlists are links to this build's, marked old (-o) so that make remakes only the report.
    Returns (exit code, make's output, report path)."""
    typ, b = CORNERS[0], os.path.join(work, "b")
    os.makedirs(os.path.join(b, "extract"), exist_ok=True)
    keep = []
    for c in cells:
        link = os.path.join(b, "extract", c + ".spice")
        if not os.path.lexists(link):
            os.symlink(os.path.join(ROOT, "build", "extract", c + ".spice"), link)
        keep += ["-o", link]
    rep = os.path.join(b, "reports", f"functional_{typ}.txt")
    for stale in (rep, rep[:-4] + ".failed.txt"):
        if os.path.exists(stale):
            os.remove(stale)
    r = subprocess.run(["make", "-C", tree, "--no-print-directory", f"B={b}", f"CELLS={' '.join(cells)}", "JOBS=1"]
                       + keep + [rep], capture_output=True, text=True)
    return r.returncode, (r.stdout + r.stderr).strip(), rep


def make_functional_rule():
    """make_functional_fails / make_functional_passes: make's rule for a functional report (mk/views.mk)
    run with the patched char/functional.py (ch_functional_inverted.patch) must exit non-zero, say so, and
    leave no report but the moved functional_<typ>.failed.txt; the same rule from this tree must exit 0
    and leave a report that judge_functional passes."""
    some, typ = ["INV_X1", "NAND2_X1"], CORNERS[0]
    work = os.path.join(WORK, "make_functional_bad")
    try:
        tree = patching.patched_tree("ch_functional_inverted.patch", work)
    except patching.PatchError as e:
        return say(False, "make_functional_fails", str(e))
    rc, out, rep = make_functional(tree, work, some)
    moved = os.path.exists(rep[:-4] + ".failed.txt")
    say(rc != 0 and not os.path.exists(rep) and moved and f"functional check at {typ} failed" in out,
        "make_functional_fails", f"exit {rc}, report left {os.path.exists(rep)}, moved {moved}: {out[-200:]}")
    rc, out, rep = make_functional(ROOT, os.path.join(WORK, "make_functional_good"), some)
    judged, why, _ = damage.verdict(judge_functional, rep, typ, some) if os.path.exists(rep) else (True, "no report", "")
    say(rc == 0 and not judged, "make_functional_passes", f"exit {rc}, judge: {why or 'passed'}: {out[-200:]}")


def garbled_equal_cases(name, committed, regenerated, numeric=False):
    """check_equal on a removed copy of the regenerated file and on a truncated one."""
    base = os.path.basename(regenerated)
    ex = damage.expect_fail
    ex(f"input_{name}_removed", check_equal, name, committed, damage.missing(INPUTS, base), numeric,
       expect=r"missing")
    if not os.path.exists(regenerated):
        return say(False, f"input_{name}_truncated", f"{regenerated} missing: nothing to damage")
    ex(f"input_{name}_truncated", check_equal, name, committed,
       damage.write(INPUTS, "truncated_" + base, damage.truncated(read(regenerated))), numeric,
       expect=r"differ")


def input_cases(cells, libs, first_logic):
    """Every gate of this suite on removed and garbled copies of its input (written in INPUTS)."""
    os.makedirs(INPUTS, exist_ok=True)
    ex, w = damage.expect_fail, lambda n, t: damage.write(INPUTS, n, t)  # noqa: E731
    typ = CORNERS[0]
    for name, committed, regenerated in (("lef_equal", "lib/yarq.lef", f"{BV}/yarq.lef"),
                                         ("verilog_equal", "lib/yarq.v", f"{BV}/yarq.v"),
                                         ("cdl_equal", "lib/yarq.cdl", f"{BV}/yarq.cdl")):
        garbled_equal_cases(name, committed, regenerated)
    garbled_equal_cases("compare_md_equal", "build/test_views/compare_committed.md", "build/reports/compare.md",
                        numeric=True)
    for k in CORNERS:
        name, reg = f"lib_equal_{k}", f"{BV}/yarq_{k}.lib"
        ex(f"input_{name}_removed", check_equal, name, LIB[k], damage.missing(INPUTS, f"yarq_{k}.lib"),
           expect=r"missing")
        if os.path.exists(reg):
            ex(f"input_{name}_rise_to_fall", check_equal, name, LIB[k],
               w(f"rise_to_fall_{k}.lib", damage.word_changed(read(reg), r"^\s+cell_rise \(", "cell_rise",
                                                              "cell_fall")), expect=r"differs.*cell_fall")
        else:
            say(False, f"input_{name}_rise_to_fall", f"{reg} missing: nothing to damage")
    # datasheets: one corner's Liberty removed, INV_X1's group deleted, the committed sheet removed
    paths = {k: f"{BV}/yarq_{k}.lib" for k in CORNERS}
    out = os.path.join(INPUTS, "datasheets")
    ex("input_datasheets_equal_lib_removed", judge_datasheets,
       dict(paths, **{typ: damage.missing(INPUTS, f"yarq_{typ}.lib")}), "docs/datasheets", ["INV_X1"], out,
       expect=r"Liberty missing")
    if os.path.exists(paths[typ]):
        ex("input_datasheets_equal_cell_deleted", judge_datasheets,
           dict(paths, **{typ: w("cell_deleted.lib", damage.section_deleted(
               read(paths[typ]), r"^  cell \(INV_X1\) \{", r"^  cell \("))}), "docs/datasheets", ["INV_X1"], out,
           expect=r"INV_X1: no sheet")
    ex("input_datasheets_equal_sheet_removed", judge_datasheets, paths, os.path.join(INPUTS, "removed"),
       ["INV_X1"], out, expect=r"stale or missing.*INV_X1")
    # LEF against GDS: file removed, INV_X1's MACRO deleted, one RECT of its pin A deleted
    lef = read_or_none("lib/yarq.lef") or ""
    ex("input_lef_pins_on_gds_removed", judge_lef_pins, damage.missing(INPUTS, "yarq.lef"), ["INV_X1"],
       expect=r"missing")
    ex("input_lef_pins_on_gds_macro_deleted", judge_lef_pins,
       w("macro_deleted.lef", damage.section_deleted(lef, r"^MACRO INV_X1$", r"^END INV_X1$")), ["INV_X1"],
       expect=r"INV_X1: no MACRO")
    a = lef.find("MACRO INV_X1\n")
    ex("input_lef_pins_on_gds_rect_deleted", judge_lef_pins,
       w("rect_deleted.lef", lef[:a] + damage.section_deleted(lef[a:], r"^\s+RECT ", r".")), ["INV_X1"],
       expect=r"INV_X1\.A: LEF pin shapes differ")
    # the re-simulation: against a Liberty removed or with the arc's cell_rise renamed; its deck broken
    if first_logic:
        c, arc, r, f = first_logic
        ex(f"input_resim_{c}_lib_removed", judge_resim, None, c, arc, r, f, expect=r"no typical Liberty")
        if libs.get(typ) is not None:
            text = read(LIB[typ])
            a = text.index(f"  cell ({c}) {{")
            bad = text[:a] + damage.word_changed(text[a:], r"^\s+cell_rise \(", "cell_rise", "cell_fall")
            ex(f"input_resim_{c}_rise_to_fall", judge_resim, LP.parse(bad), c, arc, r, f,
               expect=r"no cell_rise table")
        arc, deck, meta = resim_deck(c)
        work = os.path.join(INPUTS, "resim")
        ex("input_resim_deck_include_removed", judge_resim_run, c, arc,
           damage.lines_deleted(deck, r"^\.include "), meta, "include_removed", work,
           expect=r"include_removed\.sp: ngspice exited 1.*\(log .*include_removed\.log\)")
        # the first delay measurement's output threshold out of reach: ngspice exits 0, prints an error
        ex("input_resim_deck_meas_unreachable", judge_resim_run, c, arc,
           re.sub(r"(?m)^(\.meas tran d\S+ trig .* targ v\(\S+\) val=)[0-9.]+", r"\g<1>9", deck, count=1), meta,
           "meas_unreachable", work,
           expect=r"meas_unreachable\.sp: ngspice exited 0, \d+ error line.*\(log .*meas_unreachable\.log\)")
    else:
        say(False, "input_resim", "no re-simulated cell to damage the inputs of")
    # OpenSTA: the typical Liberty removed or truncated
    ex(f"input_sta_reads_{typ}_removed", judge_sta, typ, damage.missing(INPUTS, f"sta_{typ}.lib"), cells,
       expect=r"missing")
    if libs.get(typ) is not None:
        ex(f"input_sta_reads_{typ}_truncated", judge_sta, typ,
           w(f"sta_truncated_{typ}.lib", damage.truncated(read(LIB[typ]))), cells, expect=r"(?i)error|warning")
    # Verilog arcs: the file removed, one specify line deleted
    v = read_or_none("lib/yarq.v") or ""
    ex("input_verilog_arcs_match_liberty_removed", judge_verilog_arcs, damage.missing(INPUTS, "yarq.v"),
       libs.get(typ), expect=r"missing")
    ex("input_verilog_arcs_match_liberty_arc_deleted", judge_verilog_arcs,
       w("arc_deleted.v", damage.section_deleted(v, r"^\s+\(\w+ [+-]?=> \w+\)", r".")), libs.get(typ),
       expect=r"only in Liberty: \[\('A21OI_X1', 'A1', 'Y'")
    # coverage: the CDL removed, INV_X1's MACRO deleted from the LEF
    ex("input_views_cover_all_cells_cdl_removed", judge_cover, cells, "lib/yarq.lef", libs, "lib/yarq.v",
       damage.missing(INPUTS, "yarq.cdl"), "docs/datasheets", expect=r"yarq\.cdl missing")
    ex("input_views_cover_all_cells_macro_deleted", judge_cover, cells,
       os.path.join(INPUTS, "macro_deleted.lef"), libs, "lib/yarq.v", "lib/yarq.cdl", "docs/datasheets",
       expect=r"INV_X1: LEF")
    # functional reports: removed, cut short, one cell's line deleted, one PASS changed to FAIL
    for k in ("typ_1p20V_25C", "slow_1p08V_125C"):
        rep = f"build/reports/functional_{k}.txt"
        ex(f"input_functional_{k}_removed", judge_functional, damage.missing(INPUTS, f"functional_{k}.txt"), k,
           cells, expect=r"missing")
        if not os.path.exists(rep):
            say(False, f"input_functional_{k}_garbled", f"{rep} missing: nothing to damage")
            continue
        t = read(rep)
        ex(f"input_functional_{k}_truncated", judge_functional, w(f"functional_{k}_truncated.txt",
                                                                 damage.truncated(t)), k, cells,
           expect=r"no closing 'END functional' line")
        ex(f"input_functional_{k}_line_deleted", judge_functional, w(f"functional_{k}_line_deleted.txt",
           damage.lines_deleted(t, r"^INV_X1 ")), k, cells, expect=r"INV_X1: not checked")
        ex(f"input_functional_{k}_pass_to_fail", judge_functional, w(f"functional_{k}_pass_to_fail.txt",
           damage.word_changed(t, r"^NAND2_X1 ", "PASS", "FAIL")), k, cells, expect=r"NAND2_X1 \S+ FAIL")


def main():
    os.makedirs(WORK, exist_ok=True)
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
    # docs/compare.md: its table (above the written notes) equals this build's comparison run
    notes = "<!-- notes:"
    committed_table = "build/test_views/compare_committed.md"
    if os.path.exists("docs/compare.md"):
        open(committed_table, "w").write(read("docs/compare.md").split(notes)[0].rstrip() + "\n")
    elif os.path.exists(committed_table):
        os.remove(committed_table)
    check_equal("compare_md_equal", committed_table, "build/reports/compare.md", numeric=True)
    # planted: INV_X1's delay (column 5: ours / kit (ratio))
    planted_tolerance("compare", committed_table, "build/reports/compare.md",
                      lambda t: t.startswith("| INV_X1 |"), column=5)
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
    judge_lef_pins("lib/yarq.lef", cells)
    text = read_or_none("lib/yarq.lef") or ""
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
            libs[k] = None
            say(False, f"lib_parse_{k}", f"{LIB[k]}: {e}")
    typ = libs.get("typ_1p20V_25C")
    first_logic = None
    for c in cells:
        cc = ci.load(c)
        if not cc.arcs():
            continue
        try:
            arc, r, f = resim(c)
        except (B.SimError, KeyError, IndexError) as e:
            say(False, f"resim_{c}", str(e))
            continue
        judge_resim(typ, c, arc, r, f)
        if first_logic is None:
            first_logic = (c, arc, r, f)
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
    else:
        say(False, "planted_lib_delay_halved", "no re-simulated arc or no typical Liberty to plant in")
    # OpenSTA
    for k in CORNERS:
        judge_sta(k, LIB[k], cells)
    # Verilog arcs == Liberty arcs; coverage
    judge_verilog_arcs("lib/yarq.v", typ)
    judge_cover(cells, "lib/yarq.lef", libs, "lib/yarq.v", "lib/yarq.cdl", "docs/datasheets")
    for k in ("typ_1p20V_25C", "slow_1p08V_125C"):
        judge_functional(f"build/reports/functional_{k}.txt", k, cells)
    planted_functional(cells)
    make_functional_rule()
    try:
        input_cases(cells, libs, first_logic)
    except (damage.Unchanged, OSError, ValueError, StopIteration) as e:
        say(False, "input_cases", f"a damaged copy could not be made ({type(e).__name__}: {e})")


if __name__ == "__main__":
    main()
