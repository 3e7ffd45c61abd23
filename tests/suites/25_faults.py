#!/usr/bin/env python3
"""Planted faults on copies of real cells; the kit's DRC or LVS must catch each, under the named rule.
  - INV_X1: Metal1 of Y brought 120 nm from A's Metal1 (M1.b 0.18)
  - NAND2_X1: an Activ strip 120 nm from the NMOS active (Act.b 0.21), between INV_X1 and NOR2_X1 in the
    one-run layout of scripts/check_cells_drc.py: caught, and only on NAND2_X1's line
  - INV_X1: the only contact of net A (its poly contact) removed -> LVS mismatch
  - BUF_X2: the only contact of inner node n1 onto its gates removed -> LVS mismatch
  - CMPENC_X1 (asymmetric: G = !A & B): inputs A and B swapped at the pins -> LVS mismatch
  - AND8_X1: inner node p1 (output of NAND2(A,B), gate input of NOR2 r1) cut in Metal1: the Metal1 stub
    from the NAND2's drain bar up to the poly contact of the NOR2 gate is removed (a 0.22 um gap), so p1
    splits into the drains' piece and a floating gate piece. The cut is proved by a KLayout connectivity
    extraction (Activ minus GatPoly, GatPoly, Cont, Metal1, Via1, Metal2): one net more than the real cell,
    and the gate piece reaches no diffusion. Caught twice:
      fault_and8_inner_cut_lvs: kit LVS against cells/AND8_X1.cdl does not match;
      fault_and8_inner_cut_functional: the damaged copy extracted by char/extract.py (Magic, TAP|cell|TAP)
      and run through char/functional.py's bench (all 256 input combinations in one ngspice run, typ)
      reports at least one mismatch against the recipe function, while the real netlist
      build/extract/AND8_X1.spice passes the same bench (its line in make's
      build/reports/functional_typ_1p20V_25C.txt when that is newer than the netlist, else run here).
    Cost (measured with make's characterisation running beside it, load ~6 on 8 cores): 30 s wall, the
    LVS (~8 s) running beside the Magic extraction (<1 s) and the one 256-vector ngspice run (~30 s CPU);
    65 s when make's functional report is missing or stale and the real cell's bench runs here too.
A planted fault counts as caught only when the kit's run ended with a verdict its files bear out
(yarqkit.drc_report_counts, yarqkit.lvs_result: a crash, a missing report or an unexpected exit raises
yarqkit.KitRunError and fails the case) and named the fault: a DRC report holds the planted rule; an LVS
cross-reference (yarqkit.lvs_mismatches) names the damaged pin or net (INV_X1: pin A without a layout pin;
BUF_X2: net n1; CMPENC_X1: pins A and B paired crosswise; AND8_X1: net p1).
Inputs removed or garbled (each must fail, printed as input_<gate>_<how>): the judges run on damaged copies
of the finished runs' files in build/faults/input/ (report or .lvsdb removed, truncated, a section deleted;
the log's end line or verdict deleted or a word of it changed), on the functional bench's result lines,
and two kit LVS runs that cannot finish (~8 s each): the netlist removed, the GDS cut in half.
The whole suite (7 planted-fault cases, 28 damaged-input cases) took 62 to 86 s wall and 67 to 91 s CPU
on two cores of this machine, with the machine's other cores busy.
"""
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "scripts"))
import assemble  # noqa: E402
import yarqkit as yk  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "lib"))
import damage  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "char"))
import bench  # noqa: E402
import cellinfo  # noqa: E402
import extract  # noqa: E402
import functional  # noqa: E402

import klayout.db as kdb  # noqa: E402

T = yk.tech()
L = T["layers"]
WORK = os.path.join(yk.BUILD, "faults")


def load(cell):
    layout = kdb.Layout()
    layout.read(os.path.join(yk.GDS_DIR, cell + ".gds"))
    return layout, layout.cell(cell)


def region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*L[name]))).merged()


def label_point(layout, cell, text):
    for s in cell.shapes(layout.layer(*L["Metal1.text"])).each():
        if s.is_text() and s.text.string == text:
            return kdb.Point(s.text.x, s.text.y)
    raise RuntimeError(f"{cell.name}: no label {text}")


