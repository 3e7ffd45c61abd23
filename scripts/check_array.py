#!/usr/bin/env python3
"""Kit DRC on the abutment array: two rows (the second mirrored, sharing VDD), every ordered pair
of logic cells abutting once, TAPs at both ends and every 8 cells. Writes build/reports/array.txt."""
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import assemble  # noqa: E402
import yarqkit as yk  # noqa: E402

import klayout.db as kdb  # noqa: E402


def main(cells):
    work = os.path.join(yk.BUILD, "check", "ARRAY")
    os.makedirs(work, exist_ok=True)
    assemble.GDS_DIR = yk.GDS_DIR
    gds = os.path.join(work, "ARRAY.gds")
    assemble.array(gds, cells)
    layout = kdb.Layout()
    layout.read(gds)
    top = layout.cell("ARRAY")
    insts = top.child_instances()
    t0 = time.time()
    counts = yk.run_drc(gds, "ARRAY", os.path.join(work, "drc"))
    dt = time.time() - t0
    bb = top.bbox()
    rules = " ".join(f"{k}:{v}" for k, v in sorted(counts.items()))
    line = (f"ARRAY drc={sum(counts.values())} {rules} instances={insts} "
            f"size_um={bb.width() / 1000:.2f}x{bb.height() / 1000:.2f} drc_s={dt:.1f}").replace("  ", " ")
    os.makedirs(os.path.join(yk.BUILD, "reports"), exist_ok=True)
    with open(os.path.join(yk.BUILD, "reports", "array.txt"), "w") as f:
        f.write(line + "\n")
    print(line)


if __name__ == "__main__":
    main(sys.argv[1:])
