#!/usr/bin/env python3
"""Characterise cells at one corner from their extracted netlists (build/extract/CELL.spice).

  characterise.py CORNER OUT.json [--extract DIR] [--work DIR] [CELL...]  (default: every cell in cells/*.stick)
  characterise.py CORNER OUT.json [--extract DIR] [--work DIR] --plan PLAN (the cells char/keys.py listed in
                                                                            PLAN; none: no run)
  --extract DIR   the extracted netlists DIR/CELL.spice (default build/extract)
  --work DIR      where the decks and ngspice logs go, in DIR/CORNER/CELL (default build/char/work)

Per cell, one ngspice deck per (arc, side state): one copy of the cell, the 49 (input slew, load) points
run one after another (sequential_deck); leakage decks hold one copy per input state (16 a deck).
Measured: 50 % delays, 20-80 % output slews, supply and load charge per edge (internal energy = supply
energy - the DC leakage of the state after the edge over the window - load energy on a rising output,
split evenly over the outputs the edge switches),
input charge per edge (pin capacitance), leakage per input state. Runs YARQ_JOBS decks at a time (default 2;
how many run at once, never what they compute). Any ngspice error, missing measurement or unsettled output
stops the run with one line naming the cell and the deck. Every setting that shapes a number is in
char/settings.py; the command line names only where the netlists are read and the logs written.
"""
import json
import os
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import bench as B  # noqa: E402
import cellinfo as ci  # noqa: E402
from settings import LEAK_FLOOR_PW, LEAK_PER_DECK, QGAIN, ROWS_PER_DECK  # noqa: E402

EXTRACT = os.path.join(ROOT, "build", "extract")   # main() sets it from --extract
WORK = os.path.join(ROOT, "build", "char", "work")  # main() sets it from --work


def netlist_path(cell):
    p = os.path.join(EXTRACT, cell + ".spice")
    if not os.path.exists(p):
        raise B.SimError(f"{p}: missing, run char/extract.py {cell}")
    return p


def _copy(c, corner, inp, out, side, i, j, n):
    """Element lines of one timing copy (nodes suffixed n): its own VDD source, the input ramp pair of
    slew row i, the cell, a 0 V source and the load of column j on the measured output."""
    _, vdd, _ = B.CORNERS[corner]
    conn = {"VDD": "vdd" + n, "VSS": "0", inp: "in" + n}
    for o in c.outputs:
        conn[o] = ("o" + n) if o == out else f"u{n}_{o}"
    for x, v in side.items():
        conn[x] = "hi" if v else "0"
    lines = [f"Vdd{n} vdd{n} 0 {vdd}\n", f"Vin{n} in{n} 0 {B.pwl_pulse(B.SLEWS[i], vdd)}\n",
             B.instance("X" + n, c.name, c.ports, conn), f"Vm{n} o{n} ol{n} 0\nCl{n} ol{n} 0 {B.LOADS[j]}p\n"]
    if not B.REFERENCE:
        # Supply-charge meter: the VDD current times QGAIN charges a 1 F capacitor from 0 V, so
        # v(q) = QGAIN * integral of i(Vdd). The short-circuit current flows from rail to rail through no
        # capacitor, so ngspice's truncation-error control never sees it; as the charge of this node it
        # is held to the same tolerance as every other charge. (Leak resistor 1e15 ohm: time constant
        # 1e15 s.)
        # The load charge is metered the same way, so that supply minus load charge (the internal energy on a
        # rising output, about 1 % of either at 300 fF) comes from two consistently integrated numbers.
        for k, src in (("q", "Vdd"), ("m", "Vm")):
            lines.append(f"F{k}{n} 0 {k}{n} {src}{n} {QGAIN:g}\nC{k}{n} {k}{n} 0 1\nR{k}{n} {k}{n} 0 1e15\n"
                         f".ic v({k}{n})=0\n")
    return lines


