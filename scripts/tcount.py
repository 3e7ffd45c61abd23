#!/usr/bin/env python3
"""Transistor counts recomputed from the extracted netlists (kit LVS extraction of TAP|cell|TAP, which has
no devices in the TAPs) and from the hand-written CDL, against the paper's figures for the wide ANDs.
Prints a markdown table; exits 1 if any extracted count differs from the CDL or from the paper."""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import yarqkit as yk  # noqa: E402

PAPER = {"AND8_X1": 30, "NAND8_X1": 28, "AND5_X1": 14, "AND4_X1": 12, "AND3_X1": 8}


def count_cdl(cell):
    n = 0
    for line in open(os.path.join(yk.ROOT, "cells", cell + ".cdl")):
        if re.match(r"^M\S*\s", line):
            ng = re.search(r"\bng=(\d+)", line)
            n += int(ng.group(1)) if ng else 1
    return n


def count_extracted(cell):
    path = os.path.join(yk.BUILD, "check", cell, "lvs", f"T_{cell}_extracted.cir")
    if not os.path.exists(path):
        return None
    text = open(path).read().replace("\n+", " ")
    n = 0
    for line in text.splitlines():
        if re.match(r"^M\S*\s", line):
            # KLayout merges parallel fingers into one device with the summed width; count gate stripes
            w = float(re.search(r"\bW=([\d.]+)u", line).group(1))
            unit = 1.12 if "pmos" in line else 0.74
            n += max(1, round(w / unit))
    return n


def main():
    rows = ["| cell | paper | CDL | extracted |", "|---|---|---|---|"]
    bad = []
    for cell in yk.cells():
        if yk.recipe_kind(cell) != "logic":
            continue
        cdl, ext = count_cdl(cell), count_extracted(cell)
        paper = PAPER.get(cell)
        rows.append(f"| {cell} | {paper if paper else '-'} | {cdl} | {ext if ext is not None else 'missing'} |")
        if ext is None or ext != cdl or (paper and ext != paper):
            bad.append(cell)
    print("\n".join(rows))
    if bad:
        print("mismatch: " + " ".join(bad))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
