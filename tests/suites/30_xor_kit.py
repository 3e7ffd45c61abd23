#!/usr/bin/env python3
"""No cell of ours equals a kit cell (XOR of Activ, GatPoly, Metal1). The check is proved on a kit cell
copied under another name: it must be reported equal."""
import os
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "scripts"))
import xor_kit  # noqa: E402
import yarqkit as yk  # noqa: E402

import klayout.db as kdb  # noqa: E402

paths = [os.path.join(yk.GDS_DIR, c + ".gds") for c in yk.cells()]
lines = xor_kit.main(paths)
os.makedirs(os.path.join(yk.BUILD, "reports"), exist_ok=True)
with open(os.path.join(yk.BUILD, "reports", "xor_kit.txt"), "w") as f:
    f.write("\n".join(lines) + "\n")
for line in lines:
    yk.say("equal=-" in line, f"XOR vs kit: {line.split()[0]} equals no kit cell", line)

# Planted: the kit's inv_1 under our name must be found equal to sg13g2_inv_1.
with tempfile.TemporaryDirectory() as tmp:
    kit = kdb.Layout()
    kit.read(yk.KIT_GDS)
    src = kit.cell("sg13g2_inv_1")
    copy = kdb.Layout()
    copy.dbu = kit.dbu
    c = copy.create_cell("INV_COPY")
    c.copy_tree(src)
    path = os.path.join(tmp, "INV_COPY.gds")
    copy.write(path)
    line = xor_kit.main([path])[0]
    yk.say("sg13g2_inv_1" in line.split()[1], "XOR check catches a renamed kit cell", line)