def polygon_at(reg, pt):
    for p in reg.each():
        if p.inside(pt):
            return p
    raise RuntimeError("no polygon at label")


def sandwich_with(cell, layout, name):
    """Write the damaged cell under its own name, then frame it TAP|cell|TAP."""
    d = os.path.join(WORK, name)
    os.makedirs(d, exist_ok=True)
    layout.write(os.path.join(d, cell + ".gds"))
    tap = os.path.join(d, "TAP.gds")
    if not os.path.exists(tap):
        kdb_l = kdb.Layout()
        kdb_l.read(os.path.join(yk.GDS_DIR, "TAP.gds"))
        kdb_l.write(tap)
    assemble.GDS_DIR = d
    return assemble.sandwich(cell, d), "T_" + cell, d


def drc_caught(name, report, log, top, rule):
    """The gate of a planted DRC fault: the kit's run ended with a verdict its report bears out, and the
    report holds the planted rule."""
    counts = yk.drc_report_counts(report, log, top)
    return yk.say(counts.get(rule, 0) > 0, f"planted fault caught by kit DRC: {name} -> {rule}",
                  f"{rule} not in the report: {dict(counts)}")


def drc_fault(name, cell, mutate, rule):
    """Returns (report, log, top) of the finished run, for the damaged-input cases."""
    layout, c = load(cell)
    mutate(layout, c)
    gds, top, d = sandwich_with(cell, layout, name)
    run = os.path.join(d, "drc")
    yk.run_drc(gds, top, run)
    report, log = os.path.join(run, f"{top}_{top}_full.lyrdb"), os.path.join(run, "run.log")
    drc_caught(name, report, log, top, rule)
    return report, log, top


def batch_caught(name, report, log, top, boxes, cell, rule, neighbours):
    """The gate of the one-run layout: a finished run (drc_report_counts), the rule on the damaged cell's
    line, none on its neighbours' and nothing unattributed."""
    import check_cells_drc
    yk.drc_report_counts(report, log, top)
    per, lost = check_cells_drc.attribute(report, boxes)
    clean = all(not per[n] for n in neighbours)
    return yk.say(per[cell].get(rule, 0) > 0 and clean and lost == 0,
                  f"planted fault caught by kit DRC in the one-run layout, on its own cell's line: {name} -> {rule}",
                  "; ".join(f"{k}: {dict(v)}" for k, v in per.items()) + f"; unattributed {lost}")


def batch_drc_fault(name, cell, mutate, rule, neighbours=("INV_X1", "NOR2_X1")):
    """The damaged cell among clean ones in the one-run layout of scripts/check_cells_drc.py: the kit's DRC
    finds the rule and the attribution puts every item on the damaged cell's line, none on its neighbours'."""
    import check_cells_drc
    layout, c = load(cell)
    mutate(layout, c)
    d = os.path.join(WORK, name)
    os.makedirs(d, exist_ok=True)
    layout.write(os.path.join(d, cell + ".gds"))
    for n in ("TAP",) + tuple(neighbours):
        other = kdb.Layout()
        other.read(os.path.join(yk.GDS_DIR, n + ".gds"))
        other.write(os.path.join(d, n + ".gds"))
    assemble.GDS_DIR = d
    top = check_cells_drc.TOP
    gds = os.path.join(d, top + ".gds")
    order = [neighbours[0], cell] + list(neighbours[1:])
    boxes = assemble.batch(order, gds, check_cells_drc.BATCH_GAP_NM, per_row=2)
    run = os.path.join(d, "drc")
    yk.run_drc(gds, top, run)
    report, log = os.path.join(run, f"{top}_{top}_full.lyrdb"), os.path.join(run, "run.log")
    batch_caught(name, report, log, top, boxes, cell, rule, neighbours)
    return report, log, top, boxes, cell, rule, neighbours


def lvs_caught(name, lvsdb, log, expect):
    """The gate of a planted LVS fault: the kit's run ended with 'Netlists don't match' (yarqkit.lvs_result)
    and its cross-reference names a mismatch matching regex expect (the damaged pin or net)."""
    matched = yk.lvs_result(lvsdb, log)
    named = yk.lvs_mismatches(lvsdb)
    hit = [m for m in named if re.search(expect, m)]
    return yk.say(not matched and bool(hit), f"planted fault caught by kit LVS: {name}",
                  "netlists still match" if matched else f"no mismatch named /{expect}/ among {named[:6]}")