def _measures(corner, ssense, n, m, control=False):
    """Measurements of one copy (nodes suffixed n) named with suffix m: delay, slew, supply / load /
    input charge, end-of-window supply current and output voltage per edge. As .meas lines, or as
    commands of a .control block (control=True)."""
    _, vdd, _ = B.CORNERS[corner]
    t1, tend = B.T0 + B.HALF, B.T0 + 2 * B.HALF
    a_dir, b_dir = ("rise", "fall") if ssense == "positive_unate" else ("fall", "rise")
    h, lo8, hi8 = vdd / 2, 0.2 * vdd, 0.8 * vdd
    out = []
    for e, d, inedge, tf, tt in (("a", a_dir, "rise", B.T0, t1), ("b", b_dir, "fall", t1, tend)):
        out.append(f"meas tran d{e}_{m} trig v(in{n}) val={h} {inedge}=1 targ v(o{n}) val={h} {d}=1\n")
        v1, v2 = (lo8, hi8) if d == "rise" else (hi8, lo8)
        out.append(f"meas tran s{e}_{m} trig v(o{n}) val={v1} {d}=1 targ v(o{n}) val={v2} {d}=1\n")
        for k, src in (("q", "Vdd"), ("m", "Vm")):
            if B.REFERENCE:
                out.append(f"meas tran {k}{e}_{m} integ i({src}{n}) from={tf:.6g} to={tt:.6g}\n")
                continue
            out.append(f"meas tran {k}{e}0_{m} find v({k}{n}) at={tf:.6g}\n")
            out.append(f"meas tran {k}{e}1_{m} find v({k}{n}) at={tt:.6g}\n")
            if control:
                out.append(f"let {k}{e}_{m} = ({k}{e}1_{m} - {k}{e}0_{m}) / {QGAIN:g}\nprint {k}{e}_{m}\n")
            else:
                out.append(f"meas tran {k}{e}_{m} param='({k}{e}1_{m} - {k}{e}0_{m}) / {QGAIN:g}'\n")
        out.append(f"meas tran c{e}_{m} integ i(Vin{n}) from={tf:.6g} to={tt:.6g}\n")
        out.append(f"meas tran v{e}_{m} find v(o{n}) at={tt:.6g}\n")
    return out, a_dir


def timing_copies(c, corner, points, arcs, prefix="k"):
    """Deck lines and bookkeeping for the timing copies, all in one transient run (one copy per point).
    points: list of (i_slew, j_load)."""
    lines, meta = [], []
    k = 0
    for ai, (inp, out, sense, sides) in enumerate(arcs):
        for side, ssense in sides:
            for (i, j) in points:
                n = f"{prefix}{k}"
                lines += _copy(c, corner, inp, out, side, i, j, n)
                ms, a_dir = _measures(corner, ssense, n, n)
                lines += ["." + x if x.startswith("meas") else x for x in ms]
                meta.append(dict(n=n, arc=ai, sense=ssense, side=side, i=i, j=j, a_dir=a_dir))
                k += 1
    return lines, meta


def sequential_deck(c, corner, arc, side, ssense, rows, prefix):
    """One copy of the cell and one transient run per (slew row, load), one after the other in one ngspice
    process: a .control block alters the input ramp (PWL) and the load, runs tran, measures and frees the
    plot. Each run gets the time steps its own load needs, where a deck of 7 copies takes every copy along
    at the steps of the fastest one; the kit models are loaded once per deck. Measurement names are
    those timing_copies gives the same points: suffix f"{prefix}r{i}k{j}"."""
    _, vdd, _ = B.CORNERS[corner]
    inp, out = arc[0], arc[1]
    n = prefix + "x"
    body = _copy(c, corner, inp, out, side, rows[0], 0, n)
    ctl, meta = [".control\n"], []
    for i in rows:
        if i != rows[0]:
            ctl.append(f"alter @Vin{n}[pwl] = [ {B.pwl_pulse(B.SLEWS[i], vdd)[4:-1]} ]\n")
        for j, load in enumerate(B.LOADS):
            m = f"{prefix}r{i}k{j}"
            ctl.append(f"alter Cl{n} = {load}p\n")
            ctl.append(f"tran {B.TSTEP:.6g} {B.T0 + 2 * B.HALF:.6g}\n")
            ms, a_dir = _measures(corner, ssense, n, m, control=True)
            ctl += ms
            ctl.append("destroy all\n")
            meta.append(dict(n=m, sense=ssense, side=side, i=i, j=j, a_dir=a_dir))
    ctl.append(".endc\n")
    return (B.header(corner, f"Yarq characterisation {c.name} {corner} (one copy, runs one after another)") +
            B.timing_options() +
            f".include {getattr(c, 'netlist', None) or netlist_path(c.name)}\nVhi hi 0 {vdd}\n" +
            "".join(body) + "".join(ctl) + ".end\n"), meta


