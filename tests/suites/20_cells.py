#!/usr/bin/env python3
"""Every cell: kit DRC zero errors between TAPs, LVS match (or the structural check for TAP/FILL),
(the all-pairs abutment array: 26_abut.py). Reads the reports `make` wrote this run (build/reports)."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "scripts"))
import yarqkit as yk  # noqa: E402


def fields(path):
    words = open(path).read().split()
    return words[0], dict(w.split("=", 1) for w in words[1:] if "=" in w), words


for cell in yk.cells():
    rep = os.path.join(yk.BUILD, "reports", "cells", cell + ".txt")
    gds = os.path.join(yk.GDS_DIR, cell + ".gds")
    if not os.path.exists(rep) or os.path.getmtime(rep) < os.path.getmtime(gds):
        yk.say(False, f"{cell} kit DRC", "no fresh report; run make")
        continue
    name, f, words = fields(rep)
    yk.say(f.get("drc") == "0", f"{cell} kit DRC TAP|cell|TAP zero errors", " ".join(words[1:]))
    want = "match" if yk.recipe_kind(cell) == "logic" else "structural-ok"
    yk.say(f.get("lvs") == want, f"{cell} LVS {want}", f.get("lvs", "missing"))

# The abutment array (every pair, every orientation, across both rails): tests/suites/26_abut.py.