def lvs_run_caught(name, gds, cdl, top, run, expect):
    """Kit LVS of gds against cdl in run, then lvs_caught: a run that cannot finish raises KitRunError."""
    yk.run_lvs(gds, cdl, top, run)
    base = os.path.splitext(os.path.basename(gds))[0]
    return lvs_caught(name, os.path.join(run, base + ".lvsdb"), os.path.join(run, "run.log"), expect)


def lvs_fault(name, cell, mutate, expect):
    """Returns (gds, cdl, top, lvsdb, log, expect) of the finished run, for the damaged-input cases."""
    layout, c = load(cell)
    mutate(layout, c)
    gds, top, d = sandwich_with(cell, layout, name)
    cdl = yk.sandwich_cdl(cell, os.path.join(d, top + ".cdl"))
    run = os.path.join(d, "lvs")
    lvs_run_caught(name, gds, cdl, top, run, expect)
    return gds, cdl, top, os.path.join(run, top + ".lvsdb"), os.path.join(run, "run.log"), expect


def m1_space_cut(layout, c):
    m1 = region(layout, c, "Metal1")
    a = polygon_at(m1, label_point(layout, c, "A")).bbox()
    y = polygon_at(m1, label_point(layout, c, "Y")).bbox()
    lo, hi = max(a.bottom, y.bottom), min(a.top, y.top)
    c.shapes(layout.layer(*L["Metal1"])).insert(kdb.Box(a.right + 120, lo, y.left, min(hi, lo + 300)))


def act_space_cut(layout, c):
    act = region(layout, c, "Activ")
    n = min(act.each(), key=lambda p: p.bbox().bottom).bbox()
    c.shapes(layout.layer(*L["Activ"])).insert(kdb.Box(n.right + 120, n.bottom, n.right + 420, n.top))


def poly_contacts(layout, c):
    act = region(layout, c, "Activ")
    poly = region(layout, c, "GatPoly")
    out = []
    li = layout.layer(*L["Cont"])
    for s in c.shapes(li).each():
        r = kdb.Region(s.bbox())
        if (r & act).is_empty() and not (r & poly).is_empty():
            out.append(s)
    return out


def remove_contact_of(label):
    def mutate(layout, c):
        m1 = region(layout, c, "Metal1")
        net = kdb.Region(polygon_at(m1, label_point(layout, c, label)))
        hits = [s for s in poly_contacts(layout, c) if not (kdb.Region(s.bbox()) & net).is_empty()]
        if len(hits) != 1:
            raise RuntimeError(f"{c.name}: {len(hits)} poly contacts on net {label}, expected its only one")
        c.shapes(layout.layer(*L["Cont"])).erase(hits[0])
    return mutate


def remove_inner_contact(layout, c):
    # BUF_X2's n1 is the net whose poly contact is not on the A pin's metal.
    m1 = region(layout, c, "Metal1")
    a_net = kdb.Region(polygon_at(m1, label_point(layout, c, "A")))
    hits = [s for s in poly_contacts(layout, c) if (kdb.Region(s.bbox()) & a_net).is_empty()]
    if len(hits) != 1:
        raise RuntimeError(f"{c.name}: {len(hits)} inner poly contacts, expected one")
    c.shapes(layout.layer(*L["Cont"])).erase(hits[0])


def swap_labels(a, b):
    def mutate(layout, c):
        li = layout.layer(*L["Metal1.text"])
        swapped = 0
        for s in list(c.shapes(li).each()):
            if s.is_text() and s.text.string in (a, b):
                t = s.text
                t.string = b if t.string == a else a
                s.text = t
                swapped += 1
        if swapped < 2:
            raise RuntimeError(f"{c.name}: labels {a}/{b} not found")
    return mutate