def leakage_copies(c, corner, first=0, count=None):
    """One copy per input state (states first .. first+count-1 of c.vectors(); default all)."""
    _, vdd, _ = B.CORNERS[corner]
    tend = B.T0 + 2 * B.HALF
    lines, meta = [], []
    vecs = list(c.vectors())
    for k in range(first, len(vecs) if count is None else min(len(vecs), first + count)):
        vec = vecs[k]
        n = f"l{k}"
        conn = {"VDD": "vdd" + n, "VSS": "0"}
        for o in c.outputs:
            conn[o] = f"u{n}_{o}"
        for x, v in vec.items():
            conn[x] = "hi" if v else "0"
        lines.append(f"Vdd{n} vdd{n} 0 {vdd}\n")
        lines.append(B.instance("X" + n, c.name, c.ports, conn))
        lines.append(f".meas tran lk_{n} avg i(Vdd{n}) from={tend - 5e-9:.6g} to={tend:.6g}\n")
        meta.append(dict(n=n, vec=vec))
    return lines, meta


def leakage_deck(c, corner, lines, meta):
    """The leakage copies (leakage_copies) in a DC operating point: their inputs are held from time 0, so
    the transient the copies were first run in stayed at this point; its supply currents are the
    leakage. One ngspice 'op', each copy's current printed as lk_<copy>."""
    _, vdd, _ = B.CORNERS[corner]
    body = [x for x in lines if not x.startswith(".meas")]
    ctl = [".control\nop\n"] + [f"let lk_{m['n']} = i(Vdd{m['n']})\nprint lk_{m['n']}\n" for m in meta]
    return (B.header(corner, f"Yarq leakage {c.name} {corner} (DC operating point)") + B.timing_options() +
            f".include {getattr(c, 'netlist', None) or netlist_path(c.name)}\nVhi hi 0 {vdd}\n" + "".join(body) +
            "".join(ctl) + ".endc\n.end\n")


def deck(c, corner, body):
    _, vdd, _ = B.CORNERS[corner]
    tend = B.T0 + 2 * B.HALF
    return (B.header(corner, f"Yarq characterisation {c.name} {corner}") + B.timing_options() +
            f".include {getattr(c, 'netlist', None) or netlist_path(c.name)}\nVhi hi 0 {vdd}\n" + "".join(body) +
            f".tran {B.TSTEP:.6g} {tend:.6g}\n.end\n")


def when_text(vec):
    return "&".join(k if v else "!" + k for k, v in vec.items()) or "(no inputs)"


def state_key(vec):
    return tuple(sorted(vec.items()))


def leakage_watts(corner, res, lmeta, where):
    """{state_key: DC leakage power in W} from the leakage copies' results."""
    _, vdd, _ = B.CORNERS[corner]
    return {state_key(m["vec"]): -B.need(res, f"lk_{m['n']}", where) * vdd for m in lmeta}


def switching_outputs(c, inp, side):
    """How many outputs of c change when inp toggles with the other inputs at side (at least 1)."""
    return max(1, sum(1 for o in c.outputs if c.eval[o]({**side, inp: 0}) != c.eval[o]({**side, inp: 1})))


