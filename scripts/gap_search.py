#!/usr/bin/env python3
"""Recipe author's aid: find the narrowest 'gap' placement that lets a recipe route.

  gap_search.py cells/CELL.stick [max_gaps]
Tries no gap, then one gap (every column, 60..480 nm), then two gaps; prints the best recipe lines."""
import itertools
import os
import subprocess
import sys
import tempfile

import klayout.db as kdb

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import yarqkit as yk  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GEN = os.path.join(ROOT, "build/gen/yarqgen")


def attempt(lines, gaps, tmp):
    out, k = [], 0
    for line in lines:
        w = line.split()
        if w and w[0] == "gap":
            continue
        if w and w[0] in ("d", "g"):
            k += 1
            if k in gaps:
                out.append(f"gap {gaps[k]}\n")
        out.append(line)
    path = os.path.join(tmp, "try.stick")
    open(path, "w").writelines(out)
    r = subprocess.run([GEN, "--tech", os.path.join(ROOT, "tech/yarq.tech"), "--outdir", tmp, path],
                       capture_output=True)
    if r.returncode:
        return None
    name = [l.split()[1] for l in out if l.startswith("cell ")][0]
    layout = kdb.Layout()
    layout.read(os.path.join(tmp, name + ".gds"))
    return layout.top_cell().bbox_per_layer(layout.find_layer(*yk.tech()["layers"]["prBoundary"])).width()


def main(path, max_gaps=2):
    lines = open(path).readlines()
    ncols = sum(1 for l in lines if l.split()[:1] in (["d"], ["g"]))
    sizes = [60, 120, 180, 240, 300, 360, 480]
    best = None
    with tempfile.TemporaryDirectory() as tmp:
        for n in range(0, max_gaps + 1):
            for cols in itertools.combinations(range(2, ncols + 1), n):
                for sz in itertools.product(sizes, repeat=n):
                    gaps = dict(zip(cols, sz))
                    w = attempt(lines, gaps, tmp)
                    if w and (best is None or (w, sum(sz)) < best[:2]):
                        best = (w, sum(sz), gaps)
            if best:
                break
    if not best:
        sys.exit(f"{path}: no placement of up to {max_gaps} gaps routes")
    print(f"width {best[0]} nm with gaps {best[2]} (column index: gap size)")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3) or not sys.argv[-1].isdigit() and len(sys.argv) == 3:
        sys.exit(__doc__)
    if not os.path.isfile(sys.argv[1]):
        sys.exit(f"gap_search: {sys.argv[1]}: no such recipe")
    main(sys.argv[1], int(sys.argv[2]) if len(sys.argv) > 2 else 2)
