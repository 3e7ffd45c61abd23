#!/usr/bin/env python3
"""Kit LVS on the abutment rows (scripts/abut_lvs.py, docs/abutment.md). Prints PASS/FAIL lines.

Reads build/reports/abut_lvs.txt (make writes it) and the rows' layout build/abut_lvs/ABUT_LVS.gds:
- abut_lvs_match: the kit's LVS (deep) matches the rows against the netlist written from the placement
  list, with the same flat device count (> 0) and top-level instance count on both sides.
- abut_lvs_orientations: row 0 holds every cell of cells/*.stick as R0 and as MY, row 1 (above it, sharing
  VDD) every cell as MX and as R180 (each instance's transformation is abut_array.placement's for its
  orientation at its boundary's lower-left).
- abut_lvs_tap_pitch: both rows start and end with a TAP; the outer edges of consecutive TAPs are at most
  tap_max_pitch_nm apart.
- abut_lvs_<fault>: each planted fault (two instances' cells swapped, two pins of an asymmetric cell
  swapped, a cell replaced, an input on VSS, a Metal1 short in the layout) is rejected by the kit's LVS.
- abut_lvs_deterministic: the layout and netlist rebuilt here equal make's, byte for byte.
"""
import filecmp
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import yarqkit as yk  # noqa: E402
import abut_lvs  # noqa: E402
from abut_array import placement  # noqa: E402

import klayout.db as kdb  # noqa: E402

say = yk.say
FAULTS = ("fault_swap_cells", "fault_swap_pins", "fault_replace", "fault_short", "fault_m1_short")
WORK = os.path.join(yk.BUILD, "test_abut_lvs")


def report():
    if not os.path.exists(abut_lvs.REPORT):
        return None
    return dict(kv.split("=", 1) for kv in open(abut_lvs.REPORT).read().split() if "=" in kv)


def placed(gds):
    """[(cell, orientation or None, row, x, y)] of the top cell's instances."""
    t = yk.tech()
    h = t["row_height_nm"]
    layout = kdb.Layout()
    layout.read(gds)
    bnd = layout.layer(*t["layers"]["prBoundary"])
    out = []
    for inst in layout.cell(abut_lvs.TOP).each_inst():
        c = inst.cell
        w = c.bbox_per_layer(bnd).width()
        b = c.bbox_per_layer(bnd).transformed(inst.trans)
        orient = next((o for o in ("R0", "MY", "MX", "R180")
                       if placement(o, b.left, b.bottom, w, h) == inst.trans), None)
        out.append((c.name, orient, b.bottom // h, b.left, b.bottom))
    return out


def main():
    r = report()
    if r is None:
        say(False, "abut_lvs_report", f"{abut_lvs.REPORT} missing (make writes it: scripts/abut_lvs.py)")
        return
    ld, sd = (r.get("devices", "-1/-1").split("/") + ["-1"])[:2]
    ls, ss = (r.get("subckts", "-1/-1").split("/") + ["-1"])[:2]
    say(r.get("lvs") == "match" and ld == sd and ld.isdigit() and int(ld) > 0 and ls == ss,
        "abut_lvs_match", f"lvs={r.get('lvs')} devices={r.get('devices')} subckts={r.get('subckts')} "
        f"instances={r.get('instances')} ({r.get('lvs_s')} s)")

    gds = os.path.join(abut_lvs.WORK, abut_lvs.TOP + ".gds")
    if not os.path.exists(gds):
        say(False, "abut_lvs_orientations", f"{gds} missing")
        return
    p = placed(gds)
    want = {(c, o, row) for c in yk.cells() for row, (_, orients) in enumerate(abut_lvs.ROWS) for o in orients}
    have = {(c, o, row) for c, o, row, _, _ in p}
    missing = sorted(want - have)
    stray = sorted((c, o, row) for c, o, row, _, _ in p if o not in dict(abut_lvs.ROWS).get(row == 1, ()))
    say(not missing and not stray, "abut_lvs_orientations",
        f"missing {missing[:4]}{'...' if len(missing) > 4 else ''} wrong row/orientation {stray[:4]}")

    t = yk.tech()
    tap_w = None
    worst, bad = 0, []
    for row in range(len(abut_lvs.ROWS)):
        items = sorted((x, c) for c, _, rr, x, _ in p if rr == row)
        taps = [x for x, c in items if c == "TAP"]
        if tap_w is None:
            lay = kdb.Layout()
            lay.read(os.path.join(yk.GDS_DIR, "TAP.gds"))
            tap_w = lay.cell("TAP").bbox_per_layer(lay.layer(*t["layers"]["prBoundary"])).width()
        if not items or items[0][1] != "TAP" or items[-1][1] != "TAP":
            bad.append(f"row {row} does not start and end with a TAP")
            continue
        worst = max([worst] + [b + tap_w - a for a, b in zip(taps, taps[1:])])
    say(not bad and worst <= t["tap_max_pitch_nm"], "abut_lvs_tap_pitch",
        "; ".join(bad) or f"worst {worst / 1000:.2f} um between TAP outer edges vs {t['tap_max_pitch_nm'] / 1000:.2f} um")

    for name in FAULTS:
        v = r.get(name, "absent")
        say(v.startswith("mismatch"), f"abut_lvs_{name}", f"kit LVS on the damaged copy: {v}")

    # The rows rebuilt from the same cells must be the same bytes (make's run used every cell).
    os.makedirs(WORK, exist_ok=True)
    _, _, g2, c2 = abut_lvs.build(yk.cells(), WORK)
    same = [filecmp.cmp(a, b, shallow=False) for a, b in
            ((gds, g2), (os.path.join(abut_lvs.WORK, abut_lvs.TOP + ".cdl"), c2))]
    say(all(same), "abut_lvs_deterministic", f"GDS same: {same[0]}, CDL same: {same[1]}")


if __name__ == "__main__":
    main()
