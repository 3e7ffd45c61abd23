#!/usr/bin/env python3
"""Kit LVS (deep) on two abutment rows: every cell in every orientation a placer uses.

  abut_lvs.py [CELL...]        (default: every cell of cells/*.stick)

Layout (build/abut_lvs/ABUT_LVS.gds, references to build/gds/<CELL>.gds, top cell ABUT_LVS):
  row 0 (normal, y 0 .. 3.36 um): every cell as R0 then as MY, cells in name order;
  row 1 (flipped, y 3.36 .. 6.72 um, sharing row 0's VDD rail): every cell as MX then as R180, cells in
  reverse name order (so the cells meeting across the VDD rail differ from those side by side).
TAP cells (R0 in row 0, MX in row 1) start and end each row and go in wherever the next cell would put
the outer edges of two consecutive TAPs more than tap_max_pitch_nm (tech/yarq.tech) apart; the TAPs
of the list itself (TAP R0/MY, MX/R180) count as TAPs. Orientations come from abut_array.placement.

Top-level labels: the layout's top cell names its nets as the netlist does, with a Metal1 label
(8/25) <instance>_<pin> on one of each placed cell's own pin labels and VDD / VSS on the rails at x of
the first TAP (what a router's pins would do). Without them a deep extraction makes no pin of a cell's
signal net that nothing outside the cell touches, while the schematic subcircuit has the pin: the
comparison then fails every logic cell on "pin mismatch" (run here as the diagnostic `unlabelled`).

Netlist (build/abut_lvs/ABUT_LVS.cdl), written from the placement list alone, never from the layout:
the hand-written subcircuits cells/<CELL>.cdl, each with two body pins (VNW, VPW) carrying its device
bulks (check_block.body_pins: our cells are tapless, in a hierarchical extraction their NWell and
substrate are pins reached through the TAPs), then a top circuit ABUT_LVS without ports holding one
instance per placed cell (TAPs and fillers included): every signal pin on a net of its own named
<instance>_<pin>, the rail pins on VDD and VSS, the body pins on VDD (VNW) and VSS (VPW); VDD and VSS
are the same two nets in both rows (the rows share VDD; the VSS rails of the two rows meet through the
substrate, which the TAPs tie).

Planted faults, each a damaged copy of the netlist against the same layout; the kit's LVS must reject
every one (result mismatch:compare when a circuit pair does not match, mismatch:ports when every
circuit pairs up but the kit's strict port check finds paired top-level nets with different names;
'error' when the kit gave no database or verdict twice, which the test counts as a failure, never a catch):
  fault_swap_cells  the NAND2_X1 and the NOR2_X1 placed R0 (row 0) exchange cells;
  fault_swap_pins   pins A and B of the CMPENC_X1 placed MX (row 1; asymmetric: G = !A & B) exchanged;
  fault_replace     the NAND2_X1 placed R0 written as a NOR2_X1 (same pins);
  fault_short       input A of the CMPENC_X1 placed R0 on VSS.
And one damaged copy of the layout against the right netlist:
  fault_m1_short    a top-level Metal1 bar from input A of the NAND3_X1 placed MY (row 0) down to VSS.
With every signal pin on a net of its own the two swaps leave the netlist isomorphic to the right one:
only the net names (the labels) tell them apart, so they fail as mismatch:ports.

Report: build/reports/abut_lvs.txt, one line of key=value words after 'ABUT_LVS':
  lvs size_um rows_um cells instances row_instances taps devices=<layout>/<schematic> (flat)
  subckts=<layout>/<schematic> (top-level instances with devices) lvs_s fault_* unlabelled
  unlabelled_bad_circuits faults_s
Deterministic: the layout and the netlist depend only on the cells (GDS written without timestamps).
"""
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import yarqkit as yk  # noqa: E402
import abut_array  # noqa: E402
from abut_array import placement  # noqa: E402
from check_block import body_pins  # noqa: E402

import klayout.db as kdb  # noqa: E402

TOP = "ABUT_LVS"
WORK = os.path.join(yk.BUILD, "abut_lvs")
REPORT = os.path.join(yk.BUILD, "reports", "abut_lvs.txt")
ROWS = ((False, ("R0", "MY")), (True, ("MX", "R180")))  # (flipped, orientations), bottom row first
RAILS = ("VDD", "VSS")


