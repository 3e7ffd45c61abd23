#!/usr/bin/env python3
"""lib/yarq.cdl: the cell schematics cells/*.cdl (written apart from the layout), concatenated in cell order.

  cdl.py OUT.cdl
"""
import os
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "char"))
import cellinfo as ci  # noqa: E402


def main(out, cells):
    parts = ["* Yarq standard cells: hand-written schematics (cells/*.cdl), concatenated by views/cdl.py.\n"]
    for c in cells:
        try:
            ci.load(c)  # checks that the .SUBCKT and its pins exist
        except ci.CellError as e:
            sys.exit(f"cdl: {e}")
        parts.append("\n" + open(os.path.join(ROOT, "cells", c + ".cdl")).read().rstrip() + "\n")
    d = os.path.dirname(os.path.abspath(out))
    os.makedirs(d, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=d, suffix=".tmp")
    with os.fdopen(fd, "w") as f:
        f.write("".join(parts))
    os.chmod(tmp, 0o644)
    os.replace(tmp, out)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2:] or ci.all_cells())
