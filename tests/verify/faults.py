"""Planted faults: text edits on in-memory copies of a committed Liberty, judged by bench.compare()
against the simulations already made (no re-simulation). A fault is caught when the damaged copy gives
the target cell (or the library) a problem the intact file does not have.
"""
import re

import bench as B
import liberty as LB

_ROW = re.compile(r'"([^"]*)"')


def edit_spans(text, edits):
    """edits: [(start, end, new text)], applied from the end so the offsets stay valid."""
    for s, e, new in sorted(edits, reverse=True):
        text = text[:s] + new + text[e:]
    return text


def table_values(text, node):
    """Rows of a table group's values (file order) as lists of strings, and the attribute's span."""
    s, e = node.spans["values"]
    return [r.split(",") for r in _ROW.findall(text[s:e])], (s, e)


def values_edit(text, node, fn):
    """One edit that rewrites a table's values: fn(rows of floats) -> rows of floats (same shape)."""
    rows, (s, e) = table_values(text, node)
    new = fn([[float(x) for x in r] for r in rows])
    body = ", \\\n".join('"' + ", ".join(f"{x:.6g}" for x in r) + '"' for r in new)
    return (s, e, body + " \\\n")


def caught(lib_text, path, corner, results, ports, base, cell=None):
    """Problems the damaged text adds to `cell` (or to any cell) over the intact report `base`.
    A damaged copy the reader refuses counts as caught."""
    try:
        lib = LB.library(lib_text, path)
    except LB.LibError as e:
        return [f"unreadable: {e}"]
    R = B.compare(lib, corner, results, ports)
    new = []
    for c, probs in R.problems.items():
        if cell is None or c == cell:
            new += [p for p in probs if p not in base.problems.get(c, [])]
    return new


def find_arc(lib, cell, rel, out):
    for a in lib.cells[cell]["pins"][out]["timing"]:
        if a["related"] == rel:
            return a
    raise B.BenchError(f"{lib.path}: planted fault needs arc {rel}->{out} of {cell}")


def doubled(lib, cell, rel, out, kind="cell_rise"):
    t = find_arc(lib, cell, rel, out)["tables"][kind]
    return edit_spans(lib.text, [values_edit(lib.text, t.node, lambda rows: [[2 * x for x in r] for r in rows])])


def swap_rise_fall(lib):
    """cell_rise and cell_fall values exchanged on the first arc whose rise and fall differ by more than
    20 % at each of the three compared points. Returns (text, cell, label)."""
    for cname, cell in sorted(lib.cells.items()):
        for out in cell["outputs"]:
            for a in cell["pins"][out]["timing"]:
                r, f = a["tables"].get("cell_rise"), a["tables"].get("cell_fall")
                if r is None or f is None:
                    continue
                pts = B.diag_points(r)
                if all(abs(r.values[i][j] / f.values[i][j] - 1) > 0.2 for i, j, _, _ in pts):
                    (rs, re_), (fs, fe) = r.node.spans["values"], f.node.spans["values"]
                    text = edit_spans(lib.text, [(rs, re_, lib.text[fs:fe]), (fs, fe, lib.text[rs:re_])])
                    return text, cname, f"{a['related']}->{out}"
    raise B.BenchError(f"{lib.path}: no arc with rise and fall more than 20 % apart")


def flip_sense(lib, cell, rel, out):
    a = find_arc(lib, cell, rel, out)
    s, e = a["node"].spans["timing_sense"]
    new = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}.get(a["sense"], "positive_unate")
    return edit_spans(lib.text, [(s, e, new)])


def scale_attr(lib, cell, pin, attr, k):
    node = lib.cells[cell]["pins"][pin]["node"]
    s, e = node.spans[attr]
    return edit_spans(lib.text, [(s, e, f"{float(lib.text[s:e]) * k:.6g}")])


def maxcap_first_index(lib):
    """The first output limited below the last load index gets the first load index. (text, cell, pin)"""
    for cname, cell in sorted(lib.cells.items()):
        for out in cell["outputs"]:
            p = cell["pins"][out]
            if not p["timing"] or "max_cap" not in p:
                continue
            t = p["timing"][0]["tables"]["cell_rise"]
            if p["max_cap"] < t.loads[-1]:
                s, e = p["node"].spans["max_capacitance"]
                first = t.loads[0] / lib.c_unit
                return edit_spans(lib.text, [(s, e, f"{first:.6g}")]), cname, out
    raise B.BenchError(f"{lib.path}: no output limited below the last load index")


def best_state(lib, results, corner, cell, rel, out):
    """The delay and transition entries of rel->out at the three compared points replaced by the fastest
    side state's own simulated values (what a characteriser keeping the best state would write)."""
    a = find_arc(lib, cell, rel, out)
    ev = B.events_of(results[corner], cell)
    sens = B.sensitised(lib.cells[cell], out, cell)[rel]
    vdd = lib.vdd
    best = {}
    for i, j, s, l in B.diag_points(a["tables"]["cell_rise"]):
        for state, _ in sens:
            r = ev[(out, rel, B.skey(state), B.fkey(s), B.fkey(l))]
            for e in (0, 1):
                v = B.event_values(r, e, vdd, results[corner][cell]["leak"], lib.cells[cell]["inputs"])
                d = "rise" if v["dir"] > 0 else "fall"
                for kind, x in ((f"cell_{d}", v["delay"]), (f"{d}_transition", v["trans"] * lib.derate)):
                    k = (kind, i, j)
                    best[k] = min(best.get(k, x), x)
    edits = []
    for kind in LB.TIMING_TABLES:
        t = a["tables"][kind]

        def put(rows, kind=kind):
            for (k2, i, j), x in best.items():
                if k2 == kind:
                    rows[i][j] = x / lib.t_unit
            return rows
        edits.append(values_edit(lib.text, t.node, put))
    return edit_spans(lib.text, edits)


def time_unit_ps(lib):
    s, e = lib.root.spans["time_unit"]
    return edit_spans(lib.text, [(s, e, '"1ps"')])


def closest_delay(lib, report, quantity="delay", kinds="cell_rise|cell_fall"):
    """The compared table entry of `quantity` whose bench/Liberty ratio is closest to 1:
    (cell, rel, out, kind, i, j)."""
    best = None
    for ratio, _, label in report.ratios.get(quantity, []):
        m = re.match(r"(\S+) (\S+)->(\S+) (" + kinds + r")\[(\d+)\]\[(\d+)\]$", label)
        if m and (best is None or abs(ratio - 1) < best[0]):
            best = (abs(ratio - 1), m.group(1), m.group(2), m.group(3), m.group(4), int(m.group(5)), int(m.group(6)))
    if best is None:
        raise B.BenchError(f"{lib.path}: no compared {quantity} to scale")
    return best[1:]


def closest_pincap(lib, report):
    """The compared pin capacitance whose bench/Liberty ratio is closest to 1: (cell, pin, attribute)."""
    best = None
    for ratio, _, label in report.ratios.get("pincap", []):
        m = re.match(r"(\S+) (\S+) (rise_capacitance|fall_capacitance)$", label)
        if m and (best is None or abs(ratio - 1) < best[0]):
            best = (abs(ratio - 1), m.group(1), m.group(2), m.group(3))
    if best is None:
        raise B.BenchError(f"{lib.path}: no compared pin capacitance to scale")
    return best[1:]


def scale_entry(lib, cell, rel, out, kind, i, j, k):
    t = find_arc(lib, cell, rel, out)["tables"][kind]

    def f(rows):
        rows[i][j] *= k
        return rows
    return edit_spans(lib.text, [values_edit(lib.text, t.node, f)])
