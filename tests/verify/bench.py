"""Independent verification bench for the committed Liberty files (docs/verify.md).

Reads only lib/yarq_<corner>.lib (units, thresholds, VDD, temperature, indices, functions, arcs, pins),
build/extract/<CELL>.spice (port order from its .SUBCKT line) and the kit models. Nothing is imported from
char/ or views/: own Liberty reader (liberty.py), own boolean evaluator (logic.py), own decks and
measurements (sim.py).

  plan(lib, corner, extract)     -> decks to simulate for one corner
  simulate(decks, jobs)          -> measured results per corner (kept in memory, also written to JSON)
  compare(lib, corner, results)  -> Report: per-cell problems and bench/Liberty ratios
  cross(libs)                    -> corner order and max_capacitance equal in every file
The comparison reads the Liberty text only, so a damaged copy is judged against the same simulations.
"""
import json
import os
import re
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import liberty as LB  # noqa: E402
import logic as LG  # noqa: E402
import sim as SIM  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(HERE))
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
LIMIT_CORNER = "slow_1p08V_125C"   # max_capacitance is defined at the slow corner
SUPPLIES = ("VDD", "VSS")
# One tolerance per quantity (relative to the Liberty value; docs/verify.md "Tolerances").
TOL = {"delay": 0.015, "transition": 0.025, "energy": 0.03, "pincap": 0.025, "leakage": 0.01, "maxcap": 0.03}
ENERGY_FLOOR = 0.1     # energy tolerance relative to max(|entry|, this x the table's largest |entry|)
LEAK_FLOOR = 1e-15     # W: leakage below 1 fW is compared as 0
SETTLE = 0.01          # the output must end each window within 1 % of VDD of its rail
MAXCAP_NEAR = 0.9      # second load of the max_capacitance estimate: 0.9 x the Liberty's value


class BenchError(Exception):
    pass


def read_lib(path):
    try:
        text = open(path).read()
    except OSError as e:
        raise BenchError(f"{path}: cannot read ({e.strerror})") from None
    try:
        return LB.library(text, path)
    except (LB.LibError, LG.FnError) as e:
        raise BenchError(str(e)) from None


def corner_of(lib):
    """Corner from the library name yarq_<corner>; it must be a known corner and agree with the file
    name and with nom_voltage / nom_temperature (e.g. 1p20V_25C = 1.20 V, 25 C)."""
    name = lib.name[5:] if lib.name.startswith("yarq_") else lib.name
    if name not in SIM.SECTION:
        raise BenchError(f"{lib.path}: unknown corner '{lib.name}' (known: {', '.join(SIM.SECTION)})")
    base = os.path.basename(lib.path)
    if base.startswith("yarq_") and base.endswith(".lib") and base[5:-4] != name:
        raise BenchError(f"{lib.path}: file name says corner {base[5:-4]}, library says {name}")
    return name


def netlist_ports(path, cell):
    try:
        text = open(path).read()
    except OSError as e:
        raise BenchError(f"{path}: cannot read netlist of {cell} ({e.strerror})") from None
    for line in text.splitlines():
        w = line.split()
        if len(w) >= 2 and w[0].upper() == ".SUBCKT" and w[1] == cell:
            return w[2:]
    raise BenchError(f"{path}: no '.SUBCKT {cell}' line")


def skey(state):
    return ",".join(f"{k}={v}" for k, v in sorted(state.items()))


def fkey(x):
    return f"{x:.6e}"