def widths(cells):
    """{cell: width nm} from the prBoundary of build/gds/<CELL>.gds; checks the template's frame."""
    sites, _ = abut_array.load_cells(kdb.Layout(), cells, who="abut_lvs")
    return {c: n * yk.tech()["site_width_nm"] for c, n in sites.items()}


def rows(cells, w, pitch):
    """Placement list: [(instance, cell, orient, x nm, row)] for both rows, TAPs inserted."""
    out = []
    for r, (flipped, orients) in enumerate(ROWS):
        seq = [(c, o) for c in (cells[::-1] if flipped else cells) for o in orients]
        items, end, last_tap = [], 0, None

        def put(cell, orient):
            nonlocal end, last_tap
            items.append((cell, orient, end))
            if cell == "TAP":
                last_tap = end
            end += w[cell]

        for cell, orient in seq:
            if cell != "TAP" and (last_tap is None or end + w[cell] + w["TAP"] - last_tap > pitch):
                put("TAP", orients[0])
            put(cell, orient)
        if items[-1][0] != "TAP":
            put("TAP", orients[0])
        taps = [x for c, _, x in items if c == "TAP"]
        worst = max(b + w["TAP"] - a for a, b in zip(taps, taps[1:]))
        if taps[0] != 0 or items[-1][0] != "TAP" or worst > pitch:
            sys.exit(f"abut_lvs: row {r}: TAPs at {taps}, outer edges up to {worst} nm apart (limit {pitch})")
        tag = "F" if flipped else "N"
        out += [(f"{tag}{k:03d}", c, o, x, r) for k, (c, o, x) in enumerate(items)]
    return out


def pin_points(layout, cell):
    """{pin: point} of a cell's signal pins (cells/<CELL>.cdl): the first of the cell's own Metal1 labels
    (8/25) of that name in (y, x) order. A pin the cell does not label gets no top-level label."""
    pts = {}
    pins = set(yk.cdl_ports(cell.name)) - set(RAILS)
    li = layout.layer(*yk.tech()["layers"]["Metal1.text"])
    for t in sorted((s.text for s in cell.shapes(li).each() if s.is_text()), key=lambda t: (t.y, t.x, t.string)):
        if t.string in pins:
            pts.setdefault(t.string, kdb.Point(t.x, t.y))
    return pts


def write_gds(places, w, path, labels=True):
    """References to build/gds cells; with labels, the top level names its nets as the netlist does:
    a Metal1 label <instance>_<pin> on one of each placed cell's own pin labels, and VDD / VSS on the
    rails at each row's first TAP (the names a router's pins would give; LVS reads names from 8/25)."""
    t = yk.tech()
    h = t["row_height_nm"]
    layout = kdb.Layout()
    layout.dbu = 0.001
    for c in sorted({p[1] for p in places}):
        layout.read(os.path.join(yk.GDS_DIR, c + ".gds"))
    top = layout.create_cell(TOP)
    text = layout.layer(*t["layers"]["Metal1.text"])
    pins = {}
    for inst, cell, orient, x, r in places:
        c = layout.cell(cell)
        trans = placement(orient, x, r * h, w[cell], h)
        top.insert(kdb.CellInstArray(c.cell_index(), trans))
        if not labels:
            continue
        if cell not in pins:
            pins[cell] = pin_points(layout, c)
        for pin, pt in sorted(pins[cell].items()):
            top.shapes(text).insert(kdb.Text(f"{inst}_{pin}", trans * kdb.Trans(pt.x, pt.y)))
    if labels:  # rows alternate normal / flipped: row r's bottom rail is VSS for even r, VDD for odd r
        x0 = w["TAP"] // 2  # every row starts with a TAP at x = 0
        for y in range(len(ROWS) + 1):
            top.shapes(text).insert(kdb.Text("VSS" if y % 2 == 0 else "VDD", kdb.Trans(x0, y * h)))
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    layout.write(path + ".tmp.gds", opt)
    os.replace(path + ".tmp.gds", path)
    return top.bbox()


def cells_cdl(names):
    """The hand-written subcircuits of `names`, body-pinned; returns (text, {cell: ports}, bodied)."""
    text = "".join(open(os.path.join(yk.ROOT, "cells", c + ".cdl")).read() + "\n" for c in sorted(names))
    text, bodied = body_pins(text)
    return text, {c: yk.cdl_ports(c) for c in names}, bodied


