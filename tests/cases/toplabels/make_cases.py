#!/usr/bin/env python3
"""Builds the toplabels deck's case layouts from their recipes (tests/cases/toplabels/<rule>_<ok|bad>[_what].txt).

  make_cases.py OUT_DIR [CASE.txt ...]     (default: every *.txt beside this script)

A recipe is lines of
  ports NAME[:LAYER] ...            the port list given to the deck (-rd ports)
  pin LAYER x1 y1 x2 y2             a top-level pin rectangle (um): drawn on LAYER's drawing and pin purposes
  label LAYER TEXT x y              a top-level text on LAYER's text purpose (NAME LAYER/PIN)
  # ...                             comment
Layer numbers come from the kit platform's sg13g2.map (ORFS), the same file the deck reads.
Writes OUT_DIR/<case>.gds (top cell TOPL) and returns/prints the port list per case."""
import glob
import os
import sys

import klayout.db as kdb

HERE = os.path.dirname(os.path.abspath(__file__))
MAP = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "ihp-sg13g2", "sg13g2.map")
TOP = "TOPL"


def read_map(path=MAP):
    """{layer: {'drw': (l, d), 'pin': (l, d), 'text': (l, d)}} from the ORFS/kit layer map."""
    out = {}
    for ln in open(path):
        w = ln.split("#")[0].split()
        if len(w) != 4 or not (w[2].isdigit() and w[3].isdigit()):
            continue
        ld, kinds = (int(w[2]), int(w[3])), w[1].split(",")
        if w[0] == "NAME" and w[1].endswith("/PIN"):
            out.setdefault(w[1][:-4], {})["text"] = ld
        elif "NET" in kinds:
            out.setdefault(w[0], {})["drw"] = ld
        elif "PIN" in kinds and "LEFPIN" in kinds:
            out.setdefault(w[0], {})["pin"] = ld
    return out


def build(recipe, out_gds, lmap=None):
    """Writes the recipe's layout; returns its port tokens (list of 'NAME[:LAYER]')."""
    lmap = lmap or read_map()
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(TOP)
    ports = None

    def layer(name, kind):
        if name not in lmap or kind not in lmap[name]:
            raise RuntimeError(f"{recipe}: layer {name} has no {kind} purpose in {MAP}")
        return ly.layer(*lmap[name][kind])

    def um(v):
        return int(round(float(v) * 1000))

    for n, ln in enumerate(open(recipe), 1):
        w = ln.split("#")[0].split()
        if not w:
            continue
        if w[0] == "ports":
            ports = w[1:]
        elif w[0] == "pin" and len(w) == 6:
            box = kdb.Box(*(um(v) for v in w[2:6]))
            top.shapes(layer(w[1], "drw")).insert(box)
            top.shapes(layer(w[1], "pin")).insert(box)
        elif w[0] == "label" and len(w) == 5:
            top.shapes(layer(w[1], "text")).insert(kdb.Text(w[2], kdb.Trans(um(w[3]), um(w[4]))))
        else:
            raise RuntimeError(f"{recipe}:{n}: cannot read '{ln.strip()}'")
    if ports is None:
        raise RuntimeError(f"{recipe}: no 'ports' line")
    os.makedirs(os.path.dirname(out_gds) or ".", exist_ok=True)
    ly.write(out_gds)
    return ports


def main(out_dir, recipes):
    lmap = read_map()
    for r in recipes or sorted(glob.glob(os.path.join(HERE, "*.txt"))):
        base = os.path.splitext(os.path.basename(r))[0]
        ports = build(r, os.path.join(out_dir, base + ".gds"), lmap)
        print(base, " ".join(ports))


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2:])
