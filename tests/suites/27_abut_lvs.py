#!/usr/bin/env python3
"""Kit LVS on the abutment rows (scripts/abut_lvs.py, docs/abutment.md). Prints PASS/FAIL lines.

Reads build/reports/abut_lvs.txt (make writes it) and the rows' layout and netlist in build/abut_lvs:
- abut_lvs_match: the report's line parses (every key of KEYS), the kit's LVS (deep) matched the rows
  against the netlist written from the placement list with no mismatch named, the same flat device
  count (> 0) and the same top-level instance count on both sides.
- abut_lvs_orientations: row 0 holds every cell of cells/*.stick as R0 and as MY, row 1 (above it, sharing
  VDD) every cell as MX and as R180 (each instance's transformation is abut_array.placement's for its
  orientation at its boundary's lower-left).
- abut_lvs_tap_pitch: both rows start and end with a TAP; the outer edges of consecutive TAPs are at most
  tap_max_pitch_nm apart.
- abut_lvs_fault_<kind>: planted faults, damaged copies made here (the netlist written by make with one
  X line edited, or make's layout with one shape added or its top-level labels removed), each run through
  the kit's LVS (deep) in build/test_abut_lvs/faults. A fault is caught only when the run ended with the
  kit's verdict "Netlists don't match" and its database names a mismatch of the fault's own nets or
  instances (abut_lvs.mismatches); a run without a verdict (yarqkit's KitRunError) fails, never counts
  (input_abut_lvs_fault_run_on_cut_layout runs the kit's LVS on a layout cut in half: it must raise):
    swap_cells  the NAND2_X1 and the NOR2_X1 placed R0 (row 0) exchange cells (named: a port mismatch
                between the two instances' nets);
    swap_pins   pins A and B of the CMPENC_X1 placed MX (row 1; asymmetric: G = !A & B) exchanged (a port
                mismatch between its A and B nets);
    replace     the NAND2_X1 placed R0 written as a NOR2_X1 (same pins; its nets or instance named);
    short       input A of the CMPENC_X1 placed R0 on VSS (its A net named);
    m1_short    a top-level Metal1 bar from input A of the NAND3_X1 placed MY (row 0) down to VSS, against
                the right netlist (its A net named);
    unlabelled  the layout without its top-level labels: a deep extraction makes no pin of a cell's signal
                net that nothing outside the cell touches (named: 'No equivalent pin').
  With every signal pin on a net of its own the two swaps leave the netlist isomorphic to the right one:
  only the net names (the labels) tell them apart, so the kit's strict port check names them.
- abut_lvs_deterministic: the layout and netlist rebuilt here equal make's, byte for byte.
- input_abut_lvs_*: each check on a removed or garbled copy of its input must fail (tests/lib/damage.py).
"""
import filecmp
import os
import re
import shutil
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "tests", "lib"))
import yarqkit as yk  # noqa: E402
import abut_lvs  # noqa: E402
import damage  # noqa: E402
from abut_array import placement  # noqa: E402

import klayout.db as kdb  # noqa: E402

say = yk.say
WORK = os.path.join(yk.BUILD, "test_abut_lvs")
FAULT_WORK = os.path.join(WORK, "faults")
KEYS = ("lvs", "size_um", "rows_um", "cells", "instances", "row_instances", "taps", "devices", "subckts",
        "mismatches", "lvs_s")
KitRunError = abut_lvs.KitRunError


class Unreadable(Exception):
    pass


def report(path):
    """{key: value} of the report's one line; raises Unreadable naming what is missing or does not parse."""
    if not os.path.isfile(path):
        raise Unreadable(f"{path} missing (make writes it: scripts/abut_lvs.py)")
    lines = [ln for ln in open(path).read().splitlines() if ln.strip()]
    if len(lines) != 1 or not lines[0].startswith(abut_lvs.TOP + " "):
        raise Unreadable(f"{path} holds {len(lines)} lines, not one line starting '{abut_lvs.TOP} '")
    w = lines[0].split()[1:]
    kv = dict(x.split("=", 1) for x in w if "=" in x)
    bad = [x for x in w if "=" not in x] + [k for k in KEYS if k not in kv]
    if bad:
        raise Unreadable(f"{path}: the line does not parse ({', '.join(bad)})")
    return kv