def write_cdl(places, path, replace=None, short=None, swap_cells=None, swap_pins=None):
    """The rows' netlist from the placement list and the cells' CDL. Faults for the planted copies:
    replace=(instance, cell) writes that instance as another cell; short=(instance, pin) puts that pin on
    VSS; swap_cells=(inst1, inst2) exchanges the two instances' cells; swap_pins=(instance, pin1, pin2)
    exchanges the nets of two pins of one instance."""
    cellof = {p[0]: p[1] for p in places}
    if replace:
        cellof[replace[0]] = replace[1]
    if swap_cells:
        a, b = swap_cells
        cellof[a], cellof[b] = cellof[b], cellof[a]
    text, ports, bodied = cells_cdl(set(cellof.values()))
    lines = [f"* {TOP}: two abutment rows, written by scripts/abut_lvs.py from the placement list", text,
             f"* row 0 normal (R0, MY), row 1 flipped (MX, R180) above it sharing VDD; VSS of both rows one net",
             f".SUBCKT {TOP}"]
    for inst, _, orient, x, r in places:
        cell = cellof[inst]
        net = {pin: pin if pin in RAILS else f"{inst}_{pin}" for pin in ports[cell]}
        if short and short[0] == inst:
            net[short[1]] = "VSS"
        if swap_pins and swap_pins[0] == inst:
            a, b = swap_pins[1:]
            net[a], net[b] = net[b], net[a]
        nets = [net[pin] for pin in ports[cell]] + (["VDD", "VSS"] if cell in bodied else [])  # + VNW, VPW
        lines.append(f"X{inst} {' '.join(nets)} {cell}")
    lines.append(".ENDS")
    with open(path + ".tmp", "w") as f:
        f.write("\n".join(lines) + "\n")
    os.replace(path + ".tmp", path)


def m1_bar_to_vss(gds, out, label):
    """Copy of the rows' layout with a top-level Metal1 bar (Metal1 minimum width) from the point of the
    top-level label `label` straight down to the row's VSS rail at y = 0 (row 0 only)."""
    t = yk.tech()
    layout = kdb.Layout()
    layout.read(gds)
    top = layout.cell(TOP)
    pt = next(s.text for s in top.shapes(layout.layer(*t["layers"]["Metal1.text"])).each()
              if s.is_text() and s.text.string == label)
    half = t["m1_width_nm"] // 2
    top.shapes(layout.layer(*t["layers"]["Metal1"])).insert(kdb.Box(pt.x - half, 0, pt.x + half, pt.y))
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    layout.write(out, opt)


def flat_devices(circuit):
    n = sum(1 for _ in circuit.each_device())
    for sc in circuit.each_subcircuit():
        n += flat_devices(sc.circuit_ref())
    return n


def lvs(gds, cdl, name):
    """Kit LVS (deep) in build/abut_lvs/<name>. Returns a dict: result 'match', 'mismatch:compare' (some
    circuit pair does not match), 'mismatch:ports' (every circuit pairs up but the kit's strict port check
    fails: paired top-level nets carry different names) or 'error' (no LVS database or no verdict, twice);
    flat device and top-level instance counts of layout and schematic; circuits not matching; seconds."""
    out = {"ldev": -1, "sdev": -1, "lsub": -1, "ssub": -1, "bad": -1, "result": "error"}
    lvsdb = os.path.join(WORK, name, os.path.splitext(os.path.basename(gds))[0] + ".lvsdb")
    for attempt in range(2):  # a KLayout that dies (signal, crash) leaves no verdict: run it once more
        t0 = time.time()
        ok, extracted = yk.run_lvs(gds, cdl, TOP, os.path.join(WORK, name), deep=True)
        out["s"] = time.time() - t0
        log = open(os.path.join(WORK, name, "run.log"), errors="replace").read()
        verdict = ok or "Netlists don't match" in log  # the kit's own verdict line, not just a missing "match"
        if extracted is not None and os.path.exists(lvsdb) and verdict:
            break
        print(f"abut_lvs: {name}: the kit's LVS gave no verdict (attempt {attempt + 1}, see "
              f"{os.path.join(WORK, name, 'run.log')})", file=sys.stderr)
    else:
        return out
    db = kdb.LayoutVsSchematic()
    db.read(lvsdb)
    for k, nl in (("l", db.netlist()), ("s", db.reference)):
        top = nl.circuit_by_name(TOP)
        if top is not None:
            out[k + "dev"] = flat_devices(top)
            out[k + "sub"] = sum(1 for _ in top.each_subcircuit())
    good = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
    out["bad"] = sum(1 for p in db.xref().each_circuit_pair() if p.status() not in good)
    out["result"] = "match" if ok else "mismatch:" + ("ports" if out["bad"] == 0 else "compare")
    return out


