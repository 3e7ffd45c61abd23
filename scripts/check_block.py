#!/usr/bin/env python3
"""Kit DRC (run_drc.py --no_density) and kit LVS (run_lvs.py) on one routed block.

  check_block.py BLOCK      (reads build/flow/BLOCK/final.gds and final.cdl)
LVS compares the GDS with the netlist OpenROAD wrote (write_cdl -include_fillers) followed by our
cells' schematics (lib/yarq.cdl, written apart from the layout, not derived from it). Writes
build/reports/blocks/BLOCK.txt: 'BLOCK drc=<n> lvs=<match|mismatch> drc_s=.. lvs_s=.. <rule:count..>'.
A kit run that does not end with a verdict (yarqkit.KitRunError) gives drc=failed or lvs=failed and
'error: <why>' (the run folder and what is missing) at the end of the line; the line is written, dated
1970 (so that the next make runs the step again), and the script exits 1 with it."""
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import yarqkit as yk  # noqa: E402

ROOT = os.path.dirname(HERE)


def joined(text):
    """CDL lines with '+' continuations joined."""
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln)
    return out


def body_pins(text):
    """Our cells are tapless: in a hierarchical extraction each cell's NWell and substrate are pins of
    the cell, reached through the abutting TAP. Give every cell whose devices sit on the rails' bodies
    two body pins (VNW, VPW) and move the device bulks onto them; returns (text, {cell}).
    The cells' devices, sizes and other nets are untouched."""
    out, bodied, cell, lines = [], set(), None, joined(text)
    for ln in lines:
        w = ln.split()
        if w and w[0].upper() == ".SUBCKT":
            cell, body = w[1], []
            out.append(None)            # header filled at .ENDS, once we know whether it has devices
            head_at, head = len(out) - 1, ln
            continue
        if cell and w and w[0][0] in "Mm" and len(w) > 5:
            bulk = {"sg13_lv_nmos": "VPW", "sg13_lv_pmos": "VNW"}.get(w[5])
            if bulk:
                w[4] = bulk
                body.append(bulk)
                ln = " ".join(w)
        if cell and w and w[0].upper() == ".ENDS":
            out[head_at] = head + (" VNW VPW" if body else "")
            if body:
                bodied.add(cell)
            cell = None
        out.append(ln)
    return "\n".join(out) + "\n", bodied


def tie_bodies(text, bodied):
    """Instances of body-pinned cells get VDD (NWell) and VSS (substrate) on the two new pins."""
    out = []
    for ln in joined(text):
        w = ln.split()
        if w and w[0][0] in "Xx" and w[-1] in bodied:
            ln = " ".join(w[:-1] + ["VDD", "VSS", w[-1]])
        out.append(ln)
    return "\n".join(out) + "\n"


def main(block):
    work = os.path.join(ROOT, "build", "flow", block)
    gds, cdl = os.path.join(work, "final.gds"), os.path.join(work, "final.cdl")
    for p in (gds, cdl):
        if not os.path.exists(p):
            sys.exit(f"check_block: {p}: missing (run make blocks)")
    full = os.path.join(work, "lvs_netlist.cdl")
    cells_cdl, bodied = body_pins(open(os.path.join(ROOT, "lib", "yarq.cdl")).read())
    with open(full, "w") as out:
        out.write(tie_bodies(open(cdl).read(), bodied) + "\n" + cells_cdl)
    errors = []
    t0 = time.time()
    try:
        counts = yk.run_drc(gds, block, os.path.join(work, "drc"))
        drc = str(sum(counts.values()))
    except yk.KitRunError as e:
        counts, drc = {}, "failed"
        errors.append(str(e))
    t1 = time.time()
    try:
        ok, _ = yk.run_lvs(gds, full, block, os.path.join(work, "lvs"), deep=True)
        lvs = "match" if ok else "mismatch"
    except yk.KitRunError as e:
        lvs = "failed"
        errors.append(str(e))
    t2 = time.time()
    rules = " ".join(f"{r}:{c}" for r, c in sorted(counts.items()))
    line = f"{block} drc={drc} lvs={lvs} drc_s={t1 - t0:.0f} lvs_s={t2 - t1:.0f} {rules}".rstrip()
    if errors:
        line += " error: " + "; ".join(errors)
    out = os.path.join(ROOT, "build", "reports", "blocks", block + ".txt")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out + ".tmp", "w") as f:
        f.write(line + "\n")
    os.replace(out + ".tmp", out)
    print(line)
    if errors:
        os.utime(out, (0, 0))  # dated 1970: the next make runs the step again
        sys.exit(f"check_block: {block}: " + "; ".join(errors))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
