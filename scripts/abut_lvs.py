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
comparison then fails every logic cell on "pin mismatch" (tests/suites/27_abut_lvs.py runs that copy).

Netlist (build/abut_lvs/ABUT_LVS.cdl), written from the placement list alone, never from the layout:
the CDL subcircuits cells/<CELL>.cdl (written apart from the layout), each with two body pins (VNW, VPW) carrying its device
bulks (check_block.body_pins: our cells are tapless, in a hierarchical extraction their NWell and
substrate are pins reached through the TAPs), then a top circuit ABUT_LVS without ports holding one
instance per placed cell (TAPs and fillers included): every signal pin on a net of its own named
<instance>_<pin>, the rail pins on VDD and VSS, the body pins on VDD (VNW) and VSS (VPW); VDD and VSS
are the same two nets in both rows (the rows share VDD; the VSS rails of the two rows meet through the
substrate, which the TAPs tie).

The cases that must fail the kit's LVS are built and run by tests/suites/27_abut_lvs.py, not here.

Report: build/reports/abut_lvs.txt, one line of key=value words after 'ABUT_LVS':
  lvs (match, mismatch:compare when a circuit pair does not match, mismatch:ports when every circuit
  pairs up but the kit's strict port check finds paired top-level nets with different names) size_um rows_um cells instances row_instances taps
  devices=<layout>/<schematic> (flat) subckts=<layout>/<schematic> (top-level instances with devices)
  mismatches (what the LVS database names as not matching: abut_lvs.mismatches) lvs_s
When the kit's LVS ends without its verdict the script writes no report and exits with one line.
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
KitRunError = getattr(yk, "KitRunError", RuntimeError)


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


def write_gds(places, w, path):
    """References to build/gds cells; the top level names its nets as the netlist does: a Metal1 label
    <instance>_<pin> on one of each placed cell's own pin labels, and VDD / VSS on the rails at each
    row's first TAP (the names a router's pins would give; LVS reads names from 8/25)."""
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
        if cell not in pins:
            pins[cell] = pin_points(layout, c)
        for pin, pt in sorted(pins[cell].items()):
            top.shapes(text).insert(kdb.Text(f"{inst}_{pin}", trans * kdb.Trans(pt.x, pt.y)))
    # Rows alternate normal / flipped: row r's bottom rail is VSS for even r, VDD for odd r.
    x0 = w["TAP"] // 2  # every row starts with a TAP at x = 0
    for y in range(len(ROWS) + 1):
        top.shapes(text).insert(kdb.Text("VSS" if y % 2 == 0 else "VDD", kdb.Trans(x0, y * h)))
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    layout.write(path + ".tmp.gds", opt)
    os.replace(path + ".tmp.gds", path)
    return top.bbox()


def cells_cdl(names):
    """The CDL subcircuits of `names`, body-pinned; returns (text, {cell: ports}, bodied)."""
    text = "".join(open(os.path.join(yk.ROOT, "cells", c + ".cdl")).read() + "\n" for c in sorted(names))
    text, bodied = body_pins(text)
    return text, {c: yk.cdl_ports(c) for c in names}, bodied


def write_cdl(places, path):
    """The rows' netlist from the placement list and the cells' CDL."""
    cellof = {p[0]: p[1] for p in places}
    text, ports, bodied = cells_cdl(set(cellof.values()))
    lines = [f"* {TOP}: two abutment rows, written by scripts/abut_lvs.py from the placement list", text,
             f"* row 0 normal (R0, MY), row 1 flipped (MX, R180) above it sharing VDD; VSS of both rows one net",
             f".SUBCKT {TOP}"]
    for inst, _, orient, x, r in places:
        cell = cellof[inst]
        net = {pin: pin if pin in RAILS else f"{inst}_{pin}" for pin in ports[cell]}
        nets = [net[pin] for pin in ports[cell]] + (["VDD", "VSS"] if cell in bodied else [])  # + VNW, VPW
        lines.append(f"X{inst} {' '.join(nets)} {cell}")
    lines.append(".ENDS")
    with open(path + ".tmp", "w") as f:
        f.write("\n".join(lines) + "\n")
    os.replace(path + ".tmp", path)


def flat_devices(circuit):
    n = sum(1 for _ in circuit.each_device())
    for sc in circuit.each_subcircuit():
        n += flat_devices(sc.circuit_ref())
    return n


def mismatches(lvsdb):
    """What a finished LVS database names as not matching (yarqkit.lvs_mismatches: its log entries, then
    each circuit, net, pin, device and subcircuit pair that does not match)."""
    return yk.lvs_mismatches(lvsdb)


def lvs(gds, cdl, name, work=WORK):
    """Kit LVS (deep) in work/<name>, once, no time limit. Returns a dict: result 'match',
    'mismatch:compare' (some circuit pair does not match) or 'mismatch:ports' (every circuit pairs up but
    the kit's strict port check fails: paired top-level nets carry different names); flat device and
    top-level instance counts of layout and schematic; circuits not matching; what the database names as
    not matching (mismatches); seconds. Raises KitRunError (one line naming the run) when the run did not
    end with the kit's verdict line and a database."""
    run_dir = os.path.join(work, name)
    lvsdb = os.path.join(run_dir, os.path.splitext(os.path.basename(gds))[0] + ".lvsdb")
    log = os.path.join(run_dir, "run.log")
    t0 = time.time()
    ok, extracted = yk.run_lvs(gds, cdl, TOP, run_dir, deep=True)  # raises KitRunError without a verdict
    secs = time.time() - t0
    text = open(log, errors="replace").read() if os.path.exists(log) else ""
    said = "Netlists match" in text or "Netlists don't match" in text  # the kit's own verdict line
    if extracted is None or not os.path.exists(lvsdb) or not said:
        raise KitRunError(f"kit LVS run {run_dir}: ended without a verdict "
                          f"({'no verdict line in ' + log if not said else 'no LVS database'})")
    out = {"s": secs, "errors": mismatches(lvsdb), "lvsdb": lvsdb}
    db = kdb.LayoutVsSchematic()
    db.read(lvsdb)
    for k, nl in (("l", db.netlist()), ("s", db.reference)):
        top = nl.circuit_by_name(TOP) if nl is not None else None
        out[k + "dev"] = flat_devices(top) if top is not None else -1
        out[k + "sub"] = sum(1 for _ in top.each_subcircuit()) if top is not None else -1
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
    try:
        run = lvs(gds, cdl, "lvs")
    except KitRunError as e:  # no verdict: no report (the suite then names it missing), and make fails
        if os.path.exists(REPORT):
            os.remove(REPORT)
        sys.exit(f"abut_lvs: {e}")
    per_row = [sum(1 for p in places if p[4] == r) for r in range(len(ROWS))]
    row_um = [max(x + w[c] for _, c, _, x, rr in places if rr == r) / 1000 for r in range(len(ROWS))]
    taps = sum(1 for p in places if p[1] == "TAP")
    line = (f"{TOP} lvs={run['result']} size_um={max(row_um):.2f}x{len(ROWS) * t['row_height_nm'] / 1000:.2f} "
            f"rows_um={'+'.join(f'{x:.2f}' for x in row_um)} cells={len(cells)} instances={len(places)} "
            f"row_instances={'+'.join(map(str, per_row))} taps={taps} "
            f"devices={run['ldev']}/{run['sdev']} subckts={run['lsub']}/{run['ssub']} "
            f"mismatches={len(run['errors'])} lvs_s={run['s']:.1f}")
    os.makedirs(os.path.dirname(REPORT), exist_ok=True)
    with open(REPORT + ".tmp", "w") as fh:
        fh.write(line + "\n")
    os.replace(REPORT + ".tmp", REPORT)
    print(line)


if __name__ == "__main__":
    main(sys.argv[1:] or yk.cells())
