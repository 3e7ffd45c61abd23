#!/usr/bin/env python3
"""Liberty writer: characterise.py's JSON -> lib/yarq_<corner>.lib.

  liberty.py CHAR.json LIMITS.json OUT.lib

Units as the kit's Liberty: ns, pF, pW (leakage), pJ (internal energy), V. Every measured number is
written with SIG (4) significant digits, trailing zeros kept (num), so that the committed file can be
compared with a regenerated one at one relative tolerance; table indices, limits and areas are exact
constants (exact). Each output's max_capacitance comes from LIMITS.json, the slowest corner's
characterisation, and is the same in every corner's file (max_loads). Cell area comes from the GDS
boundary (189/4) in build/gds. Writes to a temporary file and renames.
"""
import json
import os
import sys
import tempfile
import math
from decimal import ROUND_FLOOR, ROUND_HALF_EVEN, Decimal

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import cellinfo as ci  # noqa: E402

SIG = 4
# The corner each output's max_capacitance comes from (the slowest); mk/views.mk passes its JSON, main() checks it.
LIMIT_CORNER = "slow_1p08V_125C"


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
    li = ly.find_layer(189, 4)
    if c is None or li is None or c.bbox_per_layer(li).empty():
        raise ci.CellError(f"{p}: no cell {cell} with a prBoundary 189/4")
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


def write(data, libname, limits):
    slews, loads = data["slews"], data["loads"]
    if limits["slews"] != slews or limits["loads"] != loads:
        raise KeyError(f"limits corner {limits['corner']} has other table indices")
    maxcap = max_loads(limits)
    o = []
    w = o.append
    w(f"/* Yarq standard cells on IHP SG13G2, site yarq8t. Generated by char/liberty.py from ngspice 45 runs on\n"
      f"   Magic-extracted netlists (corner {data['corner']}: {data['process']}, {data['vdd']} V, {data['temp']} C).\n"
      f"   Measured numbers rounded to {SIG} significant digits. max_capacitance per output: the load at\n"
      f"   which the output transition reaches max_transition at {limits['corner']}, the same in every\n"
      f"   corner. Do not edit. */\n")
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
    w(f"  nom_process : 1;\n  nom_temperature : {data['temp']};\n  nom_voltage : {data['vdd']};\n")
    w(f"  operating_conditions ({libname}) {{\n    process : 1;\n    temperature : {data['temp']};\n"
      f"    voltage : {data['vdd']};\n  }}\n  default_operating_conditions : {libname};\n")
    idx1 = ", ".join(exact(s) for s in slews)
    idx2 = ", ".join(exact(l) for l in loads)
    w(f"  lu_table_template (delay_7x7) {{\n    variable_1 : input_net_transition;\n"
      f"    variable_2 : total_output_net_capacitance;\n    index_1 (\"{idx1}\");\n    index_2 (\"{idx2}\");\n  }}\n")
    w(f"  power_lut_template (power_7x7) {{\n    variable_1 : input_transition_time;\n"
      f"    variable_2 : total_output_net_capacitance;\n    index_1 (\"{idx1}\");\n    index_2 (\"{idx2}\");\n  }}\n")
    for name, c in data["cells"].items():
        w(f"  cell ({name}) {{\n    area : {exact(round(area_um2(name), 6))};\n")
        leaks = c["leakage"]
        w(f"    cell_leakage_power : {num(sum(l['pw'] for l in leaks) / len(leaks))};\n")
        if c["kind"] == "fill":
            w("    dont_touch : true;\n    dont_use : true;\n    is_filler_cell : true;\n  }\n")
            continue
        if c["kind"] == "tap":
            w("    dont_touch : true;\n    dont_use : true;\n  }\n")
            continue
        if c["inputs"]:
            for l in leaks:
                w(f"    leakage_power () {{\n      value : {num(l['pw'])};\n      when : \"{when(l['vec'])}\";\n    }}\n")
        for out in c["outputs"]:
            w(f"    pin ({out}) {{\n      direction : output;\n"
              f"      function : \"{liberty_function(c['functions'][out])}\";\n")
            arcs = [a for a in c["arcs"] if a["out"] == out]
            if arcs:
                w(f"      max_capacitance : {exact(maxcap[name][out])};\n")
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
    w("}\n")
    return "".join(o)


def load_json(js):
    try:
        return json.load(open(js))
    except (OSError, ValueError) as e:
        sys.exit(f"liberty: {js}: unreadable ({e})")


def main(js, limits_js, out):
    data, limits = load_json(js), load_json(limits_js)
    if limits.get("corner") != LIMIT_CORNER:
        sys.exit(f"liberty: {limits_js}: limits must come from {LIMIT_CORNER}, not {limits.get('corner')}")
    libname = os.path.splitext(os.path.basename(out))[0]
    try:
        text = write(data, libname, limits)
    except (ci.CellError, KeyError) as e:
        sys.exit(f"liberty: {js}: {e}")
    d = os.path.dirname(os.path.abspath(out))
    os.makedirs(d, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=d, suffix=".tmp")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.chmod(tmp, 0o644)
    os.replace(tmp, out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], sys.argv[3])