def reduce_timing(c, corner, res, meta, arcs, where, leak=None):
    """Tables per arc: {cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power}
    (7x7 lists, ns and pJ) plus input-charge samples per pin (pF). Delays and transitions: the worst
    (largest) over the arc's side states at each point; energies: their mean, each state's event energy
    divided by the number of outputs it switches (switching_outputs). leak (leakage_watts) is
    the DC leakage per input state, subtracted from the supply energy over the window for the state after
    the edge (an internal node may still be drifting at the window's end, so the supply current there is
    not the leakage); without it no energy tables are made."""
    _, vdd, _ = B.CORNERS[corner]
    tabs = [dict() for _ in arcs]
    cin = {}
    for m in meta:
        n = m["n"]
        t = tabs[m["arc"]]
        inp, out = arcs[m["arc"]][0], arcs[m["arc"]][1]
        for e in ("a", "b"):
            d = m["a_dir"] if e == "a" else ("fall" if m["a_dir"] == "rise" else "rise")
            final = B.need(res, f"v{e}_{n}", where)
            want = vdd if d == "rise" else 0.0
            if abs(final - want) > 0.01 * vdd:
                raise B.SimError(f"{where}: {c.name} {inp}->{out} copy {n}: output not settled "
                                 f"({final:.3f} V, wants {want} V) before the next edge")
            delay = B.need(res, f"d{e}_{n}", where) * 1e9
            slew = B.need(res, f"s{e}_{n}", where) * 1e9
            if leak is not None:
                after = {**m["side"], inp: 1 if e == "a" else 0}  # edge a: the input rises
                energy = vdd * -B.need(res, f"q{e}_{n}", where) - leak[state_key(after)] * B.HALF
                if d == "rise":  # the energy the load took (C_L*VDD^2), measured with the same integration
                    energy -= vdd * B.need(res, f"m{e}_{n}", where)
                # An STA power tool adds the internal energy of every output that toggles: an event that
                # switches k outputs of a multi-output cell is split evenly over their k tables.
                energy /= switching_outputs(c, inp, m["side"])
            for key, val in ((f"cell_{d}", delay), (f"{d}_transition", slew)):
                tab = t.setdefault(key, [[None] * len(B.LOADS) for _ in B.SLEWS])
                old = tab[m["i"]][m["j"]]
                tab[m["i"]][m["j"]] = val if old is None else max(old, val)  # the worst side state
            # Energy: every side state's sample, averaged below (a sum over toggles wants the expected
            # value; the worst state of a shared input also switches the other output's gate, and an STA
            # power tool adds both arcs' internal power for that toggle).
            if leak is not None:
                t.setdefault(f"{d}_power", [[[] for _ in B.LOADS] for _ in B.SLEWS])[m["i"]][m["j"]].append(
                    energy * 1e12)
            q = abs(B.need(res, f"c{e}_{n}", where))
            cin.setdefault(inp, {"rise": [], "fall": []})["rise" if e == "a" else "fall"].append(q / vdd * 1e12)
    for t in tabs:
        for key in ("rise_power", "fall_power"):
            if key in t:
                t[key] = [[sum(v) / len(v) if v else None for v in row] for row in t[key]]
    return tabs, cin


