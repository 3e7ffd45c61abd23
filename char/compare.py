#!/usr/bin/env python3
"""docs/compare.md: each Yarq cell after extraction next to the kit's nearest cell, same bench.

  compare.py OUT.md [CELL...]

Both netlists go through the same deck generator as the Liberty (char/characterise.py) at the typical
corner: our Magic-extracted netlist (pre_layout=0) and the kit's own schematic netlist from
libs.ref/sg13g2_stdcell/spice (no parasitics, pre_layout=1 as the kit ships it). Point: input slew
SLEW ns, load LOAD pF. Area: ours from the GDS boundary, the kit's from its LEF SIZE.
"""
import os
import re
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import bench as B  # noqa: E402
import cellinfo as ci  # noqa: E402
import characterise as CH  # noqa: E402
import liberty as LIB  # noqa: E402
from concurrent.futures import ThreadPoolExecutor  # noqa: E402

CORNER = "typ_1p20V_25C"
IS, JL = 2, 2  # SLEWS[2] = 0.174 ns, LOADS[2] = 0.039 pF
KIT_LEF = os.path.join(B.PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
# our cell -> (kit cell, {our pin: kit pin})
NEAREST = {
    "INV_X1": ("sg13g2_inv_1", {"A": "A", "Y": "Y"}),
    "INV_X2": ("sg13g2_inv_2", {"A": "A", "Y": "Y"}),
    "INV_X4": ("sg13g2_inv_4", {"A": "A", "Y": "Y"}),
    "BUF_X2": ("sg13g2_buf_2", {"A": "A", "X": "X"}),
    "BUF_X4": ("sg13g2_buf_4", {"A": "A", "X": "X"}),
    "TIEHI": ("sg13g2_tiehi", {"HI": "L_HI"}),
    "TIELO": ("sg13g2_tielo", {"LO": "L_LO"}),
    "FILL1": ("sg13g2_fill_1", {}),
    "FILL2": ("sg13g2_fill_2", {}),
    "FILL4": ("sg13g2_fill_4", {}),
    "TAP": ("sg13g2_fill_2", {}),  # the kit library has no tap cell; same width
    "NAND2_X1": ("sg13g2_nand2_1", {"A": "A", "B": "B", "Y": "Y"}),
    "NOR2_X1": ("sg13g2_nor2_1", {"A": "A", "B": "B", "Y": "Y"}),
    "NAND3_X1": ("sg13g2_nand3_1", {"A": "A", "B": "B", "C": "C", "Y": "Y"}),
    "AND2_X1": ("sg13g2_and2_1", {"A": "A", "B": "B", "X": "X"}),
    "AND4_X1": ("sg13g2_and4_1", {"A": "A", "B": "B", "C": "C", "D": "D", "X": "X"}),
    "XNOR2_X1": ("sg13g2_xnor2_1", {"A": "A", "B": "B", "Y": "Y"}),
    "CMPMRGN_X1": ("sg13g2_a21oi_1", {"G1": "B1", "EQ1": "A1", "G0": "A2", "GN": "Y"}),
    "CMPMRG_X1": ("sg13g2_a21o_1", {"G1": "B1", "EQ1": "A1", "G0": "A2", "G": "X"}),
    "AND3_X1": ("sg13g2_and3_1", {"A": "A", "B": "B", "C": "C", "X": "X"}),
    "XNOR2_X2": ("sg13g2_xnor2_1", {"A": "A", "B": "B", "Y": "Y"}),  # the kit has no xnor2_2
    "MX2_X1": ("sg13g2_mux2_1", {"A0": "A0", "A1": "A1", "S": "S", "X": "X"}),
    "NAND2_X2": ("sg13g2_nand2_2", {"A": "A", "B": "B", "Y": "Y"}),
    "NOR2_X2": ("sg13g2_nor2_2", {"A": "A", "B": "B", "Y": "Y"}),
    "INV_X8": ("sg13g2_inv_8", {"A": "A", "Y": "Y"}),
    "BUF_X8": ("sg13g2_buf_8", {"A": "A", "X": "X"}),
    "XOR2_X1": ("sg13g2_xor2_1", {"A": "A", "B": "B", "Y": "X"}),
}


class KitCell:
    """Our cell's function and arcs under the kit cell's name, pins and port order."""

    def __init__(self, ours, kit, pmap):
        self.name = kit
        self.kind = ours.kind
        self.stick = ours.stick
        self.netlist = B.KIT_SPICE
        ports = None
        for line in open(B.KIT_SPICE):
            w = line.split()
            if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == kit:
                ports = w[2:]
        if ports is None:
            raise ci.CellError(f"{B.KIT_SPICE}: no .subckt {kit}")
        self.ports = ports
        inv = {v: k for k, v in pmap.items()}
        self.inputs = [pmap[p] for p in ours.inputs if p in pmap]
        self.outputs = [pmap[p] for p in ours.outputs if p in pmap]
        for p in self.inputs + self.outputs:
            if p not in ports:
                raise ci.CellError(f"char/compare.py: kit cell {kit} has no pin {p}")
        self._ours, self._inv = ours, inv
        self.eval = {}
        for o in self.outputs:
            f = ours.eval[inv[o]]
            fixed = {x: 0 for x in ours.inputs if x not in pmap}
            self.eval[o] = (lambda f, fixed: lambda v: f({**fixed, **{inv[k]: x for k, x in v.items()}}))(f, fixed)

    vectors = ci.Cell.vectors
    arcs = ci.Cell.arcs


def kit_area(kit):
    txt = open(KIT_LEF).read()
    m = re.search(r"MACRO " + kit + r"\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", txt, re.S)
    return float(m.group(1)) * float(m.group(2))


def measure(c):
    """Metrics of one cell object at the comparison point: dict."""
    arcs = c.arcs()[:1]
    jobs = []
    if arcs:
        lines, meta = CH.timing_copies(c, CORNER, [(IS, JL)], arcs, prefix="k")
        jobs.append(("t", lines, meta))
    lines, lmeta = CH.leakage_copies(c, CORNER)
    work = os.path.join(ROOT, "build", "char", "compare", c.name)
    res = B.run(CH.deck(c, CORNER, (jobs[0][1] if jobs else []) + lines), work, c.name)
    _, vdd, _ = B.CORNERS[CORNER]
    leak = sum(-B.need(res, f"lk_{m['n']}", c.name) * vdd * 1e12 for m in lmeta) / len(lmeta)
    out = {"leak": leak if abs(leak) >= 1e-3 else 0.0}
    if arcs:
        tabs, cin = CH.reduce_timing(c, CORNER, res, jobs[0][2], arcs, c.name)
        t = tabs[0]
        out["arc"] = f"{arcs[0][0]}->{arcs[0][1]}"
        out["delay"] = (t["cell_rise"][IS][JL] + t["cell_fall"][IS][JL]) / 2 * 1000  # ps
        out["energy"] = (t["rise_power"][IS][JL] + t["fall_power"][IS][JL]) / 2 * 1000  # fJ
        p = arcs[0][0]
        samples = cin[p]["rise"] + cin[p]["fall"]  # one per edge and side state
        out["cin"] = sum(samples) / len(samples) * 1000  # fF
    return out


def fmt(x):
    """Measured numbers and ratios with the Liberty's significant digits (trailing zeros kept)."""
    return "—" if x is None else LIB.num(x)


NOTES = "<!-- notes: written by hand, kept by char/compare.py -->"


def ratio(a, b):
    return "—" if a is None or b is None or b == 0 else LIB.num(a / b)


def main(out, cells):
    rows = []
    try:
        todo = []
        for name in cells:
            if name not in NEAREST:
                rows.append((name, None))
                continue
            ours = ci.load(name)
            if not os.path.exists(os.path.join(ROOT, "build", "extract", name + ".spice")):
                raise B.SimError(f"build/extract/{name}.spice: missing, run char/extract.py {name}")
            kit, pmap = NEAREST[name]
            todo.append((name, ours, KitCell(ours, kit, pmap)))
        with ThreadPoolExecutor(max_workers=int(os.environ.get("YARQ_JOBS", "2"))) as ex:
            ms = list(ex.map(lambda t: (measure(t[1]), measure(t[2])), todo))
        for (name, ours, kc), (a, b) in zip(todo, ms):
            rows.append((name, (kc.name, LIB.area_um2(name), kit_area(kc.name), a, b)))
    except (ci.CellError, B.SimError) as e:
        sys.exit(f"compare: {e}")
    rows.sort(key=lambda r: r[0])
    s, l = B.SLEWS[IS], B.LOADS[JL]
    o = ["# Yarq cells next to the kit's nearest cells\n\n",
         "Generated by `char/compare.py` (`make compare`). Corner typ_1p20V_25C (mos_tt, 1.2 V, 25 C), ngspice 45,\n",
         f"the same bench as the Liberty tables: input slew {s} ns (20-80 %), load {l} pF.\n",
         "Ours: Magic-extracted netlist of the cell between two TAPs (pre_layout=0). Kit: its own schematic netlist\n",
         "`libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice` (no wiring parasitics, pre_layout=1).\n",
         "Delay: mean of cell_rise and cell_fall (50 %) of the first arc, each the worst over its sensitising states;\n",
         "Cin: that arc's input, mean of rise/fall charge / VDD; leakage: mean over input states; energy: mean of\n",
         "rise/fall internal energy per transition. Numbers with 4 significant digits, areas exact.\n",
         "Ratio = ours / kit. Multi-output cells (CMPMRG_X1, CMPMRGN_X1) are compared on one output; their leakage,\n",
         "area and energy include the second output's gate, which the kit cell does not have. TAP has no kit\n",
         "counterpart (the kit library has no tap cell): it is shown next to sg13g2_fill_2, the same width.\n\n",
         "| cell | kit cell | area um2 (ratio) | Cin fF (ratio) | delay ps (ratio) | leakage pW (ratio) | energy fJ (ratio) |\n",
         "|---|---|---|---|---|---|---|\n"]
    for name, r in rows:
        if r is None:
            o.append(f"| {name} | no kit counterpart | | | | | |\n")
            continue
        kit, aa, ka, a, b = r

        def cell(k):
            x, y = a.get(k), b.get(k)
            return f"{fmt(x)} / {fmt(y)} ({ratio(x, y)})" if x is not None else "—"
        o.append(f"| {name} | {kit} | {LIB.exact(round(aa, 3))} / {LIB.exact(round(ka, 3))} ({ratio(aa, ka)}) | {cell('cin')} | "
                 f"{cell('delay')} | {cell('leak')} | {cell('energy')} |\n")
    # The hand-written reading of the table (why a cell loses) lives below NOTES and is carried over.
    if os.path.exists(out) and NOTES in open(out).read():
        o.append("\n" + NOTES + open(out).read().split(NOTES, 1)[1])
    d = os.path.dirname(os.path.abspath(out))
    fd, tmp = tempfile.mkstemp(dir=d, suffix=".tmp")
    with os.fdopen(fd, "w") as f:
        f.write("".join(o))
    os.chmod(tmp, 0o644)
    os.replace(tmp, out)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2:] or ci.all_cells())