def check_match(path):
    name = "abut_lvs_match"
    try:
        r = report(path)
    except Unreadable as e:
        return say(False, name, str(e))
    ld, sd = (r["devices"].split("/") + ["-1"])[:2]
    ls, ss = (r["subckts"].split("/") + ["-1"])[:2]
    ok = (r["lvs"] == "match" and r["mismatches"] == "0" and ld == sd and ld.isdigit() and int(ld) > 0
          and ls == ss and ls.isdigit() and int(ls) > 0)
    return say(ok, name, f"lvs={r['lvs']} mismatches={r['mismatches']} devices={r['devices']} "
                         f"subckts={r['subckts']} instances={r['instances']} ({r['lvs_s']} s)")


def placed(gds):
    """[(cell, orientation or None, row, x, y)] of the top cell's instances."""
    t = yk.tech()
    h = t["row_height_nm"]
    layout = kdb.Layout()
    layout.read(gds)
    top = layout.cell(abut_lvs.TOP)
    if top is None:
        raise Unreadable(f"{gds} has no cell {abut_lvs.TOP}")
    bnd = layout.layer(*t["layers"]["prBoundary"])
    out = []
    for inst in top.each_inst():
        c = inst.cell
        w = c.bbox_per_layer(bnd).width()
        b = c.bbox_per_layer(bnd).transformed(inst.trans)
        orient = next((o for o in ("R0", "MY", "MX", "R180")
                       if placement(o, b.left, b.bottom, w, h) == inst.trans), None)
        out.append((c.name, orient, b.bottom // h, b.left, b.bottom))
    if not out:
        raise Unreadable(f"{gds}: {abut_lvs.TOP} places no cell")
    return out


def read_placed(name, gds):
    if not os.path.isfile(gds):
        say(False, name, f"{gds} missing (make writes it: scripts/abut_lvs.py)")
        return None
    try:
        return placed(gds)
    except (Unreadable, RuntimeError) as e:
        say(False, name, f"{gds} unreadable: {str(e)[:200]}")
        return None


def check_orientations(gds):
    name = "abut_lvs_orientations"
    p = read_placed(name, gds)
    if p is None:
        return False
    want = {(c, o, row) for c in yk.cells() for row, (_, orients) in enumerate(abut_lvs.ROWS) for o in orients}
    have = {(c, o, row) for c, o, row, _, _ in p}
    missing = sorted(want - have)
    stray = sorted((c, o, row) for c, o, row, _, _ in p if o not in dict(abut_lvs.ROWS).get(row == 1, ()))
    return say(not missing and not stray, name,
               f"missing {missing[:4]}{'...' if len(missing) > 4 else ''} wrong row/orientation {stray[:4]}")


def check_tap_pitch(gds):
    name = "abut_lvs_tap_pitch"
    p = read_placed(name, gds)
    if p is None:
        return False
    t = yk.tech()
    lay = kdb.Layout()
    lay.read(os.path.join(yk.GDS_DIR, "TAP.gds"))
    tap_w = lay.cell("TAP").bbox_per_layer(lay.layer(*t["layers"]["prBoundary"])).width()
    worst, bad = 0, []
    for row in range(len(abut_lvs.ROWS)):
        items = sorted((x, c) for c, _, rr, x, _ in p if rr == row)
        taps = [x for x, c in items if c == "TAP"]
        if not items or items[0][1] != "TAP" or items[-1][1] != "TAP":
            bad.append(f"row {row} does not start and end with a TAP")
            continue
        worst = max([worst] + [b + tap_w - a for a, b in zip(taps, taps[1:])])
    return say(not bad and worst <= t["tap_max_pitch_nm"], name,
               "; ".join(bad) or f"worst {worst / 1000:.2f} um between TAP outer edges vs "
                                  f"{t['tap_max_pitch_nm'] / 1000:.2f} um")


# ---------------------------------------------------------------- planted faults (test inputs)
def x_line(text, inst):
    m = re.search(rf"^X{re.escape(inst)} .*$", text, re.M)
    if not m:
        raise ValueError(f"no line X{inst} in the netlist")
    return m


def edit_line(text, inst, fn):
    m = x_line(text, inst)
    new = fn(m.group(0).split())
    return text[:m.start()] + " ".join(new) + text[m.end():]


def swap_cells(text, a, b):
    """Instances a and b exchange cells (their pins keep their own nets; both cells' pins are alike)."""
    ca, cb = x_line(text, a).group(0).split()[-1], x_line(text, b).group(0).split()[-1]
    if yk.cdl_ports(ca) != yk.cdl_ports(cb):
        raise ValueError(f"{ca} and {cb} have different pins")
    text = edit_line(text, a, lambda w: w[:-1] + [cb])
    return edit_line(text, b, lambda w: w[:-1] + [ca])


def swap_pins(text, inst, p, q):
    return edit_line(text, inst, lambda w: [f"{inst}_{q}" if x == f"{inst}_{p}" else f"{inst}_{p}"
                                            if x == f"{inst}_{q}" else x for x in w])


def replace(text, inst, cell):
    return edit_line(text, inst, lambda w: w[:-1] + [cell])


def short(text, inst, pin):
    return edit_line(text, inst, lambda w: ["VSS" if x == f"{inst}_{pin}" else x for x in w])


def m1_bar_to_vss(gds, out, label):
    """Copy of the rows' layout with a top-level Metal1 bar (Metal1 minimum width) from the point of the
    top-level label `label` straight down to the row's VSS rail at y = 0 (row 0 only)."""
    t = yk.tech()
    layout = kdb.Layout()
    layout.read(gds)
    top = layout.cell(abut_lvs.TOP)
    pt = next(s.text for s in top.shapes(layout.layer(*t["layers"]["Metal1.text"])).each()
              if s.is_text() and s.text.string == label)
    half = t["m1_width_nm"] // 2
    top.shapes(layout.layer(*t["layers"]["Metal1"])).insert(kdb.Box(pt.x - half, 0, pt.x + half, pt.y))
    write_layout(layout, out)


def unlabelled(gds, out):
    """Copy of the rows' layout without the top cell's own Metal1 labels."""
    t = yk.tech()
    layout = kdb.Layout()
    layout.read(gds)
    shapes = layout.cell(abut_lvs.TOP).shapes(layout.layer(*t["layers"]["Metal1.text"]))
    if shapes.is_empty():
        raise ValueError(f"{gds}: the top cell has no Metal1 label")
    shapes.clear()
    write_layout(layout, out)


def write_layout(layout, out):
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    layout.write(out, opt)


def faults(places, gds, cdl):
    """[(name, gds, cdl, regex a named mismatch must match)] built in FAULT_WORK."""
    first = {}
    for inst, cell, orient, _, _ in places:
        first.setdefault((cell, orient), inst)
    f = first.get
    nand, nor, enc_mx, enc_r0, nand3 = (f(("NAND2_X1", "R0")), f(("NOR2_X1", "R0")), f(("CMPENC_X1", "MX")),
                                        f(("CMPENC_X1", "R0")), f(("NAND3_X1", "MY")))
    if None in (nand, nor, enc_mx, enc_r0, nand3):
        raise ValueError("the rows lack a cell a fault needs (NAND2_X1, NOR2_X1, CMPENC_X1, NAND3_X1)")
    text = open(cdl).read()
    os.makedirs(FAULT_WORK, exist_ok=True)

    def net_cdl(name, new):
        path = os.path.join(FAULT_WORK, f"{abut_lvs.TOP}_{name}.cdl")
        with open(path, "w") as fh:
            fh.write(new)
        return path

    out = [("swap_cells", gds, net_cdl("swap_cells", swap_cells(text, nand, nor)),
            rf"Port mismatch '({nand}|{nor})_\w+' vs\. '({nand}|{nor})_\w+'"),
           ("swap_pins", gds, net_cdl("swap_pins", swap_pins(text, enc_mx, "A", "B")),
            rf"Port mismatch '{enc_mx}_[AB]' vs\. '{enc_mx}_[AB]'"),
           ("replace", gds, net_cdl("replace", replace(text, nand, "NOR2_X1")), rf"\b{nand}(_\w+)?\b"),
           ("short", gds, net_cdl("short", short(text, enc_r0, "A")), rf"\b{enc_r0}_A\b")]
    bar = os.path.join(FAULT_WORK, f"{abut_lvs.TOP}_m1_short.gds")
    m1_bar_to_vss(gds, bar, nand3 + "_A")
    out.append(("m1_short", bar, cdl, rf"\b{nand3}_A\b"))
    bare = os.path.join(FAULT_WORK, f"{abut_lvs.TOP}_unlabelled.gds")
    unlabelled(gds, bare)
    out.append(("unlabelled", bare, cdl, r"No equivalent pin \w+"))
    return out


def kit_verdict(log):
    """'mismatch' or 'match': the kit's verdict lines in its LVS log (": ERROR : Netlists don't match" or
    ": INFO : Congratulations! Netlists match."). Raises Unreadable when there is none, when they disagree,
    or when a line naming Netlists and match is neither."""
    seen = set()
    for ln in open(log, errors="replace").read().splitlines():
        if "Netlists" not in ln or "match" not in ln:
            continue
        if re.search(r": ERROR : Netlists don't match$", ln):
            seen.add("mismatch")
        elif re.search(r": INFO : Congratulations! Netlists match\.$", ln):
            seen.add("match")
        else:
            raise Unreadable(f"a verdict line of {log} does not parse: {ln.strip()[-80:]}")
    if len(seen) != 1:
        raise Unreadable(f"{'no verdict line' if not seen else 'verdicts disagree'} in {log}")
    return seen.pop()


def check_fault(name, lvsdb, log, expect):
    """Caught: the run's log holds the kit's verdict "Netlists don't match" and the database names a
    mismatch matching expect."""
    name = f"abut_lvs_fault_{name}"
    if not os.path.isfile(log):
        return say(False, name, f"{log} missing: the kit's LVS did not run")
    try:
        verdict = kit_verdict(log)
    except Unreadable as e:
        return say(False, name, str(e))
    if verdict == "match":
        return say(False, name, "the kit's LVS matched the damaged copy")
    if not os.path.isfile(lvsdb):
        return say(False, name, f"{lvsdb} missing: no LVS database to name the mismatch")
    try:
        named = abut_lvs.mismatches(lvsdb)
    except Exception as e:  # noqa: BLE001 - an unreadable database names nothing
        return say(False, name, f"{lvsdb} unreadable: {str(e)[:200]}")
    hit = [m for m in named if re.search(expect, m)]
    return say(bool(hit), name, f"named: {hit[0].splitlines()[0]}" if hit else
               f"{len(named)} mismatches named, none of the fault's (/{expect}/): {[m[:60] for m in named[:3]]}")


def run_faults(places, gds, cdl):
    """Builds and runs every planted fault; returns {name: (lvsdb, log, expect)} of those that ran."""
    runs = {}
    try:
        cases = faults(places, gds, cdl)
    except (ValueError, StopIteration, RuntimeError, OSError) as e:
        say(False, "abut_lvs planted faults", f"could not build the damaged copies: {e}")
        return runs
    for name, g, c, expect in cases:
        t0 = time.time()
        try:
            run = abut_lvs.lvs(g, c, name, work=FAULT_WORK)
        except KitRunError as e:
            say(False, f"abut_lvs_fault_{name}", f"the kit's LVS did not finish: {e}")
            continue
        print(f"time abut_lvs fault {name} {time.time() - t0:.1f} s")
        log = os.path.join(FAULT_WORK, name, "run.log")
        check_fault(name, run["lvsdb"], log, expect)
        runs[name] = (run["lvsdb"], log, expect)
    return runs


def check_deterministic(gds_make, cdl_make, gds_new, cdl_new):
    name = "abut_lvs_deterministic"
    gone = [p for p in (gds_make, cdl_make, gds_new, cdl_new) if not os.path.isfile(p)]
    if gone:
        return say(False, name, f"missing: {', '.join(gone)}")
    same = [filecmp.cmp(a, b, shallow=False) for a, b in ((gds_make, gds_new), (cdl_make, cdl_new))]
    return say(all(same), name, f"GDS same: {same[0]}, CDL same: {same[1]}")


# ---------------------------------------------------------------- damaged inputs
def without_instance(gds, out, cell, orient=None, row=0, inner=False):
    """Copy of the rows' layout without the first instance of cell (in orient, in row; with inner, one that
    is neither the first nor the last of its row)."""
    t = yk.tech()
    h = t["row_height_nm"]
    layout = kdb.Layout()
    layout.read(gds)
    top = layout.cell(abut_lvs.TOP)
    bnd = layout.layer(*t["layers"]["prBoundary"])
    rows = {}
    for inst in top.each_inst():
        b = inst.cell.bbox_per_layer(bnd).transformed(inst.trans)
        o = next((o for o in ("R0", "MY", "MX", "R180")
                  if placement(o, b.left, b.bottom, b.width(), h) == inst.trans), None)
        rows.setdefault(b.bottom // h, []).append((b.left, inst.cell.name, o, inst))
    items = sorted(rows.get(row, []), key=lambda q: q[0])
    for k, (_, c, o, inst) in enumerate(items):
        if c == cell and orient in (None, o) and not (inner and k in (0, len(items) - 1)):
            inst.delete()
            write_layout(layout, out)
            return out
    raise damage.Unchanged(f"no {cell} {orient or ''} in row {row} to delete")


def damaged(gds, cdl, g2, c2, runs):
    d = os.path.join(WORK, "damaged")
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    text = open(abut_lvs.REPORT).read() if os.path.isfile(abut_lvs.REPORT) else ""
    gone = damage.missing(d, "abut_lvs.txt")

    def x(name, fn, expect):  # fn builds the damaged copy itself, so that a damage that changes nothing fails the case
        damage.expect_fail(name, fn, expect=expect)

    x("input_abut_lvs_match_removed", lambda: check_match(gone), "missing")
    x("input_abut_lvs_match_truncated", lambda: check_match(damage.write(d, "trunc/abut_lvs.txt", damage.truncated(text))),
      "holds 0 lines")
    x("input_abut_lvs_match_word_changed",
      lambda: check_match(damage.write(d, "word/abut_lvs.txt", damage.word_changed(text, "lvs=", "match", "error"))),
      "lvs=error")
    x("input_abut_lvs_match_key_changed",
      lambda: check_match(damage.write(d, "key/abut_lvs.txt", damage.word_changed(text, "devices=", "devices", "dev"))),
      "does not parse.*devices")
    x("input_abut_lvs_orientations_removed", lambda: check_orientations(damage.missing(d, "ABUT_LVS.gds")), "missing")

    def cut_bytes():
        data = open(gds, "rb").read()
        path = os.path.join(d, "cut", "ABUT_LVS.gds")
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "wb") as fh:
            fh.write(data[:len(data) // 2])
        return path

    x("input_abut_lvs_orientations_truncated", lambda: check_orientations(cut_bytes()), "unreadable")
    x("input_abut_lvs_orientations_instance_deleted",
      lambda: check_orientations(without_instance(gds, os.path.join(d, "noinst.gds"), "NAND2_X1", "MY", 0)),
      r"missing \[\('NAND2_X1', 'MY', 0\)")
    x("input_abut_lvs_tap_pitch_removed", lambda: check_tap_pitch(damage.missing(d, "ABUT_LVS.gds")), "missing")
    x("input_abut_lvs_tap_pitch_truncated", lambda: check_tap_pitch(cut_bytes()), "unreadable")
    x("input_abut_lvs_tap_pitch_tap_deleted",
      lambda: check_tap_pitch(without_instance(gds, os.path.join(d, "notap.gds"), "TAP", inner=True)),
      "between TAP outer edges")
    x("input_abut_lvs_deterministic_removed", lambda: check_deterministic(gds, damage.missing(d, "ABUT_LVS.cdl"), g2, c2),
      "missing")
    cdl_text = open(cdl).read() if os.path.isfile(cdl) else ""
    x("input_abut_lvs_deterministic_word_changed",
      lambda: check_deterministic(gds, damage.write(d, "word/ABUT_LVS.cdl",
                                                    damage.word_changed(cdl_text, r"^X\w+ .*NAND2_X1$", "NAND2_X1",
                                                                        "NOR2_X1")), g2, c2),
      "CDL same: False")
    # The fault check on a damaged copy of one run (short): its database removed, truncated, its log
    # without the verdict line or with the verdict's word changed.
    if "short" not in runs:
        say(False, "input_abut_lvs_fault damaged cases", "the fault run 'short' did not finish, nothing to damage")
        return
    lvsdb, log, expect = runs["short"]
    log_text = open(log, errors="replace").read()
    db_text = open(lvsdb, errors="replace").read()
    x("input_abut_lvs_fault_lvsdb_removed",
      lambda: check_fault("short", damage.missing(d, "fault.lvsdb"), log, expect), "missing")
    x("input_abut_lvs_fault_log_removed",
      lambda: check_fault("short", lvsdb, damage.missing(d, "run.log"), expect), "missing")
    x("input_abut_lvs_fault_lvsdb_truncated",
      lambda: check_fault("short", damage.write(d, "trunc/fault.lvsdb", damage.truncated(db_text)), log, expect),
      "unreadable")
    x("input_abut_lvs_fault_verdict_deleted",
      lambda: check_fault("short", lvsdb, damage.write(d, "noverdict/run.log",
                                                       damage.lines_deleted(log_text, "Netlists don't match")), expect),
      "no verdict line")
    x("input_abut_lvs_fault_verdict_word_changed",
      lambda: check_fault("short", lvsdb, damage.write(d, "word/run.log",
                                                       damage.word_changed(log_text, "Netlists don't match", "don't",
                                                                           "do")), expect),
      "verdict line .* does not parse")
    # A kit LVS run that cannot end (its layout cut in half): abut_lvs.lvs raises, so no fault is caught.
    x("input_abut_lvs_fault_run_on_cut_layout",
      lambda: abut_lvs.lvs(cut_bytes(), cdl, "cut_layout", work=os.path.join(d, "runs")), "without a verdict|KitRunError|exit")
    # The fault check against make's run on the right netlist: it matched, so nothing is caught.
    x("input_abut_lvs_fault_unfaulted",
      lambda: check_fault("short", os.path.join(abut_lvs.WORK, "lvs", abut_lvs.TOP + ".lvsdb"),
                          os.path.join(abut_lvs.WORK, "lvs", "run.log"), expect), "matched the damaged copy")


def main():
    check_match(abut_lvs.REPORT)
    gds = os.path.join(abut_lvs.WORK, abut_lvs.TOP + ".gds")
    cdl = os.path.join(abut_lvs.WORK, abut_lvs.TOP + ".cdl")
    check_orientations(gds)
    check_tap_pitch(gds)
    # The rows rebuilt from the same cells must be the same bytes (make's run used every cell).
    os.makedirs(WORK, exist_ok=True)
    places, _, g2, c2 = abut_lvs.build(yk.cells(), WORK)
    check_deterministic(gds, cdl, g2, c2)
    runs = {}
    if os.path.isfile(gds) and os.path.isfile(cdl):
        shutil.rmtree(FAULT_WORK, ignore_errors=True)
        runs = run_faults(places, gds, cdl)
    else:
        say(False, "abut_lvs planted faults", f"{gds} or {cdl} missing (make writes them: scripts/abut_lvs.py)")
    damaged(gds, cdl, g2, c2, runs)


if __name__ == "__main__":
    main()