def jobs_for(name, corner, rows_per_deck):
    """Decks of one cell. Default: one sequential deck (one copy, one run per point) per (arc, side, group
    of rows_per_deck slew rows). Reference mode (bench.REFERENCE): one run of 7 x rows_per_deck copies
    per deck. Leakage: decks of LEAK_PER_DECK input states. Each job: (cell, tag, deck text, meta, weight);
    weight (devices x runs or copies) orders the jobs, biggest first."""
    c = ci.load(name)
    arcs = c.arcs()
    ndev = max(1, sum(1 for l in open(netlist_path(name)) if l[:1] in "XxMm"))
    jobs = []
    for ai, arc in enumerate(arcs):
        for si, (side, ssense) in enumerate(arc[3]):
            for r0 in range(0, len(B.SLEWS), rows_per_deck):
                rows = list(range(r0, min(r0 + rows_per_deck, len(B.SLEWS))))
                if B.REFERENCE:
                    points = [(i, j) for i in rows for j in range(len(B.LOADS))]
                    sub = [(arc[0], arc[1], arc[2], [(side, ssense)])]
                    lines, meta = timing_copies(c, corner, points, sub, prefix=f"a{ai}s{si}r{r0}k")
                    text = deck(c, corner, lines)
                else:
                    text, meta = sequential_deck(c, corner, arc, side, ssense, rows, prefix=f"a{ai}s{si}")
                for m in meta:
                    m["arc"] = ai
                jobs.append((name, f"{name}_a{ai}s{si}r{r0}", text, meta, ndev * len(meta)))
    nvec = 2 ** len(c.inputs)
    per = nvec if B.REFERENCE else LEAK_PER_DECK
    for first in range(0, nvec, per):
        lines, meta = leakage_copies(c, corner, first, per)
        tag = f"{name}_leak" if per >= nvec else f"{name}_leak{first}"
        jobs.append((name, tag, deck(c, corner, lines) if B.REFERENCE else leakage_deck(c, corner, lines, meta),
                     meta, ndev * len(meta)))
    return jobs


# The tables every arc has (reduce_timing): a missing one or a point without a value stops the run.
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def run_job(job, corner, workroot):
    name, tag, text, meta, _ = job
    t = time.time()
    res = B.run(text, os.path.join(workroot, name), tag)
    return tag, res, time.time() - t


def assemble_cell(name, corner, results, jobs):
    c = ci.load(name)
    arcs = c.arcs()
    where = f"{name}@{corner}"
    res, tmeta, lmeta, secs = {}, [], [], 0.0
    for (n, tag, _, meta, _) in jobs:
        if n != name:
            continue
        r, dt = results[tag]
        res.update(r)
        secs += dt
        (lmeta if "_leak" in tag else tmeta).extend(meta)
    watts = leakage_watts(corner, res, lmeta, where)
    tabs, cin = reduce_timing(c, corner, res, tmeta, arcs, where, leak=watts)
    for k, a in enumerate(arcs):
        for key in TABLES:
            tab = tabs[k].get(key)
            holes = [f"[{i}][{j}]" for i, row in enumerate(tab or []) for j, v in enumerate(row) if v is None]
            if tab is None or holes:
                raise B.SimError(f"{where}: arc {a[0]}->{a[1]} table {key} "
                                 + ("missing" if tab is None else "has no value at " + " ".join(holes[:4])))
    leak = []
    for m in lmeta:
        p = watts[state_key(m["vec"])] * 1e12  # pW
        if p < LEAK_FLOOR_PW and c.kind not in ("fill", "tap"):
            # A cell with devices whose supply draws under the floor (or gives current back) is not
            # connected as it should be: an error, never written as 0.
            raise B.SimError(f"{where}: leakage {p:.3g} pW in state {when_text(m['vec'])}, "
                             f"not above {LEAK_FLOOR_PW:g} pW")
        leak.append({"vec": m["vec"], "pw": p if abs(p) >= LEAK_FLOOR_PW else 0.0})  # a fill or tap cell: 0
    pins = {}
    for p in c.inputs:
        s = cin.get(p)
        if not s:  # an input that toggles no output: measured by no arc
            raise B.SimError(f"{c.stick}: input {p} drives no output, cannot measure its capacitance")
        r, f = s["rise"], s["fall"]
        pins[p] = {"rise": sum(r) / len(r), "fall": sum(f) / len(f), "rise_range": [min(r), max(r)],
                   "fall_range": [min(f), max(f)]}
    return {
        "kind": c.kind, "inputs": c.inputs, "outputs": c.outputs, "functions": c.functions,
        "arcs": [{"related": a[0], "out": a[1], "sense": a[2], "tables": tabs[k]} for k, a in enumerate(arcs)],
        "pins": pins, "leakage": leak, "cpu_seconds": round(secs, 1)}


