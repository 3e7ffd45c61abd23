#!/usr/bin/env python3
"""Which arcs moved between two Liberty files of the same library, and by how much.

  lib_diff.py OLD.lib NEW.lib [PERCENT]      (default 5)

For every timing and internal_power table present in both, the largest relative change over its points
(|new - old| / |old|; points where both are below 1e-4 are skipped) and where it is. Prints one line per
(cell, arc, table) above PERCENT, then max_capacitance changes.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "char"))
import libparse as LP  # noqa: E402

KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def tables(lib):
    out, caps = {}, {}
    for c in lib.sub("cell"):
        for p in c.sub("pin"):
            if "max_capacitance" in p.attrs:
                caps[(c.args[0], p.args[0])] = float(p.attrs["max_capacitance"])
            for kind in ("timing", "internal_power"):
                for t in p.sub(kind):
                    for k in KEYS:
                        for g in t.sub(k):
                            out[(c.args[0], f"{t.attrs.get('related_pin')}->{p.args[0]}", k)] = LP.table(g)
    return out, caps


def main(old, new, pct=5.0):
    a, ca = tables(LP.parse(open(old).read()))
    b, cb = tables(LP.parse(open(new).read()))
    moved = []
    for key in sorted(set(a) & set(b)):
        worst = (0.0, None)
        for i, (ra, rb) in enumerate(zip(a[key], b[key])):
            for j, (x, y) in enumerate(zip(ra, rb)):
                if max(abs(x), abs(y)) < 1e-4:
                    continue
                d = abs(y - x) / max(abs(x), 1e-12)
                if d > worst[0]:
                    worst = (d, (i, j, x, y))
        if worst[0] * 100 > pct:
            moved.append((key, worst))
    for (cell, arc, k), (d, (i, j, x, y)) in moved:
        print(f"{cell:11s} {arc:9s} {k:16s} max {d * 100:6.1f} % at [{i}][{j}]: {x:g} -> {y:g}")
    print(f"{len(moved)} of {len(set(a) & set(b))} tables moved more than {pct:g} %")
    for key in sorted(set(ca) | set(cb)):
        if ca.get(key) != cb.get(key):
            print(f"max_capacitance {key[0]}.{key[1]}: {ca.get(key)} -> {cb.get(key)}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], float(sys.argv[3]) if len(sys.argv) > 3 else 5.0)