def connectivity(layout, c):
    """Nets of the drawn conductors only (no devices): diffusion pieces split by the gates, poly, contacts,
    Metal1, Via1, Metal2, named by the Metal1 labels. Returns (LayoutToNetlist, top circuit, layers)."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, c, []))
    ly = {n: l2n.make_layer(layout.layer(*L[n]), n) for n in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")}
    diff = ly["Activ"] - ly["GatPoly"]
    l2n.register(diff, "diff")
    lab = l2n.make_text_layer(layout.layer(*L["Metal1.text"]), "labels")
    chain = [diff, ly["Cont"], ly["Metal1"], ly["Via1"], ly["Metal2"]]
    for r in chain + [ly["GatPoly"]]:
        l2n.connect(r)
    for a, b in zip(chain, chain[1:]):
        l2n.connect(a, b)
    l2n.connect(ly["GatPoly"], ly["Cont"])
    l2n.connect(ly["Metal1"], lab)
    l2n.extract_netlist()
    ly["diff"] = diff
    return l2n, l2n.netlist().circuit_by_name(c.name), ly


def and8_inner_cut():
    """Cut p1 of AND8_X1 in a copy of its GDS; returns (dir, gds, top, description). Raises if the cut
    does not split the node."""
    cell = "AND8_X1"
    layout, c = load(cell)
    l2n, top, ly = connectivity(layout, c)
    before = len(list(top.each_net()))
    # p1: the leftmost poly contact whose net is an inner node with drains (NAND2(A,B)'s output, whose
    # poly runs to the first gate of NOR2 r1). Inputs have no diffusion; r1, r2, nx lie further right.
    inner = []
    for s in poly_contacts(layout, c):
        net = l2n.probe_net(ly["Cont"], s.bbox().center())
        if net and not net.name and not l2n.shapes_of_net(net, ly["diff"], True).is_empty():
            inner.append(s.bbox())
    if not inner:
        raise RuntimeError(f"{cell}: no inner poly contact found")
    cont = min(inner, key=lambda b: b.left)
    # Remove Metal1 over the 0.22 um below that contact: the stub from the drain bar up to the contact pad.
    cut = kdb.Box(cont.left - 60, cont.bottom - 220, cont.right + 60, cont.bottom)
    li = layout.layer(*L["Metal1"])
    m1 = kdb.Region(c.shapes(li)).merged()
    if (m1 & kdb.Region(cut)).is_empty():
        raise RuntimeError(f"{cell}: no Metal1 under the cut {cut}")
    c.shapes(li).clear()
    c.shapes(li).insert(m1 - kdb.Region(cut))
    l2n2, top2, ly2 = connectivity(layout, c)
    after = len(list(top2.each_net()))
    gate_side = l2n2.probe_net(ly2["Cont"], cont.center())
    gate_diff = l2n2.shapes_of_net(gate_side, ly2["diff"], True)
    if after != before + 1 or not gate_diff.is_empty():
        raise RuntimeError(f"{cell}: cut {cut} did not split p1 ({before} -> {after} nets, gate piece "
                           f"reaches {gate_diff.count()} diffusions)")
    gds, topname, d = sandwich_with(cell, layout, "and8_inner_cut")
    what = (f"p1 Metal1 cut at {cut.to_s()} nm, KLayout connectivity {before} -> {after} nets, "
            f"gate piece reaches no diffusion")
    return d, gds, topname, what


def and8_lvs(d, gds, top, what):
    cdl = yk.sandwich_cdl("AND8_X1", os.path.join(d, top + ".cdl"))
    run = os.path.join(d, "lvs")
    yk.run_lvs(gds, cdl, top, run)
    lvsdb, log = os.path.join(run, top + ".lvsdb"), os.path.join(run, "run.log")
    matched = yk.lvs_result(lvsdb, log)
    hit = [m for m in yk.lvs_mismatches(lvsdb) if re.search(AND8_P1, m)]
    return (not matched and bool(hit), f"fault_and8_inner_cut_lvs: caught by kit LVS, Netlists don't match, "
            f"the cross-reference names {'; '.join(hit)}; {what}",
            "netlists still match" if matched else f"no mismatch named /{AND8_P1}/")


AND8_P1 = r"^net \S+/C\.P1 "   # p1 of the instance C of AND8_X1 in T_AND8_X1


def device_nets(spice):
    nets = set()
    for line in open(spice):
        w = line.split()
        if w and w[0][0] in "Xx":
            nets.update(w[1:next(i for i, x in enumerate(w) if x.startswith("sg13_"))])
    return nets


def real_line(cell, corner, netlist):
    """The real cell's line of the functional report make wrote (same bench, same netlist), when that
    report is newer than the netlist; None otherwise (then the bench is run here, +25 s)."""
    rep = os.path.join(yk.BUILD, "reports", f"functional_{corner}.txt")
    if not os.path.exists(rep) or os.path.getmtime(rep) < os.path.getmtime(netlist):
        return None
    for line in open(rep):
        if line.startswith(f"{cell} {corner} "):
            return line.strip()
    return None


def and8_functional(d):
    cell, corner = "AND8_X1", "typ_1p20V_25C"
    real = os.path.join(yk.BUILD, "extract", cell + ".spice")
    # Extract the damaged copy exactly as char/extract.py does for the real cell (GDS_DIR is d already).
    work = os.path.join(d, "extract")
    os.makedirs(work, exist_ok=True)
    for f in (cell + ".gds", "TAP.gds"):
        shutil.copy(os.path.join(d, f), work)
    extract.assemble.GDS_DIR = work
    try:
        text = extract.convert(cell, extract.magic_extract(cell, work))
    except SystemExit as e:  # extract.die
        raise RuntimeError(str(e))
    # functional.check_cell reads ROOT/build/extract/CELL.spice: give it a root holding the damaged netlist.
    froot = os.path.join(d, "froot")
    os.makedirs(os.path.join(froot, "build", "extract"), exist_ok=True)
    bad_net = os.path.join(froot, "build", "extract", cell + ".spice")
    open(bad_net, "w").write(text)
    n_real, n_bad = len(device_nets(real)), len(device_nets(bad_net))
    # check_cell reports only the first 4 mismatches: keep its measurements to count them all, by its rule.
    results = []
    run0 = bench.run

    def run(*a, **k):
        r = run0(*a, **k)
        results.append(r)
        return r

    bench.run = run
    real_root = functional.ROOT
    try:
        functional.ROOT = froot
        line_bad = functional.check_cell(cell, corner, os.path.join(d, "functional"))
        res_bad = results[-1]
        functional.ROOT = real_root
        line_ok = real_line(cell, corner, real)
        if line_ok is None:
            line_ok = functional.check_cell(cell, corner, os.path.join(d, "functional_real"))
        else:
            line_ok += " (from build/reports)"
    finally:
        functional.ROOT = real_root
        bench.run = run0
    c = cellinfo.load(cell)
    vdd = bench.CORNERS[corner][1]
    vecs = list(c.vectors())
    nbad = 0
    for k, v in enumerate(vecs):
        for o in c.outputs:
            got = res_bad.get(f"v{k}_{o}".lower())
            level = None if got is None else 1 if got > 0.9 * vdd else 0 if got < 0.1 * vdd else None
            if level != c.truth(v)[o]:
                nbad += 1
                break
    functional_inputs.update(line_bad=line_bad, line_ok=line_ok, nbad=nbad, nvec=len(vecs))
    ok, why = functional_caught(cell, corner, line_bad, line_ok, nbad, len(vecs))
    return (ok, f"fault_and8_inner_cut_functional: caught by the functional bench at {corner}, {nbad} of "
               f"{len(vecs)} input vectors mismatch (Magic extraction {n_real} -> {n_bad} device nets); "
               f"damaged: '{line_bad[:160]}'; real cell: '{line_ok}'", why)


functional_inputs = {}


def functional_caught(cell, corner, line_bad, line_ok, nbad, nvec):
    """(caught, why) of the functional gate: the damaged copy's bench line is '<cell> <corner> FAIL ...',
    the real cell's '<cell> <corner> PASS <nvec> input combinations', and the measurements count at least
    one mismatched vector."""
    bad = re.match(rf"{re.escape(cell)} {re.escape(corner)} FAIL \S", line_bad or "")
    good = re.match(rf"{re.escape(cell)} {re.escape(corner)} PASS {nvec} input combinations", line_ok or "")
    why = []
    if not bad:
        why.append(f"damaged copy's line is not '{cell} {corner} FAIL ...': '{line_bad}'")
    if not good:
        why.append(f"real cell's line is not '{cell} {corner} PASS {nvec} input combinations': '{line_ok}'")
    if not nbad > 0:
        why.append(f"{nbad} mismatched vectors counted")
    return not why, "; ".join(why)


def and8_faults():
    t0 = time.time()
    d, gds, top, what = and8_inner_cut()
    # LVS (~8 s) and the Magic extraction + ngspice bench (~25 s) side by side: two processes, two cores.
    with ThreadPoolExecutor(max_workers=2) as ex:
        jobs = [ex.submit(and8_lvs, d, gds, top, what), ex.submit(and8_functional, d)]
        for name, job in zip(("fault_and8_inner_cut_lvs", "fault_and8_inner_cut_functional"), jobs):
            try:
                yk.say(*job.result())
            except Exception as e:
                yk.say(False, name, str(e))
    print(f"# AND8_X1 inner-cut faults: {time.time() - t0:.1f} s", flush=True)
    return os.path.join(d, "lvs", top + ".lvsdb"), os.path.join(d, "lvs", "run.log")


# Damaged inputs: copies in build/faults/input/<case>/, never the runs' own files.
INPUT = os.path.join(WORK, "input")


def damaged(case, path, how, *args):
    """path's text damaged by damage.<how>(text, *args), written as INPUT/case/<basename>."""
    text = open(path, encoding="utf-8", errors="surrogateescape").read()
    return damage.write(os.path.join(INPUT, case), os.path.basename(path), how(text, *args))


