#!/usr/bin/env python3
"""Markdown table for the README: each logic cell's max_capacitance per output, read from the committed
slow-corner Liberty (where it comes from: char/liberty.py max_loads), with the number of INV_X1 inputs
(typical pin capacitance) that load makes. tests/suites/35_readme.py holds the README to it."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import yarqkit as yk  # noqa: E402
sys.path.insert(0, os.path.join(yk.ROOT, "char"))
import libparse as LP  # noqa: E402
import liberty as LIB  # noqa: E402

SLOW = os.path.join(yk.ROOT, "lib", f"yarq_{LIB.LIMIT_CORNER}.lib")
TYP = os.path.join(yk.ROOT, "lib", "yarq_typ_1p20V_25C.lib")


def table():
    slow, typ = LP.parse(open(SLOW).read()), LP.parse(open(TYP).read())
    inv = float(typ.sub("cell", "INV_X1")[0].sub("pin", "A")[0].attrs["capacitance"])
    rows = ["| cell | output: max_capacitance pF (INV_X1 inputs) |", "|---|---|"]
    for c in slow.sub("cell"):
        outs = [p for p in c.sub("pin") if "max_capacitance" in p.attrs]
        if outs:
            rows.append(f"| {c.args[0]} | " + ", ".join(
                f"{p.args[0]}: {p.attrs['max_capacitance']} ({float(p.attrs['max_capacitance']) / inv:.0f})"
                for p in outs) + " |")
    return "\n".join(rows)


if __name__ == "__main__":
    print(table())
