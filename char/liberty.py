#!/usr/bin/env python3
"""Liberty writer: cell groups from characterise.py's JSON, the rest kept from the committed file.

  liberty.py CORNER FRESH.json LIMIT.json OUT.lib [COMMITTED.lib]

FRESH.json holds the cells characterise.py re-ran at CORNER (char/keys.py planned them: their key was
missing or differed); LIMIT.json the cells it re-ran at settings.LIMIT_CORNER. Every cell of cells/ gets
one group, in name order: a re-run cell a new group with its key comment (char/keys.py), any other cell
its group from COMMITTED.lib (default lib/yarq_CORNER.lib) verbatim, which must then be current (its key
equal to this build's). The header comes from char/settings.py. So with nothing changed the written file
equals the committed one byte for byte.

Units as the kit's Liberty: ns, pF, pW (leakage), pJ (internal energy), V. Every measured number is
written with SIG (4) significant digits, trailing zeros kept (num), so that a regenerated file can be
compared with another at one relative tolerance; table indices, limits and areas are exact constants
(exact). Each output's max_capacitance comes from the limit corner's characterisation (max_loads): from
LIMIT.json for a cell re-run there, else the committed limit-corner group (the same number); it is the
same in every corner's file. Cell area comes from the GDS boundary (prBoundary, tech/yarq.tech) in
build/gds. Writes to a temporary file and renames.
"""
import json
import math
import os
import re
import sys
import tempfile
from decimal import ROUND_FLOOR, ROUND_HALF_EVEN, Decimal

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import cellinfo as ci  # noqa: E402
import keys as K  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import yarqkit as yk  # noqa: E402
import settings as S  # noqa: E402
from settings import LIMIT_CORNER, SIG  # noqa: E402,F401


def _round(x, sig, mode):
    d = Decimal(repr(float(x)))
    for _ in range(2):  # a second pass when rounding carried into the next decade (9.9996 -> 10.00)
        r = d.quantize(Decimal(1).scaleb(d.adjusted() - sig + 1), rounding=mode)
        if r.adjusted() == d.adjusted() or r == 0:
            return r
        d = r
    return r


def num(x, sig=SIG):
    """A measured value: sig significant digits, trailing zeros kept (0.2 -> '0.2000')."""
    if x == 0:
        return "0"
    s = format(_round(x, sig, ROUND_HALF_EVEN), "f")
    return "0" if float(s) == 0 else s


def exact(x):
    """A constant (index, limit, area): shortest exact decimal ('0.0186', '2.5074', '0.3')."""
    s = format(Decimal(repr(float(x))).normalize(), "f")
    return "0" if float(s) == 0 else s


def floor_num(x, sig=SIG):
    """x rounded down to sig significant digits (a limit must not exceed what was measured)."""
    return format(_round(x, sig, ROUND_FLOOR), "f")


def crossing(ys, xs, limit):
    """Smallest x at which the piecewise-linear y(x) reaches limit (y rising), or None."""
    for k, y in enumerate(ys):
        if y >= limit:
            if k == 0:
                return xs[0]
            y0, x0 = ys[k - 1], xs[k - 1]
            return x0 + (limit - y0) * (xs[k] - x0) / (y - y0)
    return None


def max_loads(limits):
    """{cell: {output: max_capacitance in pF}} from the slowest corner's characterisation: the load at
    which the output transition, at any input slew of the table, reaches max_transition (the last slew
    index), read on the transition tables as this writer prints them, linear between load indices, rounded
    down to SIG digits and capped at the last load index. A cell loaded up to it drives its fanout inside
    the fanout's tables at every corner (tests/suites/52_limits.py)."""
    slews, loads = limits["slews"], limits["loads"]
    out = {}
    for name, c in limits["cells"].items():
        for o in c["outputs"]:
            best = loads[-1]
            for a in (a for a in c["arcs"] if a["out"] == o):
                for key in ("rise_transition", "fall_transition"):
                    for row in a["tables"][key]:
                        x = crossing([float(num(v)) for v in row], loads, slews[-1])
                        if x is not None:
                            best = min(best, x)
            if best <= loads[0]:
                raise ci.CellError(f"{name}.{o}: output transition exceeds {slews[-1]} ns at the first load "
                                   f"index ({loads[0]} pF) in {limits['corner']}")
            out.setdefault(name, {})[o] = best if best == loads[-1] else float(floor_num(best))
    return out


def area_um2(cell):
    import klayout.db as kdb
    p = os.path.join(ROOT, "build", "gds", cell + ".gds")
    if not os.path.exists(p):
        raise ci.CellError(f"{p}: missing, run make cells")
    ly = kdb.Layout()
    ly.read(p)
    c = ly.cell(cell)
    li = ly.find_layer(*yk.tech()["layers"]["prBoundary"])
    if c is None or li is None or c.bbox_per_layer(li).empty():
        raise ci.CellError(f"{p}: no cell {cell} with a prBoundary shape")
    b = c.bbox_per_layer(li)
    return b.width() * b.height() * ly.dbu * ly.dbu


def when(vec):
    return "&".join(k if v else "!" + k for k, v in vec.items())


