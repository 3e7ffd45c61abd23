#!/usr/bin/env python3
"""Merge every build/gds/<CELL>.gds into one GDS for the flow's final merge.

  merge_cells.py OUT.gds CELL...
Writes to a temporary file and renames, so a failed run leaves no partial library."""
import os
import sys

import klayout.db as kdb


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: merge_cells.py OUT.gds CELL...")
    out, cells = sys.argv[1], sys.argv[2:]
    lib = kdb.Layout()
    lib.dbu = 0.001
    for cell in cells:
        src = os.path.join("build", "gds", cell + ".gds")
        if not os.path.exists(src):
            sys.exit(f"{src}: missing (run make cells)")
        one = kdb.Layout()
        one.read(src)
        top = one.cell(cell)
        if top is None:
            sys.exit(f"{src}: no cell named {cell}")
        lib.create_cell(cell).copy_tree(top)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    tmp = out + ".tmp.gds"
    lib.write(tmp)
    os.replace(tmp, out)


if __name__ == "__main__":
    main()
