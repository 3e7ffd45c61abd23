"""Liberty reader of the verification bench (independent of char/: own tokenizer, own model).

parse(text, path) -> Node tree; every node and attribute keeps its text span, so a planted fault can edit
the text and the damaged copy is read by the same code. library(text, path) -> Lib: units, thresholds,
VDD, temperature and every cell, pin, arc and table converted to SI (s, F, J, W, V).
Bad input raises LibError with one line naming the file, the line and the problem.
"""
import bisect
import re


class LibError(Exception):
    pass


# Tokens: comment, string, line continuation, punctuation, word (numbers and names).
_TOK = re.compile(r'(/\*.*?\*/)|("(?:[^"\\\n]|\\.)*")|(\\\r?\n)|([{}();:,])|([^\s{}();:,"]+)', re.S)
_WS = re.compile(r"\s*")


class Node:
    """A group `kind (args) { ... }`. attrs: name -> str (simple) or [str] (complex attribute);
    spans: name -> (start, end) of the attribute's value text; start/end: the whole group."""

    def __init__(self, kind, args, start, line):
        self.kind, self.args, self.start, self.end, self.line = kind, args, start, None, line
        self.attrs, self.spans, self.groups = {}, {}, []

    def sub(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def name(self):
        return self.args[0] if self.args else ""


def _tokens(text, path):
    out, pos, n = [], 0, len(text)
    while True:
        pos = _WS.match(text, pos).end()
        if pos >= n:
            return out
        m = _TOK.match(text, pos)
        if not m:
            line = text.count("\n", 0, pos) + 1
            raise LibError(f"{path}: line {line}: cannot read {text[pos:pos + 20]!r}")
        if m.group(1) is None and m.group(3) is None:
            out.append((m.group(0), m.start(), m.end()))
        pos = m.end()


def _unquote(t):
    return t[1:-1] if t.startswith('"') and t.endswith('"') else t


def parse(text, path):
    toks = _tokens(text, path)
    i = 0
    starts = [m.end() for m in re.finditer("\n", text)]

    def line_of(k):
        return bisect.bisect_right(starts, toks[min(k, len(toks) - 1)][1]) + 1

    def fail(k, why):
        raise LibError(f"{path}: line {line_of(k)}: {why}")

    def tok(k):
        if k >= len(toks):
            fail(len(toks) - 1, "unexpected end of file (unclosed group?)")
        return toks[k][0]

    def body(g):
        nonlocal i
        while tok(i) != "}":
            name = tok(i)
            if name in "{}();:,":
                fail(i, f"expected an attribute or group name, found '{name}'")
            i += 1
            if tok(i) == ":":  # simple attribute: name : value ;  (value ends at ';' or the line end)
                v0 = i + 1
                i += 1
                while tok(i) not in (";", "}") and "\n" not in text[toks[v0][1]:toks[i][1]]:
                    i += 1
                if i == v0:
                    fail(i, f"attribute {name} has no value")
                g.attrs[name] = _unquote(" ".join(t[0] for t in toks[v0:i]))
                g.spans[name] = (toks[v0][1], toks[i - 1][2])
                if tok(i) == ";":
                    i += 1
            elif tok(i) == "(":  # group or complex attribute
                i += 1
                args, a0 = [], i
                while tok(i) != ")":
                    if tok(i) in "{};":
                        fail(i, f"unclosed '(' after {name}")
                    if tok(i) != ",":
                        args.append(_unquote(tok(i)))
                    i += 1
                span = (toks[a0][1] if a0 < i else toks[i][1], toks[i][1])
                i += 1
                if i < len(toks) and tok(i) == "{":
                    sub = Node(name, args, toks[a0 - 2][1], line_of(a0))
                    i += 1
                    body(sub)
                    sub.end = toks[i - 1][2]
                    g.groups.append(sub)
                else:
                    g.attrs[name] = args
                    g.spans[name] = span
                    if i < len(toks) and tok(i) == ";":
                        i += 1
            else:
                fail(i, f"expected ':' or '(' after {name}, found '{tok(i)}'")
        i += 1

    if not toks or toks[0][0] != "library":
        raise LibError(f"{path}: not a Liberty file (does not start with 'library')")
    toks.append(("}", len(text), len(text)))  # closes the root
    root = Node("root", [], 0, 1)
    body(root)
    if i != len(toks) or len(root.groups) != 1:
        raise LibError(f"{path}: text after the library group")
    return root.groups[0]


# ---- units ----------------------------------------------------------------------------------------
_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _unit(value, base, path, what):
    """'1ns' -> 1e-9 for base 's'; '10ps' -> 1e-11."""
    m = re.fullmatch(r"\s*([0-9.]+)\s*([fpnumk]?)" + base + r"\s*", value, re.I if base != "s" else 0)
    if not m:
        raise LibError(f"{path}: {what} '{value}' is not a number with a {base} unit")
    return float(m.group(1)) * _PREFIX[m.group(2).lower() if base != "s" else m.group(2)]


def _need(node, name, path):
    if name not in node.attrs:
        raise LibError(f"{path}: line {node.line}: {node.kind} {node.name()} has no {name}")
    return node.attrs[name]


def _num(s, path, what):
    try:
        return float(s)
    except (TypeError, ValueError):
        raise LibError(f"{path}: {what}: '{s}' is not a number") from None


def _list(s, path, what):
    return [_num(x, path, what) for x in s.replace("\\", " ").split(",") if x.strip()]


# ---- model ----------------------------------------------------------------------------------------
class Table:
    def __init__(self, kind, slews, loads, values, node):
        self.kind, self.slews, self.loads, self.values, self.node = kind, slews, loads, values, node


class Lib:
    """Everything in SI units. cells: {name: {"pins": {...}, "leak": W, "when": [(expr, W)], "node"}};
    pin: {"dir", "function", "max_cap", "max_tr", "cap": {...}, "timing": [arc], "power": [arc]};
    arc: {"related", "sense", "tables": {kind: Table}, "node"}."""


SLEW_VARS = ("input_net_transition", "input_transition_time")
LOAD_VARS = ("total_output_net_capacitance",)
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


def library(text, path):
    root = parse(text, path)
    L = Lib()
    L.path, L.text, L.root, L.name = path, text, root, root.name()
    # Units: time_unit, capacitive_load_unit, voltage_unit, leakage_power_unit. Internal energy is in
    # capacitive_load_unit x voltage_unit^2 (Liberty's rule; pF x V^2 = pJ).
    L.t_unit = _unit(_need(root, "time_unit", path), "s", path, "time_unit")
    cu = root.attrs.get("capacitive_load_unit")
    if not isinstance(cu, list) or len(cu) != 2 or cu[1].lower() not in ("ff", "pf", "nf"):
        raise LibError(f"{path}: capacitive_load_unit must be (N, ff|pf|nf), found {cu!r}")
    L.c_unit = _num(cu[0], path, "capacitive_load_unit") * _PREFIX[cu[1][0].lower()]
    L.v_unit = _unit(_need(root, "voltage_unit", path), "V", path, "voltage_unit")
    L.p_unit = _unit(_need(root, "leakage_power_unit", path), "W", path, "leakage_power_unit")
    L.e_unit = L.c_unit * L.v_unit ** 2
    L.vdd = _num(_need(root, "nom_voltage", path), path, "nom_voltage") * L.v_unit
    L.temp = _num(_need(root, "nom_temperature", path), path, "nom_temperature")
    th = {}
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
        th[k] = _num(_need(root, k, path), path, k) / 100.0
    L.th = th
    L.derate = _num(root.attrs.get("slew_derate_from_library", "1"), path, "slew_derate_from_library")
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for g in root.sub(kind):
            templates[g.name()] = g
    L.cells = {}
    for c in root.sub("cell"):
        L.cells[c.name()] = _cell(c, L, templates, path)
    if not L.cells:
        raise LibError(f"{path}: no cells")
    return L


def _table(g, L, templates, path, scale):
    """A 2-D table in SI: (slews s, loads F, values[slew][load]). Axes from the template's variables."""
    where = f"line {g.line}: {g.kind}"
    t = templates.get(g.name())
    if t is None:
        raise LibError(f"{path}: {where}: unknown template '{g.name()}'")
    v1, v2 = t.attrs.get("variable_1"), t.attrs.get("variable_2")
    if v1 in SLEW_VARS and v2 in LOAD_VARS:
        swap = False
    elif v2 in SLEW_VARS and v1 in LOAD_VARS:
        swap = True
    else:
        raise LibError(f"{path}: {where}: template {g.name()} axes {v1}, {v2} are not slew x load")
    i1 = g.attrs.get("index_1", t.attrs.get("index_1"))
    i2 = g.attrs.get("index_2", t.attrs.get("index_2"))
    if i1 is None or i2 is None or "values" not in g.attrs:
        raise LibError(f"{path}: {where}: index_1/index_2/values missing")
    a1, a2 = _list(i1[0], path, where), _list(i2[0], path, where)
    rows = [_list(r, path, where) for r in g.attrs["values"]]
    if len(rows) != len(a1) or any(len(r) != len(a2) for r in rows):
        raise LibError(f"{path}: {where}: values are not {len(a1)} x {len(a2)}")
    if swap:
        a1, a2, rows = a2, a1, [list(r) for r in zip(*rows)]
    slews = [x * L.t_unit for x in a1]
    loads = [x * L.c_unit for x in a2]
    return Table(g.kind, slews, loads, [[x * scale for x in r] for r in rows], g)


def _cell(c, L, templates, path):
    cell = {"name": c.name(), "node": c, "pins": {}, "when": []}
    cell["leak"] = _num(_need(c, "cell_leakage_power", path), path, f"{c.name()} cell_leakage_power") * L.p_unit
    for g in c.sub("leakage_power"):
        w = g.attrs.get("when")
        if w is None:
            raise LibError(f"{path}: line {g.line}: leakage_power of {c.name()} without when")
        cell["when"].append((w, _num(_need(g, "value", path), path, "leakage value") * L.p_unit, g))
    for p in c.sub("pin"):
        pin = {"name": p.name(), "node": p, "dir": p.attrs.get("direction"), "function": p.attrs.get("function"),
               "timing": [], "power": [], "cap": {}}
        if pin["dir"] not in ("input", "output"):
            raise LibError(f"{path}: line {p.line}: pin {c.name()}.{p.name()} direction {pin['dir']!r}")
        if "max_capacitance" in p.attrs:
            pin["max_cap"] = _num(p.attrs["max_capacitance"], path, "max_capacitance") * L.c_unit
        if "max_transition" in p.attrs:
            pin["max_tr"] = _num(p.attrs["max_transition"], path, "max_transition") * L.t_unit
        for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if k in p.attrs:
                pin["cap"][k] = _num(p.attrs[k], path, k) * L.c_unit
        for k in ("rise_capacitance_range", "fall_capacitance_range"):
            if k in p.attrs:
                v = p.attrs[k]
                if len(v) != 2:
                    raise LibError(f"{path}: line {p.line}: {k} needs two numbers")
                pin["cap"][k] = [_num(x, path, k) * L.c_unit for x in v]
        for t in p.sub("timing"):
            arc = {"related": t.attrs.get("related_pin"), "sense": t.attrs.get("timing_sense"),
                   "type": t.attrs.get("timing_type", "combinational"), "node": t, "tables": {}}
            for g in t.groups:
                if g.kind in TIMING_TABLES:
                    arc["tables"][g.kind] = _table(g, L, templates, path, L.t_unit)
            pin["timing"].append(arc)
        for t in p.sub("internal_power"):
            arc = {"related": t.attrs.get("related_pin"), "node": t, "tables": {}}
            for g in t.groups:
                if g.kind in POWER_TABLES:
                    arc["tables"][g.kind] = _table(g, L, templates, path, L.e_unit)
            pin["power"].append(arc)
        cell["pins"][p.name()] = pin
    cell["inputs"] = [n for n, p in cell["pins"].items() if p["dir"] == "input"]
    cell["outputs"] = [n for n, p in cell["pins"].items() if p["dir"] == "output"]
    return cell