def build(cells, work=WORK):
    """Placement list, layout and netlist of the rows in `work`; returns (places, widths, gds, cdl)."""
    os.makedirs(work, exist_ok=True)
    cells = sorted(set(cells))
    w = widths(cells)
    places = rows(cells, w, yk.tech()["tap_max_pitch_nm"])
    gds, cdl = os.path.join(work, TOP + ".gds"), os.path.join(work, TOP + ".cdl")
    write_gds(places, w, gds)
    write_cdl(places, cdl)
    return places, w, gds, cdl


def main(cells):
    t = yk.tech()
    cells = sorted(set(cells))
    places, w, gds, cdl = build(cells)
    main_run = lvs(gds, cdl, "lvs")

    # Planted faults (see the docstring): damaged copies of the netlist against the right layout.
    first = {}
    for inst, cell, orient, _, _ in places:
        first.setdefault((cell, orient), inst)
    f = first.get
    faults = [("fault_swap_cells", "swap_cells", (f(("NAND2_X1", "R0")), f(("NOR2_X1", "R0")))),
              ("fault_swap_pins", "swap_pins", (f(("CMPENC_X1", "MX")), "A", "B")),
              ("fault_replace", "replace", (f(("NAND2_X1", "R0")), "NOR2_X1")),
              ("fault_short", "short", (f(("CMPENC_X1", "R0")), "A"))]
    results = {}
    t0 = time.time()
    for name, kind, arg in faults:
        if None in arg or (kind == "replace" and arg[1] not in cells):
            results[name] = "skipped"  # a cell it needs is not in the rows
            continue
        bad = os.path.join(WORK, f"{TOP}_{name}.cdl")
        write_cdl(places, bad, **{kind: arg})
        results[name] = lvs(gds, bad, name)["result"]
    # A layout fault against the right netlist: input A of the first NAND3_X1 placed MY (row 0)
    # joined to the VSS rail by a Metal1 bar, as a bad abutment or route would short it.
    if f(("NAND3_X1", "MY")):
        bad = os.path.join(WORK, f"{TOP}_fault_m1_short.gds")
        m1_bar_to_vss(gds, bad, f(("NAND3_X1", "MY")) + "_A")
        results["fault_m1_short"] = lvs(bad, cdl, "fault_m1_short")["result"]
    else:
        results["fault_m1_short"] = "skipped"
    # Why the labels: the same rows without top-level labels (diagnostic, not judged).
    bare = os.path.join(WORK, TOP + "_unlabelled.gds")
    write_gds(places, w, bare, labels=False)
    unl = lvs(bare, cdl, "unlabelled")
    faults_s = time.time() - t0

    per_row = [sum(1 for p in places if p[4] == r) for r in range(len(ROWS))]
    row_um = [max(x + w[c] for _, c, _, x, rr in places if rr == r) / 1000 for r in range(len(ROWS))]
    taps = sum(1 for p in places if p[1] == "TAP")
    line = (f"{TOP} lvs={main_run['result']} size_um={max(row_um):.2f}x{len(ROWS) * t['row_height_nm'] / 1000:.2f} "
            f"rows_um={'+'.join(f'{x:.2f}' for x in row_um)} cells={len(cells)} instances={len(places)} "
            f"row_instances={'+'.join(map(str, per_row))} taps={taps} "
            f"devices={main_run['ldev']}/{main_run['sdev']} subckts={main_run['lsub']}/{main_run['ssub']} "
            f"lvs_s={main_run['s']:.1f} " + " ".join(f"{k}={v}" for k, v in results.items())
            + f" unlabelled={unl['result']} unlabelled_bad_circuits={unl['bad']} faults_s={faults_s:.1f}")
    os.makedirs(os.path.dirname(REPORT), exist_ok=True)
    with open(REPORT + ".tmp", "w") as fh:
        fh.write(line + "\n")
    os.replace(REPORT + ".tmp", REPORT)
    print(line)


if __name__ == "__main__":
    main(sys.argv[1:] or yk.cells())
