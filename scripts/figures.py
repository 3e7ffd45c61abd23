#!/usr/bin/env python3
"""The block figures of docs/blocks.md, docs/blocks-kit.md and the README, generated from the reports
that hold them: one source per figure.

    figures.py [--check] [SECTION ...]

Writes (--check: compares) the sections between
    <!-- figures:NAME made by scripts/figures.py, checked by tests/suites/36_figures.py -->
    <!-- /figures:NAME -->
Sources, per figure:
  ours  build/reports/blocks/timing.txt: delay, power, core area (scripts/block_timing.py, `make`);
        build/reports/blocks/spice.txt: ngspice on the critical paths (scripts/block_spice.py, `make`);
        build/reports/blocks/<b>.txt: kit DRC and LVS (scripts/check_block.py, `make`);
        build/reports/signoff/<b>.txt: antenna and top-level label items (scripts/signoff.py, `make`);
        build/flow/<b>/final.v + lib/yarq.lef: logic cells and port buffers (scripts/block_cells.py);
        build/flow/<b>/final.def: TAP cells, and the core area of cells_all (not timed);
        tests/cases/blocks/tb_*.v: the equivalence benches' vector counts;
  kit   flow/kit/blocks_kit.txt (committed; `make kit-blocks`, mk/kitblocks.mk).
A figure is written as its report writes it, or with 4 significant digits (char/liberty.py num) where the
report has more; ratios ours / kit with num. A figure that two documents show is one call here, so it is
written the same way in both. --check: each section against the committed document, every number within
REL_TOL (0.5 %, the rule of tests/suites/50_views.py) and the text around the numbers identical.
Missing sources fail with one line naming them (exit 2); so does a source that cannot be used: an empty
report, a key given twice on a line or a block on two lines of a report, a figure that is no number, a
final.def or final.v cut short (no END DESIGN / endmodule). A difference exits 1. Sources(files=) reads
given files in place of the repository's (the tests judge damaged copies that way).
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path[:0] = [HERE, os.path.join(ROOT, "char")]
import liberty as LIB  # noqa: E402  (num: 4 significant digits)
import block_cells  # noqa: E402
import yarqkit as yk  # noqa: E402

REL_TOL = yk.REL_TOL  # the one regeneration tolerance (scripts/yarqkit.py)
NUM = yk.NUM

DOCS = {"blocks": "docs/blocks.md", "kit": "docs/blocks-kit.md", "readme": "README.md"}
TIMING = "build/reports/blocks/timing.txt"
SPICE = "build/reports/blocks/spice.txt"
POWER = "build/reports/blocks/power.txt"
KIT_REPORT = "flow/kit/blocks_kit.txt"
OUR_LEF = "lib/yarq.lef"
OUR_CDL = "lib/yarq.cdl"
# The paper's transistor counts of the logic (A High-Speed 64-Bit Binary Comparator, sections III and IV: 64 x 9 T + 63 x 10 T; the modified design)
PAPER_T = {"cmp64_tree": 1206, "cmp64_mod": 1300}
TIMED = ("cmp64_tree", "cmp64_mod")
BLOCKS = ("cmp64_tree", "cmp64_mod", "alu32", "cells_all")
# The blocks whose logic ABC maps from RTL on both libraries (docs/blocks-kit.md, "alu32"), their outputs.
MAPPED = {"alu32": yk.block_outputs("alu32")}
# The AND-OR-invert family of issue 15: how many of each ABC chose in a mapped block.
AOI_FAMILY = yk.AOI_FAMILY
OUTPUTS = yk.block_outputs("cmp64_tree")  # the comparators' tables: A_LT_B, A_EQU_B
# The blocks ngspice checks on their extracted critical paths (scripts/block_spice.py), each at its outputs.
SPICED = TIMED + tuple(MAPPED)
CORNERS = (("typ", "typ_1p20V_25C"), ("slow", "slow_1p08V_125C"))
NICK = {"cmp64_tree": "tree", "cmp64_mod": "modified"}
RTL = {"cmp64_tree": "G/EQ tree: a CMPENC_X1 per bit pair, merge levels alternating CMPMRGN_X1 / CMPMRGP_X1 "
                     "(no inverter between levels), NOR2 for A_GT_B",
       "cmp64_mod": "byte trees on the alternating tree (CMPENCN_X1, CMPMRGP_X1 / CMPMRGN_X1 / CMPMRGP_X2), "
                    "Y0 AND8, Y3..Y6 AND5/4/3/2, Y1/Y2/OR by ABC, YE AND8",
       "alu32": "32-bit ALU slice (add with carry, AND, OR, XOR) in plain RTL, mapped by Yosys/ABC",
       "cells_all": "every cell of the library once (TAP/FILL by the flow)"}


class SourceError(Exception):
    pass


def path(p):
    return os.path.join(ROOT, p)


# ---------------------------------------------------------------- figures and their writing
class Text(str):
    """A value of a report, with where it was read (for messages)."""

    def __new__(cls, s, where):
        o = str.__new__(cls, s)
        o.where = where
        return o


def number(s):
    """float(s) of a report value; SourceError naming the report and key when s is no number."""
    if not NUM.fullmatch(str(s)):
        raise SourceError("%s: '%s' is no number" % (getattr(s, "where", "a report value"), s))
    return float(s)


def fig(s):
    """A report number as every document writes it: the report's text, or 4 significant digits
    (char/liberty.py num) where the report has more."""
    x = number(s)
    digits = s.lstrip("-").replace(".", "").lstrip("0")
    return LIB.num(x) if len(digits) > LIB.SIG else s


def num(x):
    """A number computed here (a ratio, an area from a DEF): 4 significant digits."""
    return LIB.num(x)


def T(key, text):
    """A figure in a section: its text, tagged with its key (tag() / plain() take the tags apart)."""
    return "\x1f%s\x1e%s\x1d" % ("|".join(str(k) for k in key), text)


TAG = re.compile("\x1f([^\x1e]*)\x1e([^\x1d]*)\x1d")


def plain(s):
    return TAG.sub(lambda m: m.group(2), s)


# ---------------------------------------------------------------- sources
def kv_lines(rel, what, p=None):
    """[(first word, {key: text}, [other words])] of a report (p: the file to read, default the
    repository's rel); '#' lines skipped. A missing or empty report, or a key given twice on one line, is a
    SourceError naming it."""
    p = p or path(rel)
    if not os.path.isfile(p):
        raise SourceError("%s missing (%s)" % (rel, what))
    out = []
    for n, line in enumerate(open(p), 1):
        if line.startswith("#") or not line.strip():
            continue
        w = line.split()
        kv = {}
        for x in w[1:]:
            if "=" in x:
                k, v = x.split("=", 1)
                if k in kv:
                    raise SourceError("%s:%d: %s= given twice" % (rel, n, k))
                kv[k] = Text(v, "%s:%d %s=" % (rel, n, k))
        out.append((w[0], kv, [x for x in w[1:] if "=" not in x]))
    if not out:
        raise SourceError("%s: no line (%s)" % (rel, what))
    return out


def unique(pairs):
    """{key: {k: v}} of (key, kv) pairs; a key on two lines of a report is a SourceError naming it."""
    out = {}
    for key, kv in pairs:
        if key in out:
            where = next(iter(kv.values())).where.split(" ")[0] if kv else "a report"
            raise SourceError("%s: %s on two lines" % (where, " ".join(str(k) for k in (key if isinstance(key, tuple) else (key,)))))
        out[key] = kv
    return out


class Sources:
    """The reports, read once each on first use. files: {repository path: file to read instead} (the tests
    judge damaged copies this way)."""

    def __init__(self, files=None):
        self._c = {}
        self.files = dict(files or {})

    def path(self, rel):
        return self.files.get(rel) or path(rel)

    def kv(self, rel, what):
        return kv_lines(rel, what, self.path(rel))

    def _get(self, name, fn):
        if name not in self._c:
            self._c[name] = fn()
        return self._c[name]

    def timing(self, block, corner, key):
        t = self._get("timing", lambda: unique(((n, kv.get("corner")), kv) for n, kv, _ in self.kv(TIMING, "make")))
        try:
            return t[(block, corner)][key]
        except KeyError:
            raise SourceError("%s: no %s for %s %s" % (TIMING, key, block, corner))

    def spice(self, block, out, key):
        t = self._get("spice", lambda: unique(((n, w[0]), kv) for n, kv, w in self.kv(SPICE, "make") if w))
        try:
            return t[(block, out)][key]
        except KeyError:
            raise SourceError("%s: no %s for %s %s" % (SPICE, key, block, out))

    def power(self, key):
        t = self._get("power", lambda: {n: kv for n, kv, _ in self.kv(POWER, "make")})
        try:
            return next(iter(t.values()))[key]
        except (KeyError, StopIteration):
            raise SourceError("%s: no %s" % (POWER, key))

    def kit(self, block, kind, key):
        """kind: a corner ('typ', 'slow'), 'netlist' or 'flow'."""
        def read():
            return unique(((n, kv.get("corner") or (w[0] if w else "flow")), kv)
                          for n, kv, w in self.kv(KIT_REPORT, "make kit-blocks"))
        t = self._get("kit", read)
        try:
            return t[(block + "-kit", kind)][key]
        except KeyError:
            raise SourceError("%s: no %s %s for %s (run make kit-blocks)" % (KIT_REPORT, kind, key, block))

    def kit_kinds(self, block):
        """{kit cell: instances} of a kit block's logic (the 'kinds' line of block_cells.py --kinds)."""
        self.kit(block, "netlist", "logic_cells")
        t = self._c["kit"]
        if (block + "-kit", "kinds") not in t:
            raise SourceError("%s: no kinds line for %s (run make kit-blocks)" % (KIT_REPORT, block))
        return t[(block + "-kit", "kinds")]

    def check(self, block, key):
        def read(b):
            rel = "build/reports/blocks/%s.txt" % b
            return self.kv(rel, "make")[0][1]
        kv = self._get("check_" + block, lambda: read(block))
        if key not in kv:
            raise SourceError("build/reports/blocks/%s.txt: no %s" % (block, key))
        return kv[key]

    def signoff(self, block, check):
        rel = "build/reports/signoff/%s.txt" % block
        t = self._get("signoff_" + block, lambda: unique((n, kv) for n, kv, _ in self.kv(rel, "make")))
        if check not in t or "items" not in t[check]:
            raise SourceError("%s: no %s items" % (rel, check))
        return t[check]["items"]

    def cells(self, block):
        def read():
            v = "build/flow/%s/final.v" % block
            for rel in (v, OUR_LEF, OUR_CDL):
                if not os.path.isfile(self.path(rel)):
                    raise SourceError("%s missing (make)" % rel)
            if not open(self.path(v)).read().rstrip().endswith("endmodule"):
                raise SourceError("%s: does not end with endmodule (cut short)" % v)
            try:
                return block_cells.counts(self.path(v), [self.path(OUR_LEF)], [self.path(OUR_CDL)])
            except KeyError as e:
                raise SourceError("%s: cell %s not in %s" % (v, e.args[0], OUR_LEF))
            except (ValueError, IndexError, AttributeError) as e:
                raise SourceError("%s with %s, %s: unreadable (%s: %s)" % (v, OUR_LEF, OUR_CDL, type(e).__name__, e))
        return self._get("cells_" + block, read)

    def def_(self, block):
        """{'masters': {cell: count}, 'core_um2': float} of build/flow/<b>/final.def."""
        def read():
            rel = "build/flow/%s/final.def" % block
            if not os.path.isfile(self.path(rel)):
                raise SourceError("%s missing (make)" % rel)
            t = open(self.path(rel)).read()
            units = re.search(r"UNITS DISTANCE MICRONS (\d+)", t)
            if not units:
                raise SourceError("%s: no UNITS DISTANCE MICRONS" % rel)
            dbu = int(units.group(1))
            rows = re.findall(r"^ROW \S+ (\S+) (-?\d+) (-?\d+) \S+ DO (\d+) BY (\d+) STEP (\d+) (\d+)", t, re.M)
            if not rows:
                raise SourceError("%s: no ROW" % rel)
            if not t.rstrip().endswith("END DESIGN"):
                raise SourceError("%s: does not end with END DESIGN (cut short)" % rel)
            if "\nCOMPONENTS" not in t or "\nEND COMPONENTS" not in t:
                raise SourceError("%s: no COMPONENTS ... END COMPONENTS section" % rel)
            h = site_height(rows[0][0], self.path(OUR_LEF))
            x0 = min(int(r[1]) for r in rows)
            x1 = max(int(r[1]) + int(r[3]) * int(r[5]) for r in rows)
            y0 = min(int(r[2]) for r in rows)
            y1 = max(int(r[2]) for r in rows)
            comp = t[t.index("COMPONENTS"):t.index("END COMPONENTS")]
            masters = {}
            for m in re.finditer(r"^\s*-\s+\S+\s+(\S+)", comp, re.M):
                masters[m.group(1)] = masters.get(m.group(1), 0) + 1
            return {"masters": masters, "core_um2": (x1 - x0) / dbu * ((y1 - y0) / dbu + h)}
        return self._get("def_" + block, read)

    def bench(self, name, pattern):
        rel = "tests/cases/blocks/%s" % name
        if not os.path.isfile(self.path(rel)):
            raise SourceError("%s missing" % rel)
        m = re.search(pattern, open(self.path(rel)).read())
        if not m:
            raise SourceError("%s: no %s" % (rel, pattern))
        return m.group(1)


def site_height(site, lef=None):
    text = open(lef or path(OUR_LEF)).read()
    m = re.search(r"SITE %s\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)" % re.escape(site), text, re.S)
    if not m:
        raise SourceError("%s: no SITE %s" % (OUR_LEF, site))
    return float(m.group(2))


def lef_area(cell, lef=None):
    areas = block_cells.lef_areas([lef or path(OUR_LEF)])
    if cell not in areas:
        raise SourceError("%s: no MACRO %s" % (OUR_LEF, cell))
    return areas[cell]


# ---------------------------------------------------------------- one call per figure
def t_ours(S, b, corner, q):
    key = {"area": "area_um2", "power": "power_uW"}.get(q, "t_%s_ns" % q)
    return T(("ours", b, corner, q), fig(S.timing(b, corner, key)))


def t_kit(S, b, corner, q):
    key = {"area": "area_um2", "power": "power_uW"}.get(q, "t_%s_ns" % q)
    return T(("kit", b, corner, q), fig(S.kit(b, corner, key)))


def t_ratio(S, b, corner, q):
    key = {"area": "area_um2", "power": "power_uW"}.get(q, "t_%s_ns" % q)
    return T(("ratio", b, corner, q), num(number(S.timing(b, corner, key)) / number(S.kit(b, corner, key))))


def vs_kit(S, b, corner, q):
    return "%s / %s (%s)" % (t_ours(S, b, corner, q), t_kit(S, b, corner, q), t_ratio(S, b, corner, q))


def drc_lvs(S):
    drc = {b: S.check(b, "drc") for b in BLOCKS}
    lvs = {b: S.check(b, "lvs") for b in BLOCKS}
    return drc, lvs


def every(values, key, unit=""):
    """'<v> [unit] on every block' when all blocks agree, else 'block v [unit], ...'."""
    u = " " + unit if unit else ""
    if len(set(values.values())) == 1:
        return "%s%s on every block" % (T((key, "all"), next(iter(values.values()))), u)
    return ", ".join("%s %s%s" % (b, T((key, b), v), u) for b, v in sorted(values.items()))


def spice_edges(S):
    """Per-edge ngspice / STA ratios of every path."""
    rs = []
    for b in SPICED:
        for o in yk.block_outputs(b):
            for e in ("rise", "fall"):
                rs.append(number(S.spice(b, o, "spice_%s_ns" % e)) / number(S.spice(b, o, "sta_%s_ns" % e)))
    return rs


def spice_range(S):
    rs = [(number(S.spice(b, o, "ratio")), S.spice(b, o, "ratio")) for b in SPICED for o in yk.block_outputs(b)]
    lo, hi = min(rs)[1], max(rs)[1]
    return "%s to %s" % (T(("spice", "ratio", "min"), fig(lo)), T(("spice", "ratio", "max"), fig(hi)))


# ---------------------------------------------------------------- sections
def sec_blocks_table(S):
    drc, lvs = drc_lvs(S)
    nrand = S.bench("tb_cmp64.v", r"parameter\s+NRAND\s*=\s*(\d+)")
    nall = S.bench("tb_cells_all.v", r"for\s*\(\s*i\s*=\s*0;\s*i\s*<\s*(\d+);")
    rows = ["| block | RTL | logic cells | port buffers | TAP | core um2 | kit DRC | kit LVS | Icarus vs reference |",
            "|---|---|---|---|---|---|---|---|---|"]
    for b in BLOCKS:
        c, d = S.cells(b), S.def_(b)
        taps = d["masters"].get("TAP", 0)
        if b in TIMED or b in MAPPED:
            kinds = ", ".join("%s %s" % (T(("cells", b, k), n), k)
                              for k, n in sorted(c["kinds"].items(), key=lambda kv: (-kv[1], kv[0])))
            logic = "%s (%s)" % (kinds, T(("cells", b, "logic"), c["logic_cells"]))
            core = T(("ours", b, "typ", "area"), fig(S.timing(b, "typ", "area_um2")))
            eq = "directed cases and %s random pairs (tb_cmp64.v)" % T(("tb", "NRAND"), nrand)
            if b in MAPPED:
                eq = "directed cases and %s random operands (tb_alu32.v)" % T(
                    ("tb", "alu32"), S.bench("tb_alu32.v", r"parameter\s+NRAND\s*=\s*(\d+)"))
        else:
            import cellinfo as ci
            lib_cells = ci.all_cells()
            placed = sum(1 for k in d["masters"] if k in lib_cells)
            logic = "%s instances; %s of the library's %s cells placed" % (
                T(("cells", b, "logic"), c["logic_cells"]), T(("cells", b, "placed"), placed),
                T(("cells", "library"), len(lib_cells)))
            core = T(("core", b), num(d["core_um2"]))
            eq = "all %s input vectors against its RTL (tb_cells_all.v)" % T(("tb", "cells_all"), nall)
        bufs = "%s %s" % (T(("cells", b, "port_buffers"), c["port_buffers"]), c["port_buffer_cell"]) \
            if c["port_buffers"] else T(("cells", b, "port_buffers"), 0)
        rows.append("| %s | %s | %s | %s | %s | %s | %s | %s | %s |" % (
            b, RTL[b], logic, bufs, T(("cells", b, "TAP"), taps), core, T(("drc", b), drc[b]),
            T(("lvs", b), lvs[b]), eq))
    return "\n".join(rows)


def sec_blocks_timing(S):
    rows = ["| block | corner | t_A_LT_B ns | t_A_EQU_B ns | power uW |", "|---|---|---|---|---|"]
    for b in TIMED:
        for c, lib in CORNERS:
            rows.append("| %s | %s (%s) | %s | %s | %s |" % (b, c, lib, t_ours(S, b, c, "A_LT_B"),
                                                            t_ours(S, b, c, "A_EQU_B"), t_ours(S, b, c, "power")))
    return "\n".join(rows)


def vs_kit_table(S, corners):
    rows = ["| block | corner | t_A_LT_B ns ours / kit (ratio) | t_A_EQU_B ns ours / kit (ratio) | "
            "core um2 ours / kit (ratio) | power uW ours / kit (ratio) |", "|---|---|---|---|---|---|"]
    for b in TIMED:
        for c, lib in CORNERS:
            if c in corners:
                rows.append("| %s | %s (%s) | %s |" % (b, c, lib, " | ".join(
                    vs_kit(S, b, c, q) for q in ("A_LT_B", "A_EQU_B", "area", "power"))))
    return "\n".join(rows)


def sec_blocks_vs_kit(S):
    return vs_kit_table(S, ("typ",))


def sec_kit_compare(S):
    return vs_kit_table(S, ("typ", "slow"))


def sec_kit_cells(S):
    head = "| | " + " | ".join("%s ours | %s kit" % (NICK[b], NICK[b]) for b in TIMED) + " |"
    rows = [head, "|---|" + "---|" * (2 * len(TIMED))]

    def row(label, ours, kit):
        rows.append("| %s | " % label + " | ".join("%s | %s" % (ours(b), kit(b)) for b in TIMED) + " |")

    row("logic cells", lambda b: T(("cells", b, "logic"), S.cells(b)["logic_cells"]),
        lambda b: T(("kitcells", b, "logic"), S.kit(b, "netlist", "logic_cells")))
    row("logic cell area um2", lambda b: T(("cells", b, "logic_um2"), num(S.cells(b)["logic_um2"])),
        lambda b: T(("kitcells", b, "logic_um2"), fig(S.kit(b, "netlist", "logic_um2"))))
    row("logic transistors (paper)", lambda b: "%s (%s)" % (T(("cells", b, "logic_T"), S.cells(b)["logic_transistors"]),
                                                           PAPER_T[b]),
        lambda b: T(("kitcells", b, "logic_T"), S.kit(b, "netlist", "logic_transistors")))
    row("port buffers", lambda b: "%s %s" % (T(("cells", b, "port_buffers"), S.cells(b)["port_buffers"]),
                                             S.cells(b)["port_buffer_cell"]),
        lambda b: "%s %s" % (T(("kitcells", b, "port_buffers"), S.kit(b, "netlist", "port_buffers")),
                             S.kit(b, "netlist", "port_buffer_cell")))
    row("port buffer area um2", lambda b: T(("cells", b, "port_buffer_um2"), num(S.cells(b)["port_buffer_um2"])),
        lambda b: T(("kitcells", b, "port_buffer_um2"), fig(S.kit(b, "netlist", "port_buffer_um2"))))
    row("TAP cells (area um2)", lambda b: "%s (%s)" % (
        T(("cells", b, "TAP"), S.def_(b)["masters"].get("TAP", 0)),
        T(("cells", b, "TAP_um2"), num(S.def_(b)["masters"].get("TAP", 0) * lef_area("TAP", S.path(OUR_LEF))))),
        lambda b: "none (tapped cells)")
    row("core area um2", lambda b: t_ours(S, b, "typ", "area"), lambda b: t_kit(S, b, "typ", "area"))
    return "\n".join(rows)


def sec_kit_flow(S):
    return ("Kit flow wall time of the run that wrote the committed report (flow_s of flow/kit/run_kit_block.sh): "
            "%s s (tree), %s s (modified) and %s s (alu32)." % (
                T(("kitflow", "cmp64_tree"), S.kit("cmp64_tree", "flow", "flow_s")),
                T(("kitflow", "cmp64_mod"), S.kit("cmp64_mod", "flow", "flow_s")),
                T(("kitflow", "alu32"), S.kit("alu32", "flow", "flow_s"))))


def sec_kit_mapped(S):
    """The RTL blocks that ABC maps on both libraries: delay, area, power and cells, ours against the kit's."""
    rows = ["| block | figure | ours | kit | ours / kit |", "|---|---|---|---|---|"]
    for b, outs in MAPPED.items():
        for c, lib in CORNERS:
            for q in outs + ("power",):
                label = ("t_%s ns" % q if q != "power" else "power uW") + " %s (%s)" % (c, lib)
                rows.append("| %s | %s | %s | %s | %s |" % (b, label, t_ours(S, b, c, q), t_kit(S, b, c, q),
                                                           t_ratio(S, b, c, q)))
        rows.append("| %s | core area um2 | %s | %s | %s |" % (b, t_ours(S, b, "typ", "area"),
                                                                t_kit(S, b, "typ", "area"), t_ratio(S, b, "typ", "area")))
        c = S.cells(b)
        for key, label, fmt in (("logic_cells", "logic cells", str), ("logic_um2", "logic cell area um2", num),
                                ("logic_transistors", "logic transistors", str),
                                ("port_buffer_um2", "port buffer area um2", num)):
            ours, kit = float(c[key]), number(S.kit(b, "netlist", key))
            rows.append("| %s | %s | %s | %s | %s |" % (
                b, label, T(("cells", b, key), fmt(c[key])), T(("kitcells", b, key), fig(S.kit(b, "netlist", key))),
                T(("cellratio", b, key), num(ours / kit))))
    return "\n".join(rows)


def sec_kit_mapped_kinds(S):
    """Cells by type in the mapped blocks: ours, the kit's, and the AND-OR-invert family's share."""
    out = []
    for b in MAPPED:
        c = S.cells(b)
        kit = S._get("kitkinds_" + b, lambda: {k: int(v) for k, v in S.kit_kinds(b).items()})
        ours = ", ".join("%s %s" % (k, T(("kinds", b, k), n)) for k, n in sorted(c["kinds"].items(), key=lambda kv: (-kv[1], kv[0])))
        kits = ", ".join("%s %s" % (k.replace("sg13g2_", ""), T(("kitkinds", b, k), n))
                         for k, n in sorted(kit.items(), key=lambda kv: (-kv[1], kv[0])))
        fam = sum(c["kinds"].get(k, 0) for k in AOI_FAMILY)
        out += ["**%s, ours** (%s logic cells): %s." % (b, T(("cells", b, "logic"), c["logic_cells"]), ours), "",
                "**%s, kit** (%s logic cells): %s." % (b, T(("kitcells", b, "logic_cells"), S.kit(b, "netlist", "logic_cells")), kits), "",
                "AND-OR-invert family (issue 15) in ours: %s of %s logic cells (%s)." % (
                    T(("family", b), fam), T(("cells", b, "logic2"), c["logic_cells"]),
                    ", ".join("%s %s" % (k, T(("family", b, k), c["kinds"].get(k, 0))) for k in AOI_FAMILY))]
    return "\n".join(out)


def sec_blocks_spice(S):
    rows = ["| block | output | start | STA ns | ngspice ns (worse edge) | ngspice / STA | "
            "rise: ngspice / STA ns | fall: ngspice / STA ns |", "|---|---|---|---|---|---|---|---|"]
    for b in SPICED:
        for o in yk.block_outputs(b):
            sp = lambda k: T(("spice", b, o, k), fig(S.spice(b, o, k)))  # noqa: E731
            rows.append("| %s | %s | %s | %s | %s | %s | %s / %s | %s / %s |" % (
                b, o, S.spice(b, o, "start"), t_ours(S, b, "typ", o), sp("spice_ns"), sp("ratio"),
                sp("spice_rise_ns"), sp("sta_rise_ns"), sp("spice_fall_ns"), sp("sta_fall_ns")))
    rs = spice_edges(S)
    devs = ", ".join("%s %s" % (b, T(("spice", b, "devices"), S.spice(b, yk.block_outputs(b)[0], "devices")))
                     for b in SPICED)
    rows += ["", "ngspice / STA on the worse edge: %s; edge by edge (rise and fall of every path): %s to %s.\n"
             "Devices in the path decks: %s." % (spice_range(S), T(("spice", "edge", "min"), num(min(rs))),
                                                 T(("spice", "edge", "max"), num(max(rs))), devs)]
    return "\n".join(rows)


def sec_blocks_power(S):
    p = lambda k: T(("power", k), fig(S.power(k)))  # noqa: E731
    return ("OpenSTA %s uW, ngspice %s uW: OpenSTA / ngspice = %s (%s single-input toggles, %s cells)."
            % (p("sta_uW"), p("spice_uW"), p("ratio"), S.power("toggles"), S.power("cells")))


def sec_readme_blocks(S):
    drc, lvs = drc_lvs(S)
    ant = {b: S.signoff(b, "antenna") for b in BLOCKS}
    lab = {b: S.signoff(b, "labels") for b in BLOCKS}

    def pair(q, side):
        f = t_ours if side == "ours" else t_kit
        return "%s / %s" % (f(S, "cmp64_tree", "typ", q), f(S, "cmp64_mod", "typ", q))
    return ("Each routed GDS: kit DRC (--no_density) %s, kit LVS %s,\n"
            "Icarus equivalence with the reference. After OpenRCX extraction, typ: t_A_LT_B %s ns,\n"
            "t_A_EQU_B %s ns (tree / modified); ngspice / STA on the extracted critical paths %s;\n"
            "the same RTL on the kit's cells %s and %s ns (docs/blocks-kit.md, `make kit-blocks`, not in CI).\n"
            "alu32 (our RTL, mapped by ABC on both libraries): t_Y %s ns against the kit's %s ns, core area\n"
            "%s x the kit's, %s of its %s logic cells from the AND-OR-invert family.\n"
            "`make signoff` (docs/signoff.md): the kit's antenna check gives %s and our top-level\n"
            "label deck (decks/toplabels.drc) %s. The kit's density rules are not met: even after the kit's\n"
            "filler inside a seal-ring frame every block stays below the global minimums (an open goal,\n"
            "docs/open-goals.md; figures per layer in docs/signoff.md, \"Density\")."
            % (every(drc, "drc", "items"), every(lvs, "lvs"),
               pair("A_LT_B", "ours"), pair("A_EQU_B", "ours"), spice_range(S),
               pair("A_LT_B", "kit"), pair("A_EQU_B", "kit"),
               t_ours(S, "alu32", "typ", "Y"), t_kit(S, "alu32", "typ", "Y"), t_ratio(S, "alu32", "typ", "area"),
               T(("family", "alu32"), sum(S.cells("alu32")["kinds"].get(k, 0) for k in AOI_FAMILY)),
               T(("cells", "alu32", "logic"), S.cells("alu32")["logic_cells"]),
               every(ant, "antenna", "items"), every(lab, "labels", "items")))


SECTIONS = {
    "blocks-table": ("blocks", sec_blocks_table),
    "blocks-timing": ("blocks", sec_blocks_timing),
    "blocks-vs-kit": ("blocks", sec_blocks_vs_kit),
    "blocks-spice": ("blocks", sec_blocks_spice),
    "blocks-power": ("blocks", sec_blocks_power),
    "kit-cells": ("kit", sec_kit_cells),
    "kit-compare": ("kit", sec_kit_compare),
    "kit-flow": ("kit", sec_kit_flow),
    "kit-mapped": ("kit", sec_kit_mapped),
    "kit-mapped-kinds": ("kit", sec_kit_mapped_kinds),
    "readme-blocks": ("readme", sec_readme_blocks),
}


def begin(name):
    return "<!-- figures:%s made by scripts/figures.py, checked by tests/suites/36_figures.py -->" % name


def end(name):
    return "<!-- /figures:%s -->" % name


def find(text, name):
    """(start, stop) of the body of section name in text (between its marker lines), or None."""
    b, e = begin(name) + "\n", "\n" + end(name)
    if text.count(b) != 1 or text.count(e) != 1:
        return None
    i = text.index(b) + len(b)
    j = text.index(e)
    return (i, j) if j >= i else None


def render(name, S=None):
    """Tagged text of one section (plain() for the document). A source it cannot read or use is a
    SourceError naming the section and what went wrong, never a crash or a figure left out."""
    try:
        return SECTIONS[name][1](S or Sources())
    except (ValueError, KeyError, IndexError, ZeroDivisionError, TypeError, AttributeError, OSError) as e:
        raise SourceError("%s: %s: %s" % (name, type(e).__name__, e))


# ---------------------------------------------------------------- comparison
def numbers_match(x, y):
    """Same text outside numbers; each pair of numbers within REL_TOL (scripts/yarqkit.py numbers_match)."""
    return yk.numbers_match(x, y, REL_TOL)



def compare(committed, regenerated):
    """'' when the two section texts match (numbers within REL_TOL), else the first difference."""
    a, b = committed.split("\n"), regenerated.split("\n")
    if len(a) != len(b):
        return "%d lines, regenerated %d" % (len(a), len(b))
    for k, (x, y) in enumerate(zip(a, b)):
        if x != y and not numbers_match(x, y):
            return "line %d: '%s' vs regenerated '%s'" % (k + 1, x.strip()[:160], y.strip()[:160])
    return ""


def spans(rendered):
    """[(start, stop, key)] of the tagged figures in plain(rendered)."""
    out, removed = [], 0
    for m in TAG.finditer(rendered):
        start = m.start() - removed
        out.append((start, start + len(m.group(2)), m.group(1)))
        removed += len(m.group(0)) - len(m.group(2))
    return out


def committed_figures(committed, rendered):
    """{key: text as the committed section writes it}: the committed section's numbers matched by position
    to the tagged figures of the rendered one (call after compare() found the two alike)."""
    toks_r = [(t.start(), t.end()) for t in NUM.finditer(plain(rendered))]
    toks_c = [t.group(0) for t in NUM.finditer(committed)]
    if len(toks_r) != len(toks_c):
        return {}
    at = {(a, b): key for a, b, key in spans(rendered)}
    return {at[se]: toks_c[k] for k, se in enumerate(toks_r) if se in at}


# ---------------------------------------------------------------- figures in written prose
# A figure is a number with a decimal point, or one followed by a unit; integers without a unit (bit and
# input counts, transistor counts "16 T", issue numbers) and numbers inside names (AND8_X1, cmp64, A[63],
# M2.b, 1p20V), code spans and fenced code are not figures.
UNIT = r"(?:%|x\b|um2\b|um\b|nm\b|ns\b|ps\b|fF\b|pF\b|pW\b|fJ\b|uW\b|mW\b|s\b|min\b|MHz\b|GHz\b|V\b|C\b)"
FIGURE = re.compile(r"(?<![\w.\[=])(?:\d+\.\d+(?!\.?\d)|\d+(?=\s?" + UNIT + r"))")


def _src(rel):
    p = path(rel)
    if not os.path.isfile(p):
        raise SourceError("%s missing" % rel)
    return open(p).read()


def _re(rel, pattern, cast=float):
    m = re.search(pattern, _src(rel), re.M)
    if not m:
        raise SourceError("%s: no %s" % (rel, pattern))
    return cast(m.group(1))


def _tap_pitch():
    t = "flow/platform/tapcell.tcl"
    return _re(t, r"set pitch \[expr \{(\d+) \* \$site_w\}\]") * _re(t, r"set site_w \[expr \{round\(([\d.]+) \* \$dbu\)\}\]")


def _typ_corner():
    import bench as B
    _, vdd, temp = B.CORNERS["typ_1p20V_25C"]
    return [vdd, temp]


def _block_spice(name):
    import block_spice
    return getattr(block_spice, name)


def _block_power(name):
    import block_power
    return getattr(block_power, name)


GOALS_SRC = "tests/suites/37_block_goals.py"


def _lib_pct(key):
    return _re("lib/yarq_typ_1p20V_25C.lib", r"^\s*%s\s*:\s*([\d.]+);" % key)


def _setting(key):
    """One value of an ORFS setting, the same in every flow/blocks/*.mk but cells_all.mk and flow/kit/*.mk."""
    vals = set()
    for d in ("flow/blocks", "flow/kit"):
        for f in sorted(os.listdir(path(d))):
            if f.endswith(".mk") and not f.startswith("cells_all"):
                vals.add(_re(os.path.join(d, f), r"^export %s\s*=\s*([\d.]+)" % key))
    if len(vals) != 1:
        raise SourceError("%s differs between the block configs: %s" % (key, sorted(vals)))
    return vals.pop()


SDC = "flow/blocks/comb.sdc"
# Settings and constants written in the prose of the documents: (documents, phrase with one group per
# number, the numbers' source, the values they must equal). Everything else in the prose is no figure.
CONSTANTS = [
    (("blocks", "readme"), r"Metal1 followpins (\d+\.\d+) um", "flow/platform/pdn.tcl",
     lambda: [_re("flow/platform/pdn.tcl", r"-layer \{Metal1\} -width \{([\d.]+)\} -followpins")]),
    (("blocks", "readme"), r"every (\d+\.\d+) um", "flow/platform/tapcell.tcl (pitch in sites x site width)",
     lambda: [_tap_pitch()]),
    (("blocks",), r"input activity (\d+\.\d+) per clock period", "scripts/block_timing.py --activity default",
     lambda: [_re("scripts/block_timing.py", r'"--activity", default="([\d.]+)"')]),
    (("kit",), r"-activity (\d+\.\d+) on vclk", "scripts/block_timing.py --activity default",
     lambda: [_re("scripts/block_timing.py", r'"--activity", default="([\d.]+)"')]),
    (("kit",), r"toggles in\s+(\d+\.\d+) of the clock periods", "scripts/block_timing.py --activity default",
     lambda: [_re("scripts/block_timing.py", r'"--activity", default="([\d.]+)"')]),
    (("blocks",), r"mos_tt, (\d+\.\d+) V, (\d+) C", "char/bench.py CORNERS (typ)", _typ_corner),
    (("blocks",), r"input ramps (\d+\.\d+) ns (\d+)-(\d+) %", "scripts/block_spice.py SLEW_NS, Liberty slew thresholds",
     lambda: [_block_spice("SLEW_NS"), _lib_pct("slew_lower_threshold_pct_rise"),
              _lib_pct("slew_upper_threshold_pct_rise")]),
    (("blocks",), r"(\d+) fF on each output", "scripts/block_spice.py LOAD_F",
     lambda: [round(_block_spice("LOAD_F") * 1e15, 9)]),
    (("blocks",), r"delays (\d+)-(\d+) %", "Liberty input/output thresholds",
     lambda: [_lib_pct("input_threshold_pct_rise"), _lib_pct("output_threshold_pct_rise")]),
    (("blocks",), r"Band of the test, (\d+\.\d+)-(\d+\.\d+)", "tests/suites/72_block_spice.py BAND",
     lambda: [_re("tests/suites/72_block_spice.py", r"^BAND = \(([\d.]+),"),
              _re("tests/suites/72_block_spice.py", r"^BAND = \([\d.]+, ([\d.]+)\)")]),
    (("blocks",), r"drives\s+\d+ periods of (\d+\.\d+) ns", "scripts/block_power.py PERIOD_NS",
     lambda: [_block_power("PERIOD_NS")]),
    (("blocks",), r"(\d+\.\d+) ns input ramps", "scripts/block_power.py RAMP_NS", lambda: [_block_power("RAMP_NS")]),
    (("blocks",), r"Band (\d+\.\d+)-(\d+\.\d+), from what differs", "tests/suites/74_block_power.py BAND",
     lambda: [_re("tests/suites/74_block_power.py", r"^BAND = \(([\d.]+),"),
              _re("tests/suites/74_block_power.py", r"^BAND = \([\d.]+, ([\d.]+)\)")]),
    (("kit",), r"core area <= (\d+\.\d+)x, power <= (\d+\.\d+)x, t_A_LT_B and t_A_EQU_B <= (\d+\.\d+)x",
     "tests/suites/37_block_goals.py GOALS",
     lambda: [_re(GOALS_SRC, r'"core_area": \("area_um2", ([\d.]+)\)'), _re(GOALS_SRC, r'"power": \("power_uW", ([\d.]+)\)'),
              _re(GOALS_SRC, r'"t_A_LT_B": \("t_A_LT_B_ns", ([\d.]+)\)')]),
    (("kit",), r"vclk (\d+\.\d+) ns", SDC, lambda: [_re(SDC, r"create_clock -name vclk -period ([\d.]+)")]),
    (("kit",), r"input\s+transition (\d+\.\d+) ns", SDC, lambda: [_re(SDC, r"set_input_transition ([\d.]+)")]),
    (("kit",), r"output load (\d+) fF", SDC, lambda: [round(_re(SDC, r"set_load ([\d.]+)") * 1000, 9)]),
    (("kit",), r"CORE_UTILIZATION (\d+)", "flow/blocks/*.mk but cells_all.mk, flow/kit/*.mk",
     lambda: [_setting("CORE_UTILIZATION")]),
    (("kit",), r"PLACE_DENSITY (\d+\.\d+)", "flow/blocks/*.mk but cells_all.mk, flow/kit/*.mk", lambda: [_setting("PLACE_DENSITY")]),
]


def prose(doc, text):
    """The written (not generated) part of a document that these checks cover, with everything else blanked (same
    length, so offsets stay): generated sections, code, and for the README all but its Blocks section."""
    keep = list(text)

    def blank(a, b):
        for k in range(a, b):
            if keep[k] != "\n":
                keep[k] = " "
    if doc == "readme":
        a = text.find("\n## Blocks")
        b = text.find("\n## ", a + 1) if a >= 0 else -1
        blank(0, a if a >= 0 else len(text))
        if b >= 0:
            blank(b, len(text))
    for n, (d, _) in SECTIONS.items():
        if d == doc:
            i = text.find(begin(n))
            j = text.find(end(n))
            if i >= 0 and j > i:
                blank(i, j + len(end(n)))
    for m in re.finditer(r"```.*?```|`[^`\n]*`", text, re.S):
        blank(m.start(), m.end())
    return "".join(keep)


def check_constants(doc, text):
    """[problems] of the CONSTANTS phrases of one document (each present, each number equal to its source),
    and [(start, stop)] spans of their numbers."""
    bad, covered = [], []
    body = prose(doc, text)
    for docs, phrase, src, value in CONSTANTS:
        if doc not in docs:
            continue
        ms = list(re.finditer(phrase, body))
        if not ms:
            bad.append("phrase /%s/ not found" % phrase)
            continue
        try:
            want = value()
        except SourceError as e:
            bad.append(str(e))
            continue
        for m in ms:
            got = [float(g) for g in m.groups()]
            if len(got) != len(want) or any(abs(g - w) > 1e-9 * max(1.0, abs(w)) for g, w in zip(got, want)):
                bad.append("'%s' but %s gives %s" % (m.group(0), src, ", ".join("%g" % w for w in want)))
            covered += [m.span(k + 1) for k in range(len(m.groups()))]
    return bad, covered


def stray_figures(doc, text, covered=()):
    """Figures in the checked prose of a document that are neither generated nor a checked constant:
    [(line number, token, line)]."""
    body = prose(doc, text)
    out = []
    for m in FIGURE.finditer(body):
        if any(a <= m.start() and m.end() <= b for a, b in covered):
            continue
        line = text.count("\n", 0, m.start()) + 1
        out.append((line, m.group(0), text.splitlines()[line - 1].strip()))
    return out


# docs/compare.md notes: a quoted figure is '<column> <ratio>' after the cell it belongs to.
NOTE_CLAIM = re.compile(r"(two-gate area|area|Cin|delay|leakage|energy) (\d+\.\d+)")
COMPARE_COLS = {"area": 2, "Cin": 3, "delay": 4, "leakage": 5, "energy": 6}


def compare_ratios(text):
    """{(cell, column): ratio text} of docs/compare.md's cell table and two-function table."""
    out = {}
    for line in text.split("<!-- notes:")[0].splitlines():
        w = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(w) == 7 and w[0] and not w[0].startswith(("cell", "---", "kit cell", "sg13g2", "median")):
            for col, k in COMPARE_COLS.items():
                m = re.search(r"\(([^)]*)\)\s*$", w[k])
                if m:
                    out[(w[0], col)] = m.group(1)
        elif len(w) == 3 and " + " in w[1]:
            m = re.search(r"\(([^)]*)\)\s*$", w[2])
            if m:
                out[(w[0], "two-gate area")] = m.group(1)
    return out


def check_notes(text):
    """[problems] of the written notes of docs/compare.md: every figure is a claim '<column> <ratio>'
    that equals the table's text for the last cell named before it in its bullet."""
    if "<!-- notes:" not in text:
        return ["no notes marker"]
    head, notes = text.split("<!-- notes:", 1)
    off = len(head)
    table = compare_ratios(text)
    cells = sorted({c for c, _ in table}, key=len, reverse=True)
    cell_re = re.compile(r"\b(%s)\b" % "|".join(re.escape(c) for c in cells)) if cells else None
    bad, covered = [], []
    for m in NOTE_CLAIM.finditer(notes):
        bullet_start = max(notes.rfind("\n- ", 0, m.start()), notes.rfind("\n\n", 0, m.start()))
        named = list(cell_re.finditer(notes, bullet_start, m.start())) if cell_re else []
        line = text.count("\n", 0, off + m.start()) + 1
        if not named:
            bad.append("line %d: '%s' follows no cell of the table" % (line, m.group(0)))
            continue
        cell = named[-1].group(1)
        want = table.get((cell, m.group(1)))
        if want != m.group(2):
            bad.append("line %d: %s %s %s, the table says %s" % (line, cell, m.group(1), m.group(2), want))
        covered.append((off + m.start(2), off + m.end(2)))
    for m in FIGURE.finditer(notes):
        if not any(a <= off + m.start() and off + m.end() <= b for a, b in covered):
            line = text.count("\n", 0, off + m.start()) + 1
            bad.append("line %d: '%s' is no '<column> <ratio>' claim" % (line, m.group(0)))
    return bad


def main():
    args = sys.argv[1:]
    check = "--check" in args
    names = [a for a in args if a != "--check"] or list(SECTIONS)
    bad = [n for n in names if n not in SECTIONS]
    if bad:
        sys.exit("figures: no section %s (%s)" % (bad[0], ", ".join(SECTIONS)))
    S = Sources()
    for d, p in DOCS.items():
        if not os.path.isfile(path(p)):
            print("figures: %s missing" % p)
            sys.exit(2)
    texts = {d: open(path(p)).read() for d, p in DOCS.items()}
    status = 0
    for n in names:
        doc = SECTIONS[n][0]
        try:
            body = plain(render(n, S))
        except SourceError as e:
            print("figures: %s: %s" % (n, e))
            sys.exit(2)
        span = find(texts[doc], n)
        if span is None:
            print("figures: %s: no single %s ... %s in %s" % (n, begin(n), end(n), DOCS[doc]))
            status = 1
            continue
        old = texts[doc][span[0]:span[1]]
        if check:
            why = compare(old, body)
            print(("ok   %s" % n) if not why else ("DIFF %s (%s): %s" % (n, DOCS[doc], why)))
            status = status or (1 if why else 0)
        else:
            texts[doc] = texts[doc][:span[0]] + body + texts[doc][span[1]:]
    if not check:
        for d, p in DOCS.items():
            if texts[d] != open(path(p)).read():
                open(path(p), "w").write(texts[d])
                print("figures: wrote %s" % p)
    sys.exit(status)


if __name__ == "__main__":
    main()
