#!/usr/bin/env python3
"""Logic cells and port buffers of a routed block's netlist, with their area from the cells' LEF.

    block_cells.py NETLIST.v LEF [LEF ...] [--name NAME] [--cdl CDL ...] [--kinds]

One line:
  NAME netlist logic_cells=N logic_um2=A port_buffers=N port_buffer_cell=CELL port_buffer_um2=A
       [logic_transistors=N]
and with --kinds a second line, the logic instances of each cell:
  NAME kinds CELL=N CELL=N ...
logic_transistors (with --cdl): the devices of the logic instances' subcircuits in the CDL files, each
M line counted m x ng times (a two-finger device is two transistors).
Port buffers are the instances OpenROAD-flow-scripts puts on the ports (named inputN / outputN); the other
instances of the netlist are the logic (a flow's final.v holds no tap, filler or decap cell). Areas from
the LEF SIZE of each instance's cell, in um2 with one decimal (as scripts/block_timing.py writes them).
NAME defaults to the netlist's folder name. A missing file or a cell without a LEF SIZE fails with one
line naming it (exit 2). mk/kitblocks.mk writes it into flow/kit/blocks_kit.txt for the kit's blocks;
scripts/figures.py calls counts() on our routed blocks.
"""
import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import block_spice  # noqa: E402  (its Verilog reader)
import yarqkit as yk  # noqa: E402

PORT_BUFFER = re.compile(r"^(input|output)\d+$")


def fail(msg):
    print("block_cells: " + msg)
    sys.exit(2)


def lef_areas(paths):
    """{macro: area um2} from the LEF SIZE lines."""
    return {k: w * h for k, (w, h) in yk.lef_sizes(paths).items()}


def cdl_devices(paths):
    """{subckt: transistors} from CDL files: M lines, each m x ng."""
    out, cur = {}, None
    for p in paths:
        for line in open(p):
            w = line.split()
            if not w:
                continue
            if w[0].upper() == ".SUBCKT":
                cur = w[1]
                out[cur] = 0
            elif w[0].upper() == ".ENDS":
                cur = None
            elif cur and w[0][:1].upper() == "M":
                kv = dict(x.lower().split("=", 1) for x in w if "=" in x)
                out[cur] += int(float(kv.get("m", 1))) * int(float(kv.get("ng", 1)))
    return out


def counts(netlist, lefs, cdls=()):
    """{'logic_cells', 'logic_um2', 'port_buffers', 'port_buffer_cell', 'port_buffer_um2', 'kinds'} and,
    with cdls, 'logic_transistors': kinds = {cell: instances} of the logic. Raises KeyError naming a cell
    without a LEF SIZE (or, with cdls, without a subcircuit)."""
    sizes = lef_areas(lefs)
    devices = cdl_devices(cdls) if cdls else None
    _, insts = block_spice.read_verilog(netlist)
    out = {"logic_cells": 0, "logic_um2": 0.0, "port_buffers": 0, "port_buffer_um2": 0.0, "kinds": {}}
    bufs = set()
    for name, cell, _ in insts:
        if cell not in sizes:
            raise KeyError(cell)
        if PORT_BUFFER.match(name):
            out["port_buffers"] += 1
            out["port_buffer_um2"] += sizes[cell]
            bufs.add(cell)
        else:
            out["logic_cells"] += 1
            out["logic_um2"] += sizes[cell]
            out["kinds"][cell] = out["kinds"].get(cell, 0) + 1
    out["port_buffer_cell"] = "/".join(sorted(bufs)) or "-"
    if devices is not None:
        out["logic_transistors"] = sum(devices[c] * n for c, n in out["kinds"].items())
    return out


def line(name, c):
    return ("%s netlist logic_cells=%d logic_um2=%.1f port_buffers=%d port_buffer_cell=%s port_buffer_um2=%.1f"
            % (name, c["logic_cells"], c["logic_um2"], c["port_buffers"], c["port_buffer_cell"], c["port_buffer_um2"])
            + (" logic_transistors=%d" % c["logic_transistors"] if "logic_transistors" in c else ""))


def kinds_line(name, c):
    return "%s kinds %s" % (name, " ".join("%s=%d" % kv for kv in sorted(c["kinds"].items())))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("netlist")
    ap.add_argument("lef", nargs="+")
    ap.add_argument("--name")
    ap.add_argument("--cdl", action="append", default=[])
    ap.add_argument("--kinds", action="store_true", help="a second line: instances of each logic cell")
    a = ap.parse_args()
    for p in [a.netlist] + a.lef + a.cdl:
        if not os.path.isfile(p):
            fail("missing: %s" % p)
    try:
        c = counts(a.netlist, a.lef, a.cdl)
    except KeyError as e:
        fail("%s: cell %s has no SIZE in %s (or no subcircuit in %s)" % (a.netlist, e.args[0], " ".join(a.lef),
                                                                     " ".join(a.cdl) or "-"))
    name = a.name or os.path.basename(os.path.dirname(os.path.abspath(a.netlist)))
    print(line(name, c))
    if a.kinds:
        print(kinds_line(name, c))


if __name__ == "__main__":
    main()
