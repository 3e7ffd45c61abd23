#!/usr/bin/env python3
"""docs/compare.md: each Yarq cell next to the kit's nearest cell, and our bench on the kit's cells next
to the kit's own Liberty.

  compare.py OUT.md [CELL...]

Point: input slew SLEW ns, load LOAD pF, typical corner. Ours: read from the committed Liberty
lib/yarq_typ_1p20V_25C.lib (made by char/characterise.py + char/liberty.py from our Magic-extracted
netlists), no second simulation. The kit's column: our characterisation bench (the same deck generator,
char/characterise.py) on the kit's own schematic netlist from libs.ref/sg13g2_stdcell/spice (no
parasitics, pre_layout=1 as the kit ships it). That column is then set beside the kit's own Liberty
(libs.ref/sg13g2_stdcell/lib, same point, bilinear between its indices) per kit cell, with the median
ratio. Area: ours from the GDS boundary, the kit's from its LEF SIZE. The notes written below the
NOTES marker of OUT.md are carried over.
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
import libparse as LP  # noqa: E402
import statistics  # noqa: E402
from concurrent.futures import ThreadPoolExecutor  # noqa: E402

CORNER = "typ_1p20V_25C"
IS, JL = 2, 2  # SLEWS[2] = 0.174 ns, LOADS[2] = 0.039 pF
KIT_LEF = os.path.join(B.PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
OUR_LIB = os.path.join(ROOT, "lib", f"yarq_{CORNER}.lib")
KIT_LIB = os.path.join(B.PDK_ROOT, f"ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{CORNER}.lib")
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
    "CMPMRGP_X1": ("sg13g2_o21ai_1", {"GN1": "B1", "EQN1": "A1", "GN0": "A2", "G": "Y"}),
    "BUF_X1": ("sg13g2_buf_1", {"A": "A", "X": "X"}),
    "CMPENC_X1": ("sg13g2_xnor2_1", {"A": "A", "B": "B", "EQ": "Y"}),
    "CMPENCN_X1": ("sg13g2_xor2_1", {"A": "A", "B": "B", "EQN": "X"}),
    # the X2 is there for EQ's fan-out: compared on EQ; the kit has no o21ai_2
    "CMPMRGP_X2": ("sg13g2_nor2_2", {"EQN1": "A", "EQN0": "B", "EQ": "Y"}),
    "A21OI_X1": ("sg13g2_a21oi_1", {"A1": "A1", "A2": "A2", "B1": "B1", "Y": "Y"}),
    "A21O_X1": ("sg13g2_a21o_1", {"A1": "A1", "A2": "A2", "B1": "B1", "X": "X"}),
    "O21AI_X1": ("sg13g2_o21ai_1", {"A1": "A1", "A2": "A2", "B1": "B1", "Y": "Y"}),
    "A22OI_X1": ("sg13g2_a22oi_1", {"A1": "A1", "A2": "A2", "B1": "B1", "B2": "B2", "Y": "Y"}),
    "A221OI_X1": ("sg13g2_a221oi_1", {"A1": "A1", "A2": "A2", "B1": "B1", "B2": "B2", "C1": "C1", "Y": "Y"}),
    "A21OI_X2": ("sg13g2_a21oi_2", {"A1": "A1", "A2": "A2", "B1": "B1", "Y": "Y"}),
    # the kit has no o21ai_2: compared with o21ai_1
    "O21AI_X2": ("sg13g2_o21ai_1", {"A1": "A1", "A2": "A2", "B1": "B1", "Y": "Y"}),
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


# Our cells that do two functions, and the kit cells that together do the same (area only).
SAME_FUNCTION = {
    "CMPENC_X1": ("sg13g2_xnor2_1", "sg13g2_nor2b_1"),  # EQ = XNOR(A, B), G = A'B
    "CMPMRGN_X1": ("sg13g2_a21oi_1", "sg13g2_nand2_1"),  # GN = !(G1 + EQ1 G0), EQN = !(EQ1 EQ0)
    "CMPMRG_X1": ("sg13g2_a21o_1", "sg13g2_and2_1"),  # G = G1 + EQ1 G0, EQ = EQ1 EQ0
    "CMPMRGP_X1": ("sg13g2_o21ai_1", "sg13g2_nor2_1"),  # G = !(GN1 (EQN1 + GN0)), EQ = !(EQN1 + EQN0)
    "CMPENCN_X1": ("sg13g2_xor2_1", "sg13g2_nand2b_1"),  # EQN = XOR(A, B), GN = !(A'B)
    "CMPMRGP_X2": ("sg13g2_o21ai_1", "sg13g2_nor2_2"),  # as CMPMRGP_X1; the kit has no o21ai_2
}
QUANTITIES = (("cin", "Cin fF"), ("delay", "delay ps"), ("leak", "leakage pW"), ("energy", "energy fJ"))


def measure(c, tag=None):
    """Our bench on one cell object (the kit's, here) at the comparison point: dict. tag names the run
    folder and deck (default c.name): one kit cell is simulated under several pin maps, side by side."""
    arcs = c.arcs()[:1]
    jobs = []
    if arcs:
        lines, meta = CH.timing_copies(c, CORNER, [(IS, JL)], arcs, prefix="k")
        jobs.append(("t", lines, meta))
    lines, lmeta = CH.leakage_copies(c, CORNER)
    tag = tag or c.name
    work = os.path.join(ROOT, "build", "char", "compare", tag)
    res = B.run(CH.deck(c, CORNER, (jobs[0][1] if jobs else []) + lines), work, tag)
    _, vdd, _ = B.CORNERS[CORNER]
    leak = sum(-B.need(res, f"lk_{m['n']}", c.name) * vdd * 1e12 for m in lmeta) / len(lmeta)
    out = {"leak": leak}  # as measured: a cell without devices draws exactly 0
    if arcs:
        tabs, cin = CH.reduce_timing(c, CORNER, res, jobs[0][2], arcs, c.name,
                                     leak=CH.leakage_watts(CORNER, res, lmeta, c.name))
        t = tabs[0]
        out["arc"] = f"{arcs[0][0]}->{arcs[0][1]}"
        out["delay"] = (t["cell_rise"][IS][JL] + t["cell_fall"][IS][JL]) / 2 * 1000  # ps
        out["energy"] = (t["rise_power"][IS][JL] + t["fall_power"][IS][JL]) / 2 * 1000  # fJ
        p = arcs[0][0]
        samples = cin[p]["rise"] + cin[p]["fall"]  # one per edge and side state
        out["cin"] = sum(samples) / len(samples) * 1000  # fF
    return out


def _index(g, key):
    v = g.attrs.get(key)
    if not v:
        raise ci.CellError(f"Liberty table {g.kind} without {key}")
    return [float(x) for x in v[0].split(",")]


def _bracket(xs, x):
    """(k, f): x = xs[k] + f (xs[k+1] - xs[k]), 0 <= f <= 1; no extrapolation."""
    if not xs[0] - 1e-12 <= x <= xs[-1] + 1e-12:
        raise ci.CellError(f"point {x} outside the table index {xs[0]}..{xs[-1]}")
    for k in range(len(xs) - 1):
        if x <= xs[k + 1] + 1e-12:
            return k, min(1.0, max(0.0, (x - xs[k]) / (xs[k + 1] - xs[k])))
    return len(xs) - 2, 1.0


def at_point(g, slew, load):
    """A Liberty table at (input slew, output load): bilinear between its indices (the value itself on
    an index point)."""
    v = LP.table(g)
    i, fi = _bracket(_index(g, "index_1"), slew)
    j, fj = _bracket(_index(g, "index_2"), load)
    return ((1 - fi) * (1 - fj) * v[i][j] + fi * (1 - fj) * v[i + 1][j] + (1 - fi) * fj * v[i][j + 1]
            + fi * fj * v[i + 1][j + 1])


def _number(g, attr, where):
    """The number of attribute attr of Liberty group g; a missing or unreadable one is an error naming it."""
    v = g.attrs.get(attr)
    try:
        return float(v if not isinstance(v, list) else v[0])
    except (TypeError, ValueError, IndexError):
        raise ci.CellError(f"{where}: {attr} " + ("missing" if v is None else f"unreadable ({v!r})"))


def _table(g, kind, where):
    """The one table group of kind inside g; a missing one is an error naming it."""
    t = g.sub(kind)
    if not t:
        raise ci.CellError(f"{where}: no {kind} table")
    return t[0]


def liberty_figures(lib, cell, arc, slew=None, load=None):
    """The compare point's figures of one cell as a Liberty holds them: leakage = cell_leakage_power;
    for the arc (input, output): delay = mean of cell_rise and cell_fall, each the worst over the arc's
    timing groups (state-dependent and default, as STA takes them), energy = mean of rise_power and
    fall_power, averaged over the arc's state-dependent internal_power groups (the single group where
    there are none), Cin = the input pin's capacitance. Units as the table: ps, fJ, fF, pW."""
    slew = B.SLEWS[IS] if slew is None else slew
    load = B.LOADS[JL] if load is None else load
    g = lib.sub("cell", cell)
    if not g:
        raise ci.CellError(f"Liberty {lib.args[0]}: no cell {cell}")
    g = g[0]
    where = f"Liberty {lib.args[0]}: cell {cell}"
    out = {"leak": _number(g, "cell_leakage_power", where)}
    if arc:
        inp, outp = arc
        pins = g.sub("pin", outp)
        ts = [t for t in pins[0].sub("timing") if t.attrs.get("related_pin") == inp] if pins else []
        ps = [t for t in pins[0].sub("internal_power") if t.attrs.get("related_pin") == inp] if pins else []
        ip = g.sub("pin", inp)
        if not ts or not ps or not ip:
            raise ci.CellError(f"Liberty {lib.args[0]}: {cell} has no timing/power/pin for {inp}->{outp}")
        where_arc = f"{where} arc {inp}->{outp}"
        rise = max(at_point(_table(t, "cell_rise", where_arc), slew, load) for t in ts)
        fall = max(at_point(_table(t, "cell_fall", where_arc), slew, load) for t in ts)
        out["arc"] = f"{inp}->{outp}"
        out["delay"] = (rise + fall) / 2 * 1000
        cond = [t for t in ps if "when" in t.attrs] or ps
        out["energy"] = sum((at_point(_table(t, "rise_power", where_arc), slew, load) +
                             at_point(_table(t, "fall_power", where_arc), slew, load)) / 2
                            for t in cond) / len(cond) * 1000
        out["cin"] = _number(ip[0], "capacitance", f"{where} pin {inp}") * 1000
    return out