def diag_points(t):
    """First, middle and last index pair of a table: (i, j, slew, load)."""
    n, m = len(t.slews), len(t.loads)
    return [(i, j, t.slews[i], t.loads[j]) for i, j in ((0, 0), (n // 2, m // 2), (n - 1, m - 1))]


def sensitised(cell, out, where):
    """{input: [(state, polarity)]} of every input that can toggle `out`, from the Liberty function."""
    fn = cell["pins"][out]["function"]
    if fn is None:
        raise BenchError(f"{where}: output {out} has no function")
    f, names = LG.compile_fn(fn, where)
    bad = [n for n in names if n not in cell["inputs"]]
    if bad:
        raise BenchError(f"{where}: function of {out} uses {', '.join(bad)}, not input pins")
    res = {}
    for p in cell["inputs"]:
        s = LG.sensitising(f, cell["inputs"], p)
        if s:
            res[p] = s
    return res


# ---- planning -------------------------------------------------------------------------------------
def ramp(lib, slew, d):
    """Full linear ramp whose lower-upper threshold time, times slew_derate_from_library, is `slew`."""
    return slew / lib.derate / (lib.th[f"slew_upper_threshold_pct_{d}"] - lib.th[f"slew_lower_threshold_pct_{d}"])


def plan(lib, corner, extract):
    """Decks of one corner: (tag, cell, kind, text, runs meta, weight)."""
    decks = []
    for cname, cell in sorted(lib.cells.items()):
        where = f"{lib.path}: cell {cname}"
        net = os.path.join(extract, cname + ".spice")
        if not os.path.exists(net):
            raise BenchError(f"{net}: missing netlist of {cname} (run make)")
        ports = netlist_ports(net, cname)
        ndev = max(1, sum(1 for l in open(net) if l[:1] in "Xx"))
        inputs = [p for p in ports if p in cell["inputs"]]
        for out in cell["outputs"]:
            pin = cell["pins"][out]
            if pin["function"] in ("0", "1") or not pin["timing"]:
                continue
            sens = sensitised(cell, out, where)
            runs = []
            for arc in pin["timing"]:
                p = arc["related"]
                if p not in sens or "cell_rise" not in arc["tables"]:
                    continue  # reported by compare()
                t = arc["tables"]["cell_rise"]
                pts = {}
                for _, _, sl, ld in diag_points(t):
                    pts.setdefault((fkey(sl), fkey(ld)), [sl, ld, set()])[2].add("table")
                if corner == LIMIT_CORNER and "max_cap" in pin:
                    for ld in (pin["max_cap"], MAXCAP_NEAR * pin["max_cap"]):
                        pts.setdefault((fkey(t.slews[-1]), fkey(ld)), [t.slews[-1], ld, set()])[2].add("maxcap")
                for state, pol in sens[p]:
                    for sl, ld, why in pts.values():
                        runs.append({"pin": p, "state": state, "pol": pol, "slew": sl, "load": ld,
                                     "why": sorted(why), "ramp_r": ramp(lib, sl, "rise"),
                                     "ramp_f": ramp(lib, sl, "fall")})
            if not runs:
                continue
            text = SIM.timing_deck(corner, lib.vdd, lib.temp, net, cname, ports, inputs, out, runs, lib.th)
            # weight: devices x runs x (1 + ramp in ns): long ramps and big loads take more steps
            w = ndev * sum(1 + r["ramp_r"] * 1e9 + r["load"] * 1e13 for r in runs)
            decks.append((f"{cname}_{out}", cname, "timing", text, {"out": out, "runs": runs}, w))
        states = list(LG.states(inputs))
        text = SIM.leakage_deck(corner, lib.vdd, lib.temp, net, cname, ports, inputs, states)
        decks.append((f"{cname}_leak", cname, "leak", text, {"states": states}, 0.05 * ndev * len(states)))
    return decks


# ---- simulation -----------------------------------------------------------------------------------
def simulate(plans, workroot, jobs=2):
    """plans: {corner: decks}. Runs every deck of every corner, `jobs` ngspice processes at a time,
    biggest first. Returns ({corner: results}, {corner: cpu seconds}, wall seconds)."""
    work = [(c, d) for c, ds in plans.items() for d in ds]
    work.sort(key=lambda cd: -cd[1][5])
    t0 = time.time()

    def one(cd):
        c, d = cd
        return SIM.run(d[3], os.path.join(workroot, c), d[0])

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        outs = list(ex.map(one, work))
    wall = time.time() - t0
    results = {c: {} for c in plans}
    cpu = {c: 0.0 for c in plans}
    for (c, d), (events, leak, dt, failed) in zip(work, outs):
        cpu[c] += dt
        cell = results[c].setdefault(d[1], {"timing": [], "leak": {}, "failed": []})
        cell["seconds"] = cell.get("seconds", 0.0) + dt
        if failed:
            cell["failed"].append(failed)
        if d[2] == "leak":
            for k, s in enumerate(d[4]["states"]):
                cell["leak"][skey(s)] = leak.get(k)
            continue
        for k, r in enumerate(d[4]["runs"]):
            ev = [events.get((k, e)) for e in (0, 1)]
            cell["timing"].append({"out": d[4]["out"], "pin": r["pin"], "state": skey(r["state"]),
                                   "stateval": r["state"], "pol": r["pol"], "slew": r["slew"], "load": r["load"],
                                   "why": r["why"], "events": ev})
    return results, cpu, wall


def save(results, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path + ".tmp", "w") as f:
        json.dump(results, f, indent=0)
    os.replace(path + ".tmp", path)


def load(path):
    try:
        with open(path) as f:
            return json.load(f)
    except (OSError, ValueError) as e:
        raise BenchError(f"{path}: cannot read saved simulations ({e})") from None


# ---- comparison -----------------------------------------------------------------------------------
class Report:
    def __init__(self, corner):
        self.corner = corner
        self.problems = {}   # cell -> [text]
        self.ratios = {}     # quantity -> [(ratio, deviation / tolerance base, label)]

    def bad(self, cell, text):
        self.problems.setdefault(cell, []).append(text)

    def ratio(self, cell, qty, bench, libv, label, base=None):
        """Record one compared value; base: what the tolerance is relative to (default |libv|)."""
        base = abs(libv) if base is None else base
        if libv != 0 and base > 0:
            self.ratios.setdefault(qty, []).append((bench / libv, abs(bench - libv) / base, f"{cell} {label}"))


def _within(bench, libv, tol, floor=0.0):
    return abs(bench - libv) <= tol * max(abs(libv), floor)


def _g(x):
    return f"{x:.4g}"


def pct(x):
    return f"{100 * x:g} %"


def events_of(res, cell):
    """Measured runs of a cell: {(out, pin, state, slew, load): run dict (two events)}."""
    out = {}
    for r in res.get(cell, {}).get("timing", []):
        key = (r["out"], r["pin"], r["state"], fkey(r["slew"]), fkey(r["load"]))
        out[key] = r
    return out


def event_values(r, e, vdd, leak, inputs):
    """One event (e = 0 rising input, 1 falling) as a dict, or a problem text."""
    ev = r["events"][e]
    if ev is None or any(x is None for x in (ev[0], ev[3], ev[4], ev[5], ev[6])):
        return "no measurement (the ngspice run failed, see build/verify/<corner>/*.log)"
    d, delay, trans, qs, qi, v0, v1, iend = ev
    if d == 0:
        return f"output did not switch ({v0:.3g} V -> {v1:.3g} V)"
    if delay is None or trans is None:
        return "delay or transition not measured"
    want = vdd if d > 0 else 0.0
    if abs(v1 - want) > SETTLE * vdd:
        return f"output not settled at the window end ({v1:.4g} V, rail {want:.3g} V)"
    final = dict(r["stateval"], **{r["pin"]: 1 - e})
    st = skey({k: final[k] for k in inputs})
    il = leak.get(st) if leak else None
    if il is None:
        return f"no leakage operating point for the state after the edge ({st}): its energy cannot be judged"
    energy = -vdd * (qs - il * SIM.WIN)           # supply energy minus leakage over the window
    # Diagnostic only: the same with the window's last-ns supply current taken as the leakage (equal to
    # `energy` once the cell has settled; differs where an internal node still drifts at the window end).
    energy_end = -vdd * (qs - (iend if iend is not None else il) * SIM.WIN)
    if d > 0:
        load = vdd * r["load"] * (v1 - v0)        # the energy that went into the load
        energy -= load
        energy_end -= load
    qin = -qi if e == 0 else qi                   # charge drawn by the rising edge, returned by the fall
    return {"dir": d, "delay": delay, "trans": trans, "energy": energy, "energy_end": energy_end,
            "cap": qin / vdd}


def compare(lib, corner, results, ports):
    """Judge one Liberty (possibly a damaged copy) against the simulations of its corner.
    ports: {cell: netlist port list}."""
    R = Report(corner)
    R.vdd, R.derate, R.cells = lib.vdd, lib.derate, sorted(lib.cells)
    res = results.get(corner, {})
    vdd = lib.vdd
    want_vdd, want_t = _corner_op(corner)
    if abs(lib.vdd - want_vdd) > 1e-9 or abs(lib.temp - want_t) > 1e-9:
        R.bad("library", f"nom_voltage {lib.vdd:g} V / nom_temperature {lib.temp:g} C, corner name says "
                         f"{want_vdd:g} V / {want_t:g} C")
    for cname, cell in sorted(lib.cells.items()):
        where = f"{cname}"
        if cname not in ports:
            R.bad(cname, "no extracted netlist")
            continue
        want = set(ports[cname]) - set(SUPPLIES)
        if set(cell["pins"]) != want or not set(SUPPLIES) <= set(ports[cname]):
            R.bad(cname, f"Liberty pins {sorted(cell['pins'])} vs netlist ports {ports[cname]}")
            continue
        for log in res.get(cname, {}).get("failed", []):
            R.bad(cname, f"ngspice run failed ({log})")
        _compare_leakage(R, cell, res.get(cname, {}).get("leak", {}))
        ev = events_of(res, cname)
        caps = {p: {"rise": [], "fall": []} for p in cell["inputs"]}
        last_slew = None
        for out in cell["outputs"]:
            pin = cell["pins"][out]
            if pin["function"] in ("0", "1"):
                if pin["timing"]:
                    R.bad(cname, f"constant output {out} has timing arcs")
                continue
            try:
                sens = sensitised(cell, out, where)
            except (BenchError, LG.FnError) as e:
                R.bad(cname, str(e))
                continue
            arcs = {}
            for arc in pin["timing"]:
                arcs.setdefault(arc["related"], []).append(arc)
            pw = {}
            for arc in pin["power"]:
                pw.setdefault(arc["related"], []).append(arc)
            for p in sorted(set(sens) | set(arcs) | set(pw)):
                if p not in sens:
                    R.bad(cname, f"arc {p}->{out} in the Liberty, but {p} cannot toggle {out}")
                    continue
                if len(arcs.get(p, [])) != 1 or len(pw.get(p, [])) != 1:
                    R.bad(cname, f"{p}->{out}: {len(arcs.get(p, []))} timing and {len(pw.get(p, []))} "
                                 f"internal_power groups, expected 1 each")
                    continue
                sense = LG.sense_of(sens[p])
                arc = arcs[p][0]
                if arc["sense"] != sense:
                    R.bad(cname, f"{p}->{out}: timing_sense {arc['sense']}, function says {sense}")
                last_slew = _compare_arc(R, cname, cell, out, p, sens[p], arc, pw[p][0], ev, vdd, caps,
                                         res.get(cname, {}).get("leak", {}))
            if corner == LIMIT_CORNER:
                _compare_maxcap(R, cname, cell, out, ev)
            _check_maxcap_range(R, cname, pin)
        for p in cell["inputs"]:
            _compare_pin(R, cname, cell["pins"][p], caps[p], last_slew)
    return R


def _corner_op(corner):
    m = re.search(r"(\d+)p(\d+)V_(m?)(\d+)C", corner)
    return float(f"{m.group(1)}.{m.group(2)}"), (-1 if m.group(3) else 1) * float(m.group(4))


def toggled_outputs(cell, p, state, where):
    """How many outputs of the cell (their Liberty functions) change when p toggles in `state`: the
    event's internal energy is shared by that many internal_power tables, since STA adds them all."""
    k = 0
    for o in cell["outputs"]:
        fn = cell["pins"][o]["function"]
        if fn in (None, "0", "1"):
            continue
        f, _ = LG.compile_fn(fn, where)
        k += f(dict(state, **{p: 0})) != f(dict(state, **{p: 1}))
    return max(1, k)


def _compare_arc(R, cname, cell, out, p, sens, arc, pwarc, ev, vdd, caps, leak):
    label = f"{p}->{out}"
    tabs = arc["tables"]
    for k in LB.TIMING_TABLES:
        if k not in tabs:
            R.bad(cname, f"{label}: no {k} table")
            return None
    for k in LB.POWER_TABLES:
        if k not in pwarc["tables"]:
            R.bad(cname, f"{label}: no {k} table")
            return None
    t0 = tabs["cell_rise"]
    for t in list(tabs.values()) + list(pwarc["tables"].values()):
        if t.slews != t0.slews or t.loads != t0.loads:
            R.bad(cname, f"{label}: {t.kind} indices differ from cell_rise's")
            return None
    for i, j, s, l in diag_points(t0):
        at = f"[{i}][{j}]"
        worst = {}
        energy = {1: [], -1: []}
        energy_end = {1: [], -1: []}
        for state, pol in sens:
            r = ev.get((out, p, skey(state), fkey(s), fkey(l)))
            if r is None:
                R.bad(cname, f"{label} {at}: no simulation at slew {_g(s * 1e9)} ns, load {_g(l * 1e12)} pF "
                             f"(state {skey(state)})")
                continue
            for e in (0, 1):
                v = event_values(r, e, vdd, leak, cell["inputs"])
                if isinstance(v, str):
                    R.bad(cname, f"{label} {at} state {skey(state)} input {'rise' if e == 0 else 'fall'}: {v}")
                    continue
                expect = pol if e == 0 else -pol
                if v["dir"] != expect:
                    R.bad(cname, f"{label} {at} state {skey(state)}: output went "
                                 f"{'up' if v['dir'] > 0 else 'down'}, the function says the opposite")
                d = "rise" if v["dir"] > 0 else "fall"
                for kind, val, qty in ((f"cell_{d}", v["delay"], "delay"),
                                       (f"{d}_transition", v["trans"] * R.derate, "transition")):
                    libv = tabs[kind].values[i][j]
                    if val > libv * (1 + TOL[qty]):
                        R.bad(cname, f"{label} {kind}{at} state {skey(state)}: {_g(val * 1e9)} ns > table "
                                     f"{_g(libv * 1e9)} ns + {pct(TOL[qty])}")
                    if kind not in worst or val > worst[kind][0]:
                        worst[kind] = (val, skey(state))
                k = toggled_outputs(cell, p, state, cname)
                energy[v["dir"]].append(v["energy"] / k)
                energy_end[v["dir"]].append(v["energy_end"] / k)
                caps[p]["rise" if e == 0 else "fall"].append(v["cap"])
        for kind, (val, st) in sorted(worst.items()):
            qty = "delay" if kind.startswith("cell_") else "transition"
            libv = tabs[kind].values[i][j]
            R.ratio(cname, qty, val, libv, f"{label} {kind}{at}")
            if not _within(val, libv, TOL[qty]):
                R.bad(cname, f"{label} {kind}{at}: worst state ({st}) {_g(val * 1e9)} ns, table "
                             f"{_g(libv * 1e9)} ns (ratio {val / libv:.3f}, tolerance {pct(TOL[qty])})")
        for d, kind in ((1, "rise_power"), (-1, "fall_power")):
            if not energy[d]:
                R.bad(cname, f"{label} {kind}{at}: no simulated event of this direction to judge it by")
                continue
            t = pwarc["tables"][kind]
            libv = t.values[i][j]
            val = statistics.fmean(energy[d])
            top = max(abs(x) for row in t.values for x in row)
            R.ratio(cname, "energy", val, libv, f"{label} {kind}{at}", max(abs(libv), ENERGY_FLOOR * top))
            if not _within(val, libv, TOL["energy"], ENERGY_FLOOR * top):
                alt = statistics.fmean(energy_end[d])
                R.bad(cname, f"{label} {kind}{at}: mean {_g(val * 1e12)} pJ, table {_g(libv * 1e12)} pJ "
                             f"(tolerance {pct(TOL['energy'])} of max(|entry|, {pct(ENERGY_FLOOR)} of "
                             f"{_g(top * 1e12)}); with the end-of-window current as leakage {_g(alt * 1e12)} pJ)")
    return t0.slews[-1]


def _compare_pin(R, cname, pin, caps, last_slew):
    name = pin["name"]
    if last_slew is not None:
        mt = pin.get("max_tr")
        if mt is None or abs(mt - last_slew) > 1e-6 * last_slew:
            R.bad(cname, f"pin {name}: max_transition {_g(mt * 1e9) if mt else 'missing'} ns, last slew index "
                         f"{_g(last_slew * 1e9)} ns")
    if not caps["rise"] or not caps["fall"]:
        R.bad(cname, f"pin {name}: no arc from this input was simulated (no capacitance samples)")
        return
    means = {}
    for d in ("rise", "fall"):
        libv = pin["cap"].get(f"{d}_capacitance")
        rng = pin["cap"].get(f"{d}_capacitance_range")
        if libv is None or rng is None:
            R.bad(cname, f"pin {name}: no {d}_capacitance or {d}_capacitance_range")
            continue
        m = means[d] = statistics.fmean(caps[d])
        R.ratio(cname, "pincap", m, libv, f"{name} {d}_capacitance")
        if not _within(m, libv, TOL["pincap"]):
            R.bad(cname, f"pin {name} {d}_capacitance: bench mean {_g(m * 1e12)} pF, Liberty "
                         f"{_g(libv * 1e12)} pF (tolerance {pct(TOL['pincap'])})")
        lo, hi = rng[0] * (1 - TOL["pincap"]), rng[1] * (1 + TOL["pincap"])
        out = [x for x in caps[d] if not lo <= x <= hi]
        if out:
            R.bad(cname, f"pin {name} {d}_capacitance: {len(out)} samples outside the range ({_g(rng[0] * 1e12)}, "
                         f"{_g(rng[1] * 1e12)}) pF +- {pct(TOL['pincap'])}, e.g. {_g(out[0] * 1e12)}")
    c = pin["cap"].get("capacitance")
    if c is None:
        R.bad(cname, f"pin {name}: no capacitance")
    elif len(means) == 2:
        m = (means["rise"] + means["fall"]) / 2
        if not _within(m, c, TOL["pincap"]):
            R.bad(cname, f"pin {name} capacitance: bench {_g(m * 1e12)} pF, Liberty {_g(c * 1e12)} pF")


def _compare_leakage(R, cell, leak):
    cname = cell["name"]
    inputs = cell["inputs"]
    if any(v is None for v in leak.values()) or len(leak) != 2 ** len(inputs):
        R.bad(cname, "leakage: operating points missing")
        return
    vdd = R.vdd
    power = {k: -v * vdd for k, v in leak.items()}   # supply current into the + terminal is negative
    vals = []
    cover = {k: 0 for k in power}
    for expr, libv, _ in cell["when"]:
        try:
            f, names = LG.compile_fn(expr, f"{cname} when")
        except LG.FnError as e:
            R.bad(cname, str(e))
            return
        sts = [s for s in LG.states(inputs) if f(s)]
        if not sts:
            R.bad(cname, f"leakage when '{expr}' holds in no state")
            continue
        for s in sts:
            cover[skey(s)] += 1
        val = statistics.fmean(power[skey(s)] for s in sts)
        vals.append(val)
        _leak_check(R, cname, f"leakage '{expr}'", val, libv)
    if cell["when"] and any(n != 1 for n in cover.values()):
        R.bad(cname, "leakage: when states do not cover every input state exactly once")
    mean = statistics.fmean(vals) if vals else statistics.fmean(power.values())
    _leak_check(R, cname, "cell_leakage_power", mean, cell["leak"])


def _leak_check(R, cname, what, val, libv):
    if abs(libv) < LEAK_FLOOR and abs(val) < LEAK_FLOOR:
        return
    R.ratio(cname, "leakage", val, libv, what, max(abs(libv), LEAK_FLOOR))
    if not _within(val, libv, TOL["leakage"], LEAK_FLOOR):
        R.bad(cname, f"{what}: bench {val * 1e12:.4g} pW, Liberty {libv * 1e12:.4g} pW "
                     f"(tolerance {pct(TOL['leakage'])})")


def _check_maxcap_range(R, cname, pin):
    if not pin["timing"]:
        return
    t = pin["timing"][0]["tables"].get("rise_transition")
    mc = pin.get("max_cap")
    if mc is None:
        R.bad(cname, f"output {pin['name']}: no max_capacitance")
    elif t is not None and not (t.loads[0] <= mc <= t.loads[-1] * (1 + 1e-9)):
        R.bad(cname, f"output {pin['name']}: max_capacitance {_g(mc * 1e12)} pF outside the load indices "
                     f"{_g(t.loads[0] * 1e12)} .. {_g(t.loads[-1] * 1e12)} pF")


def _compare_maxcap(R, cname, cell, out, ev):
    """Own estimate: every (arc, state, edge) simulated at the slowest ramp at two loads (the Liberty's
    max_capacitance as simulated, and 0.9 x it): the load where its transition reaches max_transition,
    linear through the two; the smallest of them. Capped (Liberty value = last index): the simulated
    transition there must be within max_transition (+ tolerance)."""
    pin = cell["pins"][out]
    if not pin["timing"] or "max_cap" not in pin:
        return  # no arc: nothing to drive; no max_capacitance: _check_maxcap_range reports it
    t = pin["timing"][0]["tables"].get("rise_transition")
    mts = [cell["pins"][p].get("max_tr") for p in cell["inputs"]]
    if t is None or not mts or None in mts:
        R.bad(cname, f"output {out}: max_capacitance not judged: " + (
            "no rise_transition table" if t is None else "an input without max_transition"))
        return
    mt = min(mts)
    samples = {}
    for r in ev.values():
        if r["out"] != out or "maxcap" not in r["why"]:
            continue
        for e in (0, 1):
            v = r["events"][e]
            if v is None or v[2] is None:
                R.bad(cname, f"output {out}: max_capacitance run {r['pin']} state {r['state']} load "
                             f"{_g(r['load'] * 1e12)} pF edge {e}: no transition measured")
                continue
            samples.setdefault((r["pin"], r["state"], e), []).append((r["load"], v[2] * R.derate))
    est = None
    for key, pts in samples.items():
        pts = sorted(set(pts))
        if len(pts) < 2:
            R.bad(cname, f"output {out}: max_capacitance {key[0]} state {key[1]} edge {key[2]}: "
                         f"{len(pts)} of the 2 loads measured")
            continue
        (l1, t1), (l2, t2) = pts[-2], pts[-1]
        if t2 <= t1:
            R.bad(cname, f"output {out}: max_capacitance {key[0]} state {key[1]} edge {key[2]}: transition "
                         f"{_g(t2 * 1e9)} ns at {_g(l2 * 1e12)} pF not above {_g(t1 * 1e9)} ns at "
                         f"{_g(l1 * 1e12)} pF")
            continue
        x = l1 + (mt - t1) * (l2 - l1) / (t2 - t1)
        if est is None or x < est[0]:
            est = (x, key)
    top = max(pts[-1][1] for pts in samples.values()) if samples else None
    mc = pin["max_cap"]
    last = t.loads[-1]
    if est is None:
        R.bad(cname, f"output {out}: no max_capacitance simulations")
        return
    x = min(est[0], last)
    R.ratio(cname, "maxcap", x, mc, f"{out} max_capacitance")
    if not _within(x, mc, TOL["maxcap"]):
        R.bad(cname, f"output {out}: max_capacitance {_g(mc * 1e12)} pF, bench crossing "
                     f"{_g(est[0] * 1e12)} pF (capped at {_g(last * 1e12)}; ramp {_g(t.slews[-1] * 1e9)} ns, "
                     f"worst {est[1][0]} state {est[1][1]})")
    if abs(mc - last) < 1e-9 * last and top is not None and top > mt * (1 + TOL["transition"]):
        R.bad(cname, f"output {out}: capped at {_g(last * 1e12)} pF but the bench transition there is "
                     f"{_g(top * 1e9)} ns > max_transition {_g(mt * 1e9)} ns")


def cross(libs):
    """Checks across the three files: every delay and transition entry slow > typ > fast at the same
    point, and one max_capacitance per output in every file. libs: {corner: Lib}. Returns {name: [bad]}."""
    bad = {"corner_order": [], "maxcap_same": []}
    order = ["slow_1p08V_125C", "typ_1p20V_25C", "fast_1p32V_m40C"]
    absent = [c for c in order if c not in libs]
    if absent:
        for k in bad:
            bad[k].append(f"no Liberty file of corner {', '.join(absent)}")
        return bad
    s = libs[order[0]]
    for cname, cell in sorted(s.cells.items()):
        for out in cell["outputs"]:
            pins = [libs[c].cells.get(cname, {}).get("pins", {}).get(out) for c in order]
            if None in pins:
                bad["corner_order"].append(f"{cname}.{out} missing in a file")
                continue
            mcs = [p.get("max_cap") for p in pins]
            if len({None if m is None else round(m * 1e18) for m in mcs}) != 1:
                bad["maxcap_same"].append(f"{cname}.{out}: " + ", ".join(
                    f"{c} {'-' if m is None else _g(m * 1e12)}" for c, m in zip(order, mcs)))
            for arc in pins[0]["timing"]:
                others = [next((a for a in p["timing"] if a["related"] == arc["related"]), None) for p in pins[1:]]
                if None in others:
                    bad["corner_order"].append(f"{cname} {arc['related']}->{out} missing in a file")
                    continue
                for kind in LB.TIMING_TABLES:
                    ts = [a["tables"].get(kind) for a in [arc] + others]
                    if None in ts:
                        bad["corner_order"].append(f"{cname} {arc['related']}->{out} {kind}: missing in "
                                                   + ", ".join(c for c, t in zip(order, ts) if t is None))
                        continue
                    if any(t.slews != ts[0].slews or t.loads != ts[0].loads for t in ts):
                        bad["corner_order"].append(f"{cname} {arc['related']}->{out} {kind}: indices differ "
                                                   f"between the files")
                        continue
                    for i, row in enumerate(ts[0].values):
                        for j, v in enumerate(row):
                            a, b, c = v, ts[1].values[i][j], ts[2].values[i][j]
                            if not a > b > c:
                                bad["corner_order"].append(
                                    f"{cname} {arc['related']}->{out} {kind}[{i}][{j}]: slow {_g(a * 1e9)}, "
                                    f"typ {_g(b * 1e9)}, fast {_g(c * 1e9)} ns")
    return bad


def summary(reports):
    """Rows of the summary table per corner and quantity: n, median ratio bench/Liberty, worst ratio
    (farthest from 1) and where, largest deviation relative to its tolerance base and where."""
    lines = []
    for R in reports:
        for q in ("delay", "transition", "energy", "pincap", "leakage", "maxcap"):
            rs = R.ratios.get(q, [])
            if not rs:
                continue
            med = statistics.median(r for r, _, _ in rs)
            w = max(rs, key=lambda x: abs(x[0] - 1))
            d = max(rs, key=lambda x: x[1])
            lines.append((R.corner, q, len(rs), med, w[0], w[2], d[1], d[2]))
    return lines
