"""Cell facts for characterisation and views, read from cells/<CELL>.stick and cells/<CELL>.cdl.

A recipe names its pins (`pin NAME input|output`), its kind (logic, tap, fill) and for each output
`function OUT = EXPR` (Verilog-style ! & | ^ and parentheses, constants 0/1/1'b0/1'b1).
Bad input raises CellError with one line naming the file and the problem.
"""
import glob
import itertools
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class CellError(Exception):
    pass


def all_cells():
    return sorted(os.path.basename(p)[:-6] for p in glob.glob(os.path.join(ROOT, "cells", "*.stick")))


_TOKEN = re.compile(r"\s*(1'b[01]|[01]|[A-Za-z_][A-Za-z0-9_]*|[!~&|^()])")


def compile_expr(expr, inputs, where):
    """Verilog-style boolean expression -> (python lambda over dict, list of names used)."""
    pos, out, names = 0, [], []
    expr = expr.strip()
    while pos < len(expr):
        m = _TOKEN.match(expr, pos)
        if not m:
            raise CellError(f"{where}: cannot parse function near '{expr[pos:]}'")
        t = m.group(1)
        pos = m.end()
        if t in ("1'b1", "1"):
            out.append("1")
        elif t in ("1'b0", "0"):
            out.append("0")
        elif t in ("!", "~"):
            out.append(" 1^")
        elif t in "&|^()":
            out.append(f" {t} ")
        else:
            if t not in inputs:
                raise CellError(f"{where}: function uses '{t}', which is not an input pin")
            names.append(t)
            out.append(f"v['{t}']")
    src = "".join(out)
    # Verilog precedence: ! > & > ^ > |  (Python: & > ^ > |, and '1^x' binds tighter via parentheses)
    src = re.sub(r" 1\^(v\['[A-Za-z0-9_]+'\]|[01])", r"(1^\1)", src)
    while " 1^" in src:  # ! applied to a parenthesised group
        i = src.index(" 1^")
        j = i + 3
        if src[j:].lstrip()[0] != "(":
            raise CellError(f"{where}: cannot parse '!' in '{expr}'")
        j = src.index("(", j)
        depth = 0
        for k in range(j, len(src)):
            depth += src[k] == "("
            depth -= src[k] == ")"
            if depth == 0:
                break
        src = src[:i] + "(1^" + src[j:k + 1] + ")" + src[k + 1:]
    try:
        f = eval("lambda v: (" + src + ") & 1")
        f({n: 0 for n in inputs})
    except Exception as e:  # noqa: BLE001
        raise CellError(f"{where}: bad function '{expr}' ({e})")
    return f, names


class Cell:
    def __init__(self, name):
        self.name = name
        self.stick = os.path.join(ROOT, "cells", name + ".stick")
        self.cdl = os.path.join(ROOT, "cells", name + ".cdl")
        self.kind = "logic"
        self.pins = []  # (name, direction) in recipe order
        self.functions = {}  # out -> expression text
        self.width_sites = None
        if not os.path.exists(self.stick):
            raise CellError(f"{self.stick}: missing")
        for n, line in enumerate(open(self.stick), 1):
            w = line.split("#")[0].split()
            if not w:
                continue
            if w[0] == "kind" and len(w) == 2:
                self.kind = w[1]
            elif w[0] == "pin":
                if len(w) != 3 or w[2] not in ("input", "output"):
                    raise CellError(f"{self.stick}:{n}: pin line must be 'pin NAME input|output'")
                self.pins.append((w[1], w[2]))
            elif w[0] == "function":
                m = re.match(r"\s*function\s+([A-Za-z_]\w*)\s*=\s*(.+?)\s*$", line.split("#")[0])
                if not m:
                    raise CellError(f"{self.stick}:{n}: function line must be 'function OUT = EXPR'")
                self.functions[m.group(1)] = m.group(2)
        self.inputs = [p for p, d in self.pins if d == "input"]
        self.outputs = [p for p, d in self.pins if d == "output"]
        self.eval = {}
        for o in self.outputs:
            if o not in self.functions:
                raise CellError(f"{self.stick}: output {o} has no function line")
            self.eval[o], _ = compile_expr(self.functions[o], self.inputs, self.stick)
        for o in self.functions:
            if o not in self.outputs:
                raise CellError(f"{self.stick}: function for {o}, which is not an output pin")
        if self.kind == "logic" and not self.outputs:
            raise CellError(f"{self.stick}: logic cell without outputs")
        self.ports = self._cdl_ports()
        for p, _ in self.pins:
            if p not in self.ports:
                raise CellError(f"{self.cdl}: .SUBCKT {name} lacks pin {p}")
        for p in ("VDD", "VSS"):
            if p not in self.ports:
                raise CellError(f"{self.cdl}: .SUBCKT {name} lacks supply {p}")

    def _cdl_ports(self):
        if not os.path.exists(self.cdl):
            raise CellError(f"{self.cdl}: missing")
        for line in open(self.cdl):
            w = line.split()
            if len(w) >= 2 and w[0].upper() == ".SUBCKT" and w[1] == self.name:
                return w[2:]
        raise CellError(f"{self.cdl}: no .SUBCKT {self.name}")

    def cdl_widths(self):
        """Total gate width (um) per device model in the schematic (w already counts every finger)."""
        return widths(l for l in open(self.cdl) if l[:1] in "MmXx")

    def truth(self, vec):
        """vec: dict input -> 0/1; returns dict output -> 0/1."""
        return {o: self.eval[o](vec) for o in self.outputs}

    def vectors(self):
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))

    def arcs(self):
        """Timing arcs: list of (inp, out, sense, [(side-vector, sense)...]) for every input that can
        toggle an output. sense is positive_unate / negative_unate / non_unate. The list holds every
        sensitising state of the other inputs (all of them, also those outside the output's function),
        ordered by sense, then by state: the characterisation writes the worst of them at each point."""
        arcs = []
        for o in self.outputs:
            for i in self.inputs:
                found = []
                others = [x for x in self.inputs if x != i]
                for bits in itertools.product((0, 1), repeat=len(others)):
                    side = dict(zip(others, bits))
                    lo = self.eval[o]({**side, i: 0})
                    hi = self.eval[o]({**side, i: 1})
                    if lo != hi:
                        found.append((side, "positive_unate" if hi else "negative_unate"))
                if not found:
                    continue
                senses = sorted({s for _, s in found})
                sense = senses[0] if len(senses) == 1 else "non_unate"
                found.sort(key=lambda f: senses.index(f[1]))  # stable: states stay in counting order
                arcs.append((i, o, sense, found))
        return arcs


def _um(v):
    v = v.lower().rstrip("m") if v.lower().endswith("um") else v.lower()
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    if v[-1] in scale:
        return float(v[:-1]) * scale[v[-1]]
    return float(v) * 1e6


def widths(lines):
    tot = {}
    for l in lines:
        w = l.split()
        model = next((x for x in w if x.startswith("sg13_")), None)
        if not model:
            continue
        mult = 1
        for x in w:
            if x.lower().startswith("m="):
                mult = int(float(x[2:]))
        wv = next(_um(x[2:]) for x in w if x.lower().startswith("w="))
        tot[model] = round(tot.get(model, 0) + wv * mult, 4)
    return tot


def load(name):
    return Cell(name)