def characterise(corner, cells, jobs_n=2, rows_per_deck=ROWS_PER_DECK):
    workroot = os.path.join(WORK, corner)
    for c in cells:
        ci.load(c)
        netlist_path(c)
    jobs = [j for c in cells for j in jobs_for(c, corner, rows_per_deck)]
    jobs.sort(key=lambda j: -j[4])  # biggest decks (devices x runs) first keeps both cores busy to the end
    results = {}
    left = {c: sum(1 for j in jobs if j[0] == c) for c in cells}  # decks still to run, per cell
    progress = B.Progress(f"characterise {corner}", len(cells))
    with ThreadPoolExecutor(max_workers=jobs_n) as ex:
        futures = {ex.submit(run_job, j, corner, workroot): j[0] for j in jobs}
        for k, f in enumerate(as_completed(futures), 1):
            tag, res, dt = f.result()
            results[tag] = (res, dt)
            left[futures[f]] -= 1
            progress.tell(sum(1 for v in left.values() if v == 0), f"{k}/{len(jobs)} decks")
    return {c: assemble_cell(c, corner, results, jobs) for c in sorted(cells)}


def main(corner, out, cells):
    if corner not in B.CORNERS:
        sys.exit(f"characterise: unknown corner '{corner}' (known: {', '.join(B.CORNERS)})")
    t0 = time.time()
    result = {"corner": corner, "vdd": B.CORNERS[corner][1], "temp": B.CORNERS[corner][2],
              "process": B.CORNERS[corner][0], "slews": B.SLEWS, "loads": B.LOADS}
    try:
        result["cells"] = characterise(corner, cells, int(os.environ.get("YARQ_JOBS", "2")))
    except (ci.CellError, B.SimError) as e:
        sys.exit(f"characterise: {e}")
    result["seconds"] = round(time.time() - t0, 1)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=os.path.dirname(os.path.abspath(out)), suffix=".tmp")
    with os.fdopen(fd, "w") as f:
        json.dump(result, f, indent=1)
    os.chmod(tmp, 0o644)
    os.replace(tmp, out)
    print(f"characterise {corner}: {len(cells)} cells in {result['seconds']} s")


def plan_cells(path):
    """The cells a plan (char/keys.py plan) lists: the first word of every line but '#' comments."""
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        sys.exit(f"characterise: {path}: unreadable plan ({e.strerror})")
    cells = [l.split()[0] for l in lines if l.strip() and not l.lstrip().startswith("#")]
    known = set(ci.all_cells())
    for c in cells:
        if c not in known:
            sys.exit(f"characterise: {path}: plan names '{c}', which has no recipe in cells/")
    return cells


def parse_args(argv):
    """(corner, out, extract, work, cells) from the command line (see the docstring)."""
    if len(argv) < 2:
        sys.exit(__doc__)
    corner, out, rest = argv[0], argv[1], list(argv[2:])
    opts = {"--extract": EXTRACT, "--work": WORK}
    while rest[:1] and rest[0] in opts:
        if len(rest) < 2:
            sys.exit(__doc__)
        opts[rest[0]] = os.path.abspath(rest[1])
        rest = rest[2:]
    if rest[:1] == ["--plan"]:
        if len(rest) != 2:
            sys.exit(__doc__)
        cells = plan_cells(rest[1])
    elif any(a.startswith("-") for a in rest):
        sys.exit(__doc__)
    else:
        cells = rest or ci.all_cells()
    return corner, out, opts["--extract"], opts["--work"], cells


if __name__ == "__main__":
    corner_, out_, EXTRACT, WORK, cells_ = parse_args(sys.argv[1:])
    main(corner_, out_, cells_)
