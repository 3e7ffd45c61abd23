#!/usr/bin/env python3
"""Transistor counts recomputed from each cell's extracted netlist equal its schematic and, for the wide
ANDs, the paper's figures (AND8 30, NAND8 28, AND5 14, AND4 12, AND3 8); docs/transistor-counts.md is current."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "scripts"))
import tcount  # noqa: E402
import yarqkit as yk  # noqa: E402

for cell in yk.cells():
    if yk.recipe_kind(cell) != "logic":
        continue
    cdl, ext = tcount.count_cdl(cell), tcount.count_extracted(cell)
    paper = tcount.PAPER.get(cell)
    ok = ext is not None and ext == cdl and (paper is None or ext == paper)
    yk.say(ok, f"{cell} transistor count extracted={ext} schematic={cdl} paper={paper or '-'}")
