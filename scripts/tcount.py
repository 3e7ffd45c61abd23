#!/usr/bin/env python3
"""Transistor counts recomputed from the extracted netlists (kit LVS extraction of TAP|cell|TAP, which has
no devices in the TAPs) and from the CDL schematic (written apart from the layout), against the paper's figures for the wide ANDs.

    tcount.py            prints the markdown table of docs/transistor-counts.md; exits 1 when a count
                         cannot be made or an extracted count differs from the CDL or from the paper

KLayout merges parallel fingers into one device with their summed width; an extracted device counts as
its width over the finger width of its type (the recipe's `run wn= wp=` widths, cells/<cell>.stick) that
divides it. A device line it cannot read (no model of ours, no W=, a width no run width divides, or two
run widths that give different counts), a missing netlist and a netlist without devices are errors that
name the file: never a count."""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import yarqkit as yk  # noqa: E402

# The paper's transistor counts of the decomposed wide ANDs.
PAPER = {"AND8_X1": 30, "NAND8_X1": 28, "AND5_X1": 14, "AND4_X1": 12, "AND3_X1": 8}
MODEL = re.compile(r"\bsg13_lv_(nmos|pmos)\b")


class CountError(Exception):
    pass


def rel(p):
    return os.path.relpath(p, yk.ROOT)


def cdl_path(cell):
    return os.path.join(yk.ROOT, "cells", cell + ".cdl")


def extracted_path(cell):
    return os.path.join(yk.BUILD, "check", cell, "lvs", f"T_{cell}_extracted.cir")


def stick_path(cell):
    return os.path.join(yk.ROOT, "cells", cell + ".stick")


def _read(path, what):
    if not os.path.isfile(path):
        raise CountError(f"{rel(path)} missing ({what})")
    with open(path) as f:
        return f.read()


def _devices(text):
    """Device statements (M...) with their '+' continuation lines joined."""
    return [ln for ln in text.replace("\n+", " ").splitlines() if re.match(r"^M\S*\s", ln)]


def count_cdl(cell, path=None):
    """Transistors of the CDL schematic (written apart from the layout): ng x m of each device."""
    path = path or cdl_path(cell)
    n = 0
    devs = _devices(_read(path, "the cell's CDL schematic"))
    for line in devs:
        ng, m = re.search(r"\bng=(\d+)(?:\s|$)", line), re.search(r"\bm=(\d+)(?:\s|$)", line)
        if not MODEL.search(line) or not ng or not m:
            raise CountError(f"{rel(path)}: unreadable device line (model sg13_lv_nmos/pmos, ng=, m=): {line[:100]}")
        n += int(ng.group(1)) * int(m.group(1))
    if not devs:
        raise CountError(f"{rel(path)}: no device")
    return n


def run_widths(cell, path=None):
    """{'nmos': {nm}, 'pmos': {nm}}: the finger widths of the cell's recipe (its `run wn= wp=` lines)."""
    path = path or stick_path(cell)
    out = {"nmos": set(), "pmos": set()}
    for line in _read(path, "the cell's recipe").splitlines():
        w = line.split("#")[0].split()
        if w and w[0] == "run":
            kv = dict(x.split("=", 1) for x in w[1:] if "=" in x)
            try:
                out["nmos"].add(int(kv["wn"]))
                out["pmos"].add(int(kv["wp"]))
            except (KeyError, ValueError):
                raise CountError(f"{rel(path)}: unreadable run line: {line.strip()}")
    if not out["nmos"] or not out["pmos"]:
        raise CountError(f"{rel(path)}: no run line (wn=, wp=)")
    return out


def count_extracted(cell, path=None, widths=None):
    """Transistors of the kit LVS extraction: each device's width over its finger width."""
    path = path or extracted_path(cell)
    widths = widths or run_widths(cell)
    n = 0
    devs = _devices(_read(path, "make runs the kit LVS"))
    for line in devs:
        model, w = MODEL.search(line), re.search(r"\bW=(\d+(?:\.\d+)?)u(?:\s|$)", line)
        if not model or not w:
            raise CountError(f"{rel(path)}: unreadable device line (model sg13_lv_nmos/pmos, W=..u): {line[:100]}")
        w_nm = round(float(w.group(1)) * 1000)
        counts = {w_nm // f for f in widths[model.group(1)] if w_nm % f == 0}
        if len(counts) != 1:
            raise CountError(f"{rel(path)}: {model.group(1)} W={w.group(1)}u is no whole number of the recipe's "
                             f"finger widths {sorted(widths[model.group(1)])} nm" if not counts else
                             f"{rel(path)}: {model.group(1)} W={w.group(1)}u gives {sorted(counts)} fingers")
        n += counts.pop()
    if not devs:
        raise CountError(f"{rel(path)}: no device")
    return n


def logic_cells():
    return [c for c in yk.cells() if yk.recipe_kind(c) == "logic"]


def counts(cell, cdl=None, extracted=None, stick=None):
    """(cdl, extracted, paper or None, [problems]) of one cell; a count that cannot be made is None with
    its problem."""
    bad, got = [], {}
    for key, fn in (("cdl", lambda: count_cdl(cell, cdl)),
                    ("ext", lambda: count_extracted(cell, extracted, run_widths(cell, stick)))):
        try:
            got[key] = fn()
        except CountError as e:
            got[key] = None
            bad.append(str(e))
    paper = PAPER.get(cell)
    if got["cdl"] is not None and got["ext"] is not None and got["ext"] != got["cdl"]:
        bad.append(f"extracted {got['ext']} differs from the schematic's {got['cdl']}")
    if paper is not None and got["ext"] is not None and got["ext"] != paper:
        bad.append(f"extracted {got['ext']} differs from the paper's {paper}")
    return got["cdl"], got["ext"], paper, bad


def table():
    """(markdown table of every logic cell, {cell: [problems]})."""
    rows = ["| cell | paper | CDL | extracted |", "|---|---|---|---|"]
    bad = {}
    for cell in logic_cells():
        cdl, ext, paper, why = counts(cell)
        rows.append(f"| {cell} | {paper if paper else '-'} | {cdl if cdl is not None else 'error'} | "
                    f"{ext if ext is not None else 'error'} |")
        if why:
            bad[cell] = why
    return "\n".join(rows), bad


def main():
    text, bad = table()
    print(text)
    for cell, why in bad.items():
        print(f"{cell}: " + "; ".join(why), file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
