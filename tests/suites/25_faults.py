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
"""
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "scripts"))
import assemble  # noqa: E402
import yarqkit as yk  # noqa: E402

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


def drc_fault(name, cell, mutate, rule):
    layout, c = load(cell)
    mutate(layout, c)
    gds, top, d = sandwich_with(cell, layout, name)
    counts = yk.run_drc(gds, top, os.path.join(d, "drc"))
    yk.say(counts.get(rule, 0) > 0, f"planted fault caught by kit DRC: {name} -> {rule}", str(dict(counts)))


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
    yk.run_drc(gds, top, os.path.join(d, "drc"))
    per, lost = check_cells_drc.attribute(os.path.join(d, "drc", f"{top}_{top}_full.lyrdb"), boxes)
    clean = all(not per[n] for n in neighbours)
    yk.say(per[cell].get(rule, 0) > 0 and clean and lost == 0,
           f"planted fault caught by kit DRC in the one-run layout, on its own cell's line: {name} -> {rule}",
           "; ".join(f"{k}: {dict(v)}" for k, v in per.items()) + f"; unattributed {lost}")


def lvs_fault(name, cell, mutate):
    layout, c = load(cell)
    mutate(layout, c)
    gds, top, d = sandwich_with(cell, layout, name)
    cdl = yk.sandwich_cdl(cell, os.path.join(d, top + ".cdl"))
    matched, _ = yk.run_lvs(gds, cdl, top, os.path.join(d, "lvs"))
    yk.say(not matched, f"planted fault caught by kit LVS: {name}", "netlists still match")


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
    matched, _ = yk.run_lvs(gds, cdl, top, os.path.join(d, "lvs"))
    status = "match"
    if not matched:
        log = open(os.path.join(d, "lvs", "run.log")).read()
        status = "Netlists don't match" if "Netlists don't match" in log else "mismatch"
        base = os.path.splitext(os.path.basename(gds))[0]
        lvsdb = os.path.join(d, "lvs", base + ".lvsdb")
        if os.path.exists(lvsdb):
            db = kdb.LayoutVsSchematic()
            db.read(lvsdb)
            bad = [f"{p.first().name if p.first() else '-'}={p.status()}" for p in db.xref().each_circuit_pair()
                   if p.status() not in (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)]
            status += " (" + ", ".join(bad) + ")"
    return not matched, f"fault_and8_inner_cut_lvs: caught by kit LVS, {status}; {what}", "netlists still match"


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
    ok = " FAIL " in line_bad + " " and " PASS " in line_ok + " " and nbad > 0
    return (ok, f"fault_and8_inner_cut_functional: caught by the functional bench at {corner}, {nbad} of "
               f"{len(vecs)} input vectors mismatch (Magic extraction {n_real} -> {n_bad} device nets); "
               f"damaged: '{line_bad[:160]}'; real cell: '{line_ok}'",
            f"damaged: '{line_bad}'; real: '{line_ok}'; {nbad} mismatches counted")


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


for name, fn in [
    ("INV_X1 Metal1 space 0.12", lambda: drc_fault("inv_m1_space", "INV_X1", m1_space_cut, "M1.b")),
    ("NAND2_X1 Activ space 0.12", lambda: batch_drc_fault("nand2_act_space", "NAND2_X1", act_space_cut, "Act.b")),
    ("INV_X1 contact of A removed", lambda: lvs_fault("inv_no_contact", "INV_X1", remove_contact_of("A"))),
    ("BUF_X2 contact of n1 removed", lambda: lvs_fault("buf2_inner_contact", "BUF_X2", remove_inner_contact)),
    ("CMPENC_X1 inputs A and B swapped", lambda: lvs_fault("cmpenc_ab_swapped", "CMPENC_X1", swap_labels("A", "B"))),
    ("fault_and8_inner_cut", and8_faults),
]:
    try:
        fn()
    except Exception as e:  # the fault could not even be planted: a failure, not a pass
        yk.say(False, f"planted fault {name}", str(e))