def liberty_function(expr):
    e = expr.replace("1'b1", "1").replace("1'b0", "0").replace("~", "!")
    return e


def table(kind, name, tab, slews, loads, ind):
    idx1 = ", ".join(exact(s) for s in slews)
    idx2 = ", ".join(exact(l) for l in loads)
    rows = ", \\\n".join(f'{ind}    "' + ", ".join(num(v) for v in row) + '"' for row in tab)
    return (f"{ind}{name} ({kind}) {{\n{ind}  index_1 (\"{idx1}\");\n{ind}  index_2 (\"{idx2}\");\n"
            f"{ind}  values ( \\\n{rows} \\\n{ind}  );\n{ind}}}\n")


def header(corner, libname):
    """The file's text before the first cell group: every value from char/settings.py."""
    process, vdd, temp = S.CORNERS[corner]
    slews, loads = S.SLEWS, S.LOADS
    o = []
    w = o.append
    w(f"/* Yarq standard cells on IHP SG13G2, site yarq8t. Generated by char/liberty.py from ngspice 45 runs on\n"
      f"   Magic-extracted netlists (corner {corner}: {process}, {vdd} V, {temp} C).\n"
      f"   Measured numbers rounded to {SIG} significant digits. max_capacitance per output: the load at\n"
      f"   which the output transition reaches max_transition at {LIMIT_CORNER}, the same in every\n"
      f"   corner. Each cell group's key comment lists the digests of what its numbers are made from\n"
      f"   (char/keys.py). Do not edit. */\n")
    w(f"library ({libname}) {{\n")
    w('  delay_model : table_lookup;\n  capacitive_load_unit (1,pf);\n  current_unit : "1uA";\n'
      '  leakage_power_unit : "1pW";\n  pulling_resistance_unit : "1kohm";\n  time_unit : "1ns";\n'
      '  voltage_unit : "1V";\n  default_cell_leakage_power : 0;\n  default_fanout_load : 1;\n'
      '  default_inout_pin_cap : 0.003;\n  default_input_pin_cap : 0.003;\n  default_output_pin_cap : 0;\n'
      f'  default_leakage_power_density : 0;\n  default_max_capacitance : {exact(loads[-1])};\n'
      f'  default_max_transition : {exact(slews[-1])};\n')
    for e in ("fall", "rise"):
        w(f"  input_threshold_pct_{e} : 50;\n  output_threshold_pct_{e} : 50;\n"
          f"  slew_lower_threshold_pct_{e} : 20;\n  slew_upper_threshold_pct_{e} : 80;\n")
    w("  slew_derate_from_library : 1;\n")
    w(f"  nom_process : 1;\n  nom_temperature : {temp};\n  nom_voltage : {vdd};\n")
    w(f"  operating_conditions ({libname}) {{\n    process : 1;\n    temperature : {temp};\n"
      f"    voltage : {vdd};\n  }}\n  default_operating_conditions : {libname};\n")
    idx1 = ", ".join(exact(s) for s in slews)
    idx2 = ", ".join(exact(l) for l in loads)
    w(f"  lu_table_template (delay_7x7) {{\n    variable_1 : input_net_transition;\n"
      f"    variable_2 : total_output_net_capacitance;\n    index_1 (\"{idx1}\");\n    index_2 (\"{idx2}\");\n  }}\n")
    w(f"  power_lut_template (power_7x7) {{\n    variable_1 : input_transition_time;\n"
      f"    variable_2 : total_output_net_capacitance;\n    index_1 (\"{idx1}\");\n    index_2 (\"{idx2}\");\n  }}\n")
    return "".join(o)


FOOTER = "}\n"


class LibertyError(Exception):
    """The file cannot be written: the message says which cell or input and why."""


def group(name, c, maxcap):
    """One cell group (without its key comment) from the cell's characterisation c; maxcap: {output: pF}."""
    slews, loads = S.SLEWS, S.LOADS
    o = []
    w = o.append
    w(f"  cell ({name}) {{\n    area : {exact(round(area_um2(name), 6))};\n")
    leaks = c["leakage"]
    w(f"    cell_leakage_power : {num(sum(l['pw'] for l in leaks) / len(leaks))};\n")
    if c["kind"] == "fill":
        w("    dont_touch : true;\n    dont_use : true;\n    is_filler_cell : true;\n  }\n")
        return "".join(o)
    if c["kind"] == "tap":
        w("    dont_touch : true;\n    dont_use : true;\n  }\n")
        return "".join(o)
    if c["inputs"]:
        for l in leaks:
            w(f"    leakage_power () {{\n      value : {num(l['pw'])};\n      when : \"{when(l['vec'])}\";\n    }}\n")
    for out in c["outputs"]:
        w(f"    pin ({out}) {{\n      direction : output;\n"
          f"      function : \"{liberty_function(c['functions'][out])}\";\n")
        arcs = [a for a in c["arcs"] if a["out"] == out]
        if arcs:
            w(f"      max_capacitance : {exact(maxcap[out])};\n")
        for a in arcs:
            t = a["tables"]
            w(f"      timing () {{\n        related_pin : \"{a['related']}\";\n"
              f"        timing_sense : {a['sense']};\n        timing_type : combinational;\n")
            for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                w(table("delay_7x7", k, t[k], slews, loads, "        "))
            w("      }\n")
        for a in arcs:
            t = a["tables"]
            w(f"      internal_power () {{\n        related_pin : \"{a['related']}\";\n")
            for k in ("rise_power", "fall_power"):
                w(table("power_7x7", k, t[k], slews, loads, "        "))
            w("      }\n")
        w("    }\n")
    for p in c["inputs"]:
        pc = c["pins"][p]
        w(f"    pin ({p}) {{\n      direction : input;\n      max_transition : {exact(slews[-1])};\n"
          f"      capacitance : {num((pc['rise'] + pc['fall']) / 2)};\n"
          f"      rise_capacitance : {num(pc['rise'])};\n"
          f"      rise_capacitance_range ({num(pc['rise_range'][0])}, {num(pc['rise_range'][1])});\n"
          f"      fall_capacitance : {num(pc['fall'])};\n"
          f"      fall_capacitance_range ({num(pc['fall_range'][0])}, {num(pc['fall_range'][1])});\n    }}\n")
    w("  }\n")
    return "".join(o)