def removed(case, path):
    return damage.missing(os.path.join(INPUT, case), os.path.basename(path))


def gds_cut_in_half(case, path):
    """A GDS whose second half of bytes is gone (a write cut short); a binary file, so not damage.truncated."""
    data = open(path, "rb").read()
    out = os.path.join(INPUT, case, os.path.basename(path))
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out, "wb") as f:
        f.write(data[:len(data) // 2])
    return out


def drc_inputs(report, log, top):
    """The planted DRC fault's gate (drc_caught, INV_X1 M1.b) on damaged copies of its run's files."""
    g, name, rule = "input_fault_drc", "inv_m1_space", "M1.b"
    damage.expect_fail(f"{g}_report_removed", drc_caught, name, removed(f"{g}_report_removed", report), log, top,
                       rule, expect=r"KitRunError: .*no report")
    damage.expect_fail(f"{g}_report_truncated", drc_caught, name,
                       damaged(f"{g}_report_truncated", report, damage.truncated), log, top, rule,
                       expect=r"KitRunError: .*unreadable")
    damage.expect_fail(f"{g}_report_items_deleted", drc_caught, name,
                       damaged(f"{g}_report_items_deleted", report, damage.section_deleted, r"^  <item>",
                               r"^ </items>"), log, top, rule, expect=r"KitRunError: .*names violated rules")
    damage.expect_fail(f"{g}_log_end_deleted", drc_caught, name, report,
                       damaged(f"{g}_log_end_deleted", log, damage.lines_deleted, re.escape(yk.DRC_END)), top, rule,
                       expect=r"KitRunError: .*end line")
    damage.expect_fail(f"{g}_log_verdict_word", drc_caught, name, report,
                       damaged(f"{g}_log_verdict_word", log, damage.word_changed, yk.DRC_FAILED, "Failed", "Passed"),
                       top, rule, expect=r"KitRunError: .*exit 1 with the verdict Passed")
    damage.expect_fail(f"{g}_log_exit_word", drc_caught, name, report,
                       damaged(f"{g}_log_exit_word", log, damage.word_changed, r"^yarqkit: exit", "1", "one"),
                       top, rule, expect=r"KitRunError: .*yarqkit: exit' lines")


def batch_inputs(report, log, top, boxes, cell, rule, neighbours):
    """The one-run layout's gate (batch_caught) on damaged copies of its run's files."""
    g, name = "input_fault_drc_batch", "nand2_act_space"
    damage.expect_fail(f"{g}_report_removed", batch_caught, name, removed(f"{g}_report_removed", report), log, top,
                       boxes, cell, rule, neighbours, expect=r"KitRunError: .*no report")
    damage.expect_fail(f"{g}_report_truncated", batch_caught, name,
                       damaged(f"{g}_report_truncated", report, damage.truncated), log, top, boxes, cell, rule,
                       neighbours, expect=r"KitRunError: .*unreadable")
    damage.expect_fail(f"{g}_log_verdict_deleted", batch_caught, name, report,
                       damaged(f"{g}_log_verdict_deleted", log, damage.lines_deleted, re.escape(yk.DRC_FAILED)),
                       top, boxes, cell, rule, neighbours, expect=r"KitRunError: .*no verdict")


def lvs_inputs(gds, cdl, top, lvsdb, log, expect):
    """The planted LVS fault's gate (lvs_caught, INV_X1 contact of A removed) on damaged copies of its run's
    files, on another fault's expectation, and two kit runs that cannot finish."""
    g, name = "input_fault_lvs", "inv_no_contact"
    damage.expect_fail(f"{g}_lvsdb_removed", lvs_caught, name, removed(f"{g}_lvsdb_removed", lvsdb), log, expect,
                       expect=r"KitRunError: .*no .*\.lvsdb")
    damage.expect_fail(f"{g}_lvsdb_truncated", lvs_caught, name, damaged(f"{g}_lvsdb_truncated", lvsdb,
                       damage.truncated), log, expect, expect=r"KitRunError: .*unreadable")
    damage.expect_fail(f"{g}_lvsdb_xref_deleted", lvs_caught, name, damaged(f"{g}_lvsdb_xref_deleted", lvsdb,
                       damage.section_deleted, r"^Z\("), log, expect, expect=r"KitRunError: .*pairs no circuit")
    damage.expect_fail(f"{g}_log_verdict_deleted", lvs_caught, name, lvsdb,
                       damaged(f"{g}_log_verdict_deleted", log, damage.lines_deleted, re.escape(yk.LVS_NOMATCH)),
                       expect, expect=r"KitRunError: .*no verdict")
    damage.expect_fail(f"{g}_log_end_deleted", lvs_caught, name, lvsdb,
                       damaged(f"{g}_log_end_deleted", log, damage.lines_deleted, re.escape(yk.LVS_END)),
                       expect, expect=r"KitRunError: .*end line")
    damage.expect_fail(f"{g}_log_exit_word", lvs_caught, name, lvsdb,
                       damaged(f"{g}_log_exit_word", log, damage.word_changed, r"^yarqkit: exit", "0", "1"),
                       expect, expect=r"KitRunError: .*exit 1")
    damage.expect_fail(f"{g}_other_net_named", lvs_caught, name, lvsdb, log, AND8_P1,
                       expect=r"FAIL .*no mismatch named")
    # Two kit runs that cannot finish (~8 s each): neither may count as a caught fault.
    damage.expect_fail(f"{g}_run_netlist_removed", lvs_run_caught, name, gds,
                       removed(f"{g}_run_netlist_removed", cdl), top, os.path.join(INPUT, f"{g}_run_netlist_removed",
                                                                                 "lvs"), expect,
                       expect=r"KitRunError")
    cut = gds_cut_in_half(f"{g}_run_gds_truncated", gds)
    damage.expect_fail(f"{g}_run_gds_truncated", lvs_run_caught, name, cut, cdl, top,
                       os.path.join(INPUT, f"{g}_run_gds_truncated", "lvs"), expect, expect=r"KitRunError")


def lvs_inputs_short(name, gds, cdl, top, lvsdb, log, expect):
    """The same gate (lvs_caught) for another planted LVS fault: its .lvsdb removed, its xref deleted."""
    g = f"input_fault_{name}"
    damage.expect_fail(f"{g}_lvsdb_removed", lvs_caught, name, removed(f"{g}_lvsdb_removed", lvsdb), log, expect,
                       expect=r"KitRunError: .*no .*\.lvsdb")
    damage.expect_fail(f"{g}_lvsdb_xref_deleted", lvs_caught, name, damaged(f"{g}_lvsdb_xref_deleted", lvsdb,
                       damage.section_deleted, r"^Z\("), log, expect, expect=r"KitRunError: .*pairs no circuit")


def and8_inputs(lvsdb, log, lines):
    """The AND8_X1 gates on damaged inputs: its LVS run's files, and the functional bench's lines."""
    g = "input_fault_and8_inner_cut"
    damage.expect_fail(f"{g}_lvs_lvsdb_removed", lvs_caught, "and8_inner_cut", removed(f"{g}_lvs", lvsdb), log,
                       AND8_P1, expect=r"KitRunError: .*no .*\.lvsdb")
    damage.expect_fail(f"{g}_lvs_log_truncated", lvs_caught, "and8_inner_cut", lvsdb,
                       damaged(f"{g}_lvs_log_truncated", log, damage.truncated), AND8_P1,
                       expect=r"KitRunError: .*exit' lines")

    def gate(line_bad, line_ok, nbad, nvec=lines.get("nvec")):
        ok, why = functional_caught("AND8_X1", "typ_1p20V_25C", line_bad, line_ok, nbad, nvec)
        return yk.say(ok, "fault_and8_inner_cut_functional", why)

    if not all(k in lines for k in ("line_bad", "line_ok", "nbad")):
        yk.say(False, "input cases of fault_and8_inner_cut_functional", "the bench gave no lines to damage")
        return
    bad, good, nbad = lines["line_bad"], lines["line_ok"], lines["nbad"]
    damage.expect_fail(f"{g}_functional_real_line_removed", gate, bad, "", nbad, expect=r"real cell's line")
    damage.expect_fail(f"{g}_functional_real_line_word", gate, bad, damage.word_changed(good, "PASS", "PASS", "FAIL"),
                       nbad, expect=r"real cell's line")
    damage.expect_fail(f"{g}_functional_damaged_line_removed", gate, "", good, nbad, expect=r"damaged copy's line")
    damage.expect_fail(f"{g}_functional_zero_mismatches", gate, bad, good, 0, expect=r"0 mismatched vectors")


def planted(name, fn):
    try:
        return fn()
    except Exception as e:  # the fault could not be planted or its run did not finish: a failure, not a pass
        yk.say(False, f"planted fault {name}", f"{type(e).__name__}: {e}")
        return None


inv_drc = planted("INV_X1 Metal1 space 0.12", lambda: drc_fault("inv_m1_space", "INV_X1", m1_space_cut, "M1.b"))
nand2_batch = planted("NAND2_X1 Activ space 0.12",
                      lambda: batch_drc_fault("nand2_act_space", "NAND2_X1", act_space_cut, "Act.b"))
inv_lvs = planted("INV_X1 contact of A removed",
                  lambda: lvs_fault("inv_no_contact", "INV_X1", remove_contact_of("A"), r"^pin -/A no layout pin"))
buf2_lvs = planted("BUF_X2 contact of n1 removed",
                   lambda: lvs_fault("buf2_inner_contact", "BUF_X2", remove_inner_contact, r"^net \S+/C\.N1 "))
cmpenc_lvs = planted("CMPENC_X1 inputs A and B swapped",
                     lambda: lvs_fault("cmpenc_ab_swapped", "CMPENC_X1", swap_labels("A", "B"),
                                       r"^pin A/B names differ"))
and8 = planted("fault_and8_inner_cut", and8_faults)

shutil.rmtree(INPUT, ignore_errors=True)
for what, run, cases in (("INV_X1 Metal1 space", inv_drc, drc_inputs), ("NAND2_X1 one-run layout", nand2_batch,
                         batch_inputs), ("INV_X1 contact of A", inv_lvs, lvs_inputs),
                         ("BUF_X2 contact of n1", buf2_lvs, lambda *r: lvs_inputs_short("buf2_inner_contact", *r)),
                         ("CMPENC_X1 A and B swapped", cmpenc_lvs,
                          lambda *r: lvs_inputs_short("cmpenc_ab_swapped", *r))):
    if run is None:
        yk.say(False, f"input cases of {what}", "its planted fault's run did not finish, nothing to damage")
    else:
        planted(f"input cases of {what}", lambda: cases(*run))
if and8 is None:
    yk.say(False, "input cases of fault_and8_inner_cut", "its run did not finish, nothing to damage")
else:
    planted("input cases of fault_and8_inner_cut", lambda: and8_inputs(*and8, functional_inputs))