def read_liberty(path):
    try:
        return LP.parse(open(path).read())
    except (OSError, ValueError, IndexError) as e:
        raise B.SimError(f"{path}: {e}")


def first_arc(c, outputs=None):
    """The first arc of c (to one of `outputs`, when given: the pins a kit cell is compared on)."""
    a = [x for x in c.arcs() if outputs is None or x[1] in outputs][:1]
    return (a[0][0], a[0][1]) if a else None


def fmt(x):
    """Measured numbers and ratios with the Liberty's significant digits (trailing zeros kept)."""
    return "—" if x is None else LIB.num(x)


def area_text(x):
    """An area in um2 as both docs/compare.md and the README's cell table write it (exact to 1e-3 um2)."""
    return LIB.exact(round(x, 3))


NOTES = "<!-- notes: written by hand, kept by char/compare.py -->"


def ratio(a, b):
    return "—" if a is None or b is None or b == 0 else LIB.num(a / b)


def median_range(rs):
    return f"{LIB.num(statistics.median(rs))} ({LIB.num(min(rs))} to {LIB.num(max(rs))})" if rs else "—"


def main(out, cells):
    rows, sims, users = [], {}, {}
    try:
        ours_lib, kit_lib = read_liberty(OUR_LIB), read_liberty(KIT_LIB)
        for name in cells:
            if name not in NEAREST:
                rows.append((name, None))
                continue
            ours = ci.load(name)
            kit, pmap = NEAREST[name]
            key = (kit, tuple(sorted(pmap.items())))  # one simulation per kit cell and pin map
            sims.setdefault(key, KitCell(ours, kit, pmap))
            users.setdefault(key, []).append(name)
            rows.append((name, (key, LIB.area_um2(name), kit_area(kit),
                                liberty_figures(ours_lib, name, first_arc(ours, pmap)))))
        keys = sorted(sims)
        with ThreadPoolExecutor(max_workers=int(os.environ.get("YARQ_JOBS", "2"))) as ex:
            # One run folder per simulation: a kit cell under two pin maps (a21oi_1 for A21OI_X1 and for
            # CMPMRGN_X1) ran in one folder with one deck name, and the two runs overwrote each other.
            bench = dict(zip(keys, ex.map(lambda k: measure(sims[k], "%s_%s" % (k[0], users[k][0])), keys)))
        kitlib = {k: liberty_figures(kit_lib, k[0], first_arc(sims[k])) for k in keys}
        two = {c: (LIB.area_um2(c), [(k, kit_area(k)) for k in ks]) for c, ks in SAME_FUNCTION.items() if c in cells}
    except (ci.CellError, B.SimError, ValueError) as e:
        sys.exit(f"compare: {e}")
    rows.sort(key=lambda r: r[0])
    s, l = B.SLEWS[IS], B.LOADS[JL]
    sec, vdd, temp = B.CORNERS[CORNER]
    o = ["# Yarq cells next to the kit's nearest cells\n\n",
         f"Generated by `char/compare.py` (`make compare`). Corner {CORNER} ({sec}, {LIB.exact(vdd)} V, "
         f"{LIB.exact(temp)} C), input slew {LIB.exact(s)} ns\n",
         f"(20-80 %), load {LIB.exact(l)} pF: a point of the Liberty tables (index_1[{IS}], index_2[{JL}]).\n",
         f"Ours: read from the committed `lib/yarq_{CORNER}.lib` (our ngspice characterisation of the\n",
         "Magic-extracted netlist of each cell between two TAPs, pre_layout=0), no second simulation.\n",
         "Kit: the same characterisation bench (char/characterise.py) on the kit's own schematic netlist\n",
         "`libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice` (no wiring parasitics, pre_layout=1), ngspice 45.\n",
         "Delay: mean of cell_rise and cell_fall (50 %) of the first arc, each the worst over its sensitising states;\n",
         "Cin: that arc's input (ours: the Liberty pin capacitance; kit: mean of rise/fall charge / VDD); leakage:\n",
         "mean over input states (cell_leakage_power); energy: mean of rise/fall internal energy per transition\n",
         "(rise_power, fall_power). Numbers with 4 significant digits, areas exact.\n",
         "Ratio = ours / kit. Multi-output cells (CMPENC_X1, CMPENCN_X1, CMPMRG_X1, CMPMRGN_X1, CMPMRGP_X1,\n",
         "CMPMRGP_X2) are compared on one output; their leakage, area and energy include the second output's\n",
         "gate, which the kit cell does not have. TAP has no kit\n",
         "counterpart (the kit library has no tap cell): it is shown next to sg13g2_fill_2, the same width.\n\n",
         "| cell | kit cell | area um2 (ratio) | Cin fF (ratio) | delay ps (ratio) | leakage pW (ratio) | energy fJ (ratio) |\n",
         "|---|---|---|---|---|---|---|\n"]
    for name, r in rows:
        if r is None:
            o.append(f"| {name} | no kit counterpart | | | | | |\n")
            continue
        key, aa, ka, a = r
        b = bench[key]

        def cell(k):
            x, y = a.get(k), b.get(k)
            return f"{fmt(x)} / {fmt(y)} ({ratio(x, y)})" if x is not None else "—"
        o.append(f"| {name} | {key[0]} | {area_text(aa)} / {area_text(ka)} ({ratio(aa, ka)}) | {cell('cin')} | "
                 f"{cell('delay')} | {cell('leak')} | {cell('energy')} |\n")
    if two:
        o += ["\nCells that do two functions, against the kit cells that together do the same (area only):\n\n",
              "| cell | kit cells | area um2 ours / kit sum (ratio) |\n", "|---|---|---|\n"]
        for c in sorted(two):
            aa, ks = two[c]
            ka = sum(x for _, x in ks)
            o.append(f"| {c} | {' + '.join(k for k, _ in ks)} | {area_text(aa)} / {area_text(ka)} ({ratio(aa, ka)}) |\n")
    # The kit's column (our bench on its schematic) beside the kit's own Liberty, one row per kit cell.
    o += ["\n## Our bench on the kit's schematic vs the kit's own Liberty\n\n",
          "The kit's column above is our bench on the kit's schematic netlist. Here it stands beside the kit's own\n",
          f"Liberty `libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{CORNER}.lib` at the same point (bilinear between\n",
          "its indices where they differ from ours) and arc: delay = mean of cell_rise and cell_fall, each the worst\n",
          "over the arc's timing groups (state-dependent and default, as STA takes them); Cin = the input pin's\n",
          "capacitance; leakage = cell_leakage_power; energy = mean of rise_power and fall_power, averaged over the\n",
          "arc's state-dependent internal_power groups. Ratio = our bench / the kit's Liberty; one row per kit\n",
          "cell (fill cells, all zero, left out); last row: the median ratio over the rows, and its range.\n\n",
          "| kit cell | our cells | arc | " + " | ".join(f"{h} bench / Liberty (ratio)" for _, h in QUANTITIES) + " |\n",
          "|---|---|---|---|---|---|---|\n"]
    rs = {q: [] for q, _ in QUANTITIES}
    for k in sorted(keys, key=lambda k: (k[0], users[k][0])):
        b, lb = bench[k], kitlib[k]
        if not any(b.get(q) or lb.get(q) for q, _ in QUANTITIES):
            continue
        cols = []
        for q, _ in QUANTITIES:
            x, y = b.get(q), lb.get(q)
            if x is None and y is None:
                cols.append("—")
                continue
            cols.append(f"{fmt(x)} / {fmt(y)} ({ratio(x, y)})")
            if x is not None and y:
                rs[q].append(x / y)
        o.append(f"| {k[0]} | {', '.join(users[k])} | {lb.get('arc', '—')} | " + " | ".join(cols) + " |\n")
    o.append("| median (range) | | | " + " | ".join(median_range(rs[q]) for q, _ in QUANTITIES) + " |\n")
    # The written reading of the table (why a cell loses) lives below NOTES and is carried over.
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