MAXCAP = re.compile(r"    pin \((\w+)\) \{\n      direction : output;\n      function : \"[^\"]*\";\n"
                    r"      max_capacitance : ([0-9.eE+-]+);\n")


def committed_maxcap(group_text):
    """{output: max_capacitance} as a committed limit-corner group states it."""
    return {m.group(1): float(m.group(2)) for m in MAXCAP.finditer(group_text)}


def assemble(corner, fresh, limit_fresh, committed_text, committed_path, limit_groups, kit):
    """The whole file: header, one group a cell of cells/ (fresh from FRESH.json with its key comment, or
    the committed group verbatim), footer. limit_groups: {cell: group} of the committed limit-corner file."""
    if fresh.get("corner") != corner or limit_fresh.get("corner") != LIMIT_CORNER:
        raise LibertyError(f"characterisation files of {fresh.get('corner')} / {limit_fresh.get('corner')}, "
                       f"wanted {corner} / {LIMIT_CORNER}")
    for d in (fresh, limit_fresh):
        if d["slews"] != S.SLEWS or d["loads"] != S.LOADS:
            raise LibertyError(f"{d['corner']}: table indices other than char/settings.py's")
    groups = K.split_groups(committed_text, committed_path) if committed_text is not None else {}
    limits = max_loads(limit_fresh)
    out = [header(corner, f"yarq_{corner}")]
    for name in ci.all_cells():
        ins = K.inputs(name, corner, kit)
        if name in fresh["cells"]:
            if name in limits:
                caps = limits[name]
            elif name in limit_groups:
                caps = committed_maxcap(limit_groups[name])
            else:
                raise LibertyError(f"{name}: no {LIMIT_CORNER} characterisation for max_capacitance")
            c = fresh["cells"][name]
            if any(a["out"] not in caps for a in c["arcs"]):
                raise LibertyError(f"{name}: {LIMIT_CORNER} gives no max_capacitance for every output")
            out.append(K.with_comment(group(name, c, caps), ins))
            continue
        why = K.verdict(groups.get(name), ins)
        if why:
            raise LibertyError(f"{name}: not characterised in this run and the committed group is not current "
                           f"({why}; run make)")
        out.append(groups[name])
    out.append(FOOTER)
    return "".join(out)


def load_json(js):
    try:
        return json.load(open(js))
    except (OSError, ValueError) as e:
        sys.exit(f"liberty: {js}: unreadable ({e})")


def main(corner, js, limits_js, out, committed_path=None):
    if corner not in S.CORNERS:
        sys.exit(f"liberty: unknown corner '{corner}' (char/settings.py knows {', '.join(S.CORNERS)})")
    data, limits = load_json(js), load_json(limits_js)
    if limits.get("corner") != LIMIT_CORNER:
        sys.exit(f"liberty: {limits_js}: limits must come from {LIMIT_CORNER}, not {limits.get('corner')}")
    committed_path = committed_path or os.path.join(ROOT, "lib", f"yarq_{corner}.lib")
    limit_path = os.path.join(os.path.dirname(committed_path), f"yarq_{LIMIT_CORNER}.lib")
    try:
        committed_text = open(committed_path).read() if os.path.exists(committed_path) else None
        limit_groups = (K.split_groups(open(limit_path).read(), limit_path) if os.path.exists(limit_path)
                        else {})
        text = assemble(corner, data, limits, committed_text, committed_path, limit_groups, K.Kit())
    except (ci.CellError, LibertyError, K.KeyError_) as e:
        sys.exit(f"liberty: {out}: {e}")
    d = os.path.dirname(os.path.abspath(out))
    os.makedirs(d, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=d, suffix=".tmp")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.chmod(tmp, 0o644)
    os.replace(tmp, out)


if __name__ == "__main__":
    if len(sys.argv) not in (5, 6):
        sys.exit(__doc__)
    main(*sys.argv[1:])
