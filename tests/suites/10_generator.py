#!/usr/bin/env python3
"""Generator tests: real8 encoding, GDS read back by KLayout equals what was drawn, bad input stops cleanly."""
import glob
import os
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "scripts"))
import yarqkit as yk  # noqa: E402

import klayout.db as kdb  # noqa: E402

GEN = os.path.join(yk.BUILD, "gen", "yarqgen")
TECH = os.path.join(yk.ROOT, "tech", "yarq.tech")

r = subprocess.run([os.path.join(yk.BUILD, "gen", "gds_real8_test")], capture_output=True, text=True)
yk.say(r.returncode == 0, "gds real8 encoding", r.stdout.strip())

# Read-back: every box and text the generator drew is in the GDS KLayout reads, and nothing else.
# `make` runs the generator with --dump, so its shape list lies beside each build/gds/<CELL>.gds (the
# same run; regenerating here cost minutes a cell for the routed ones).
with tempfile.TemporaryDirectory() as tmp:
    for cell in yk.cells():
        dump = os.path.join(yk.GDS_DIR, cell + ".shapes")
        if not os.path.exists(dump) or os.path.getmtime(dump) < os.path.getmtime(os.path.join(yk.GDS_DIR, cell + ".gds")) - 60:
            yk.say(False, f"read-back {cell}", f"{dump} missing or older than its GDS (run make)")
            continue
        drawn = sorted(open(dump).read().split("\n")[:-1])
        layout = kdb.Layout()
        layout.read(os.path.join(yk.GDS_DIR, cell + ".gds"))
        top = layout.top_cells()
        got = []
        for li in layout.layer_indexes():
            info = layout.get_info(li)
            for s in top[0].shapes(li).each():
                if s.is_text():
                    t = s.text
                    got.append(f"{info.layer}/{info.datatype} text {t.string} {t.x} {t.y}")
                else:
                    b = s.bbox()
                    ok_box = s.is_box() or (s.is_polygon() and s.polygon.is_box())
                    got.append(f"{info.layer}/{info.datatype} {b.left} {b.bottom} {b.right} {b.top}"
                               + ("" if ok_box else " NOT-A-BOX"))
        got.sort()
        same = len(top) == 1 and top[0].name == cell and got == drawn and abs(layout.dbu - 0.001) < 1e-12
        yk.say(same, f"read-back {cell}", f"{len(drawn)} drawn vs {len(got)} read, top={[c.name for c in top]}")

    # Bad input: exit 1, one line naming the file, no GDS left behind.
    for case in sorted(glob.glob(os.path.join(yk.ROOT, "tests/cases/bad/*.stick"))):
        out = os.path.join(tmp, "bad")
        os.makedirs(out, exist_ok=True)
        r = subprocess.run([GEN, "--tech", TECH, "--outdir", out, case], capture_output=True, text=True)
        lines = r.stderr.strip().splitlines()
        rel = os.path.relpath(case, yk.ROOT)
        clean = r.returncode == 1 and len(lines) == 1 and os.path.basename(case) in lines[0] and not os.listdir(out)
        yk.say(clean, f"bad input {rel}", f"rc={r.returncode} stderr={lines} files={os.listdir(out)}")
    # A missing tech file is bad input too.
    r = subprocess.run([GEN, "--tech", os.path.join(tmp, "none.tech"), "--outdir", tmp,
                        os.path.join(yk.ROOT, "cells", "INV_X1.stick")], capture_output=True, text=True)
    yk.say(r.returncode == 1 and "none.tech" in r.stderr, "bad input: missing tech file", r.stderr.strip())
