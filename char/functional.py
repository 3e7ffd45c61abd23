#!/usr/bin/env python3
"""Functional check of the extracted netlists (build/extract/CELL.spice) against the recipe functions.

  functional.py CORNER REPORT [--work DIR] [CELL...]   (--work: where decks and logs go, default
                                                        build/char/functional)

Logic cells: one copy steps through every input combination (slots of 4 ns, 50 ps edges, 10 fF on
each output); the output voltage at the end of each slot must be above 0.9*VDD where the truth table
(the same function lib/yarq.v assigns) says 1 and below 0.1*VDD where it says 0.
TIEHI/TIELO (logic cells without inputs): the output, loaded by 100 fF and 100 kOhm to the opposite
rail, must hold within 0.1*VDD of its rail.
TAP/FILL (no function): DC test - the netlist has no device and, with VDD applied, the supply draws
less than 1 pA (rails not shorted, nothing connected), and both rails are ports.
Report: one line per cell 'CELL CORNER PASS|FAIL detail', then 'END functional CORNER: N cells, K failed'
(a report without it was cut short). Exit 1 if any cell fails; a run that cannot finish (a missing
recipe, an ngspice error or a missing measurement, char/bench.py) exits 1 with one line and writes no report.
"""
import os
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import bench as B  # noqa: E402
import cellinfo as ci  # noqa: E402
from concurrent.futures import ThreadPoolExecutor, as_completed  # noqa: E402

SLOT = 4e-9
EDGE = 50e-12
# Largest time step: a quarter slot. ngspice's truncation-error control sets the steps around each edge;
# between edges the levels only settle. The default (the 20 ps print step) cost AND8_X1's 256 slots about
# 50 000 steps: 39 s against 7.4 s at typ, every sampled level the same within 4 nV (measured when the step was set).
MAX_STEP = SLOT / 4


def check_cell(name, corner, work):
    c = ci.load(name)
    _, vdd, _ = B.CORNERS[corner]
    net = os.path.join(ROOT, "build", "extract", name + ".spice")
    if not os.path.exists(net):
        return f"{name} {corner} FAIL no extracted netlist {net}"
    d = B.header(corner, f"functional {name}") + f".include {net}\nVdd vdd 0 {vdd}\n"
    conn = {"VDD": "vdd", "VSS": "0"}
    if c.kind != "logic":
        body = open(net).read()
        devices = [l for l in body.splitlines() if l[:1] in "XxMm"]
        if devices:
            return f"{name} {corner} FAIL {len(devices)} devices in a cell without function"
        d += B.instance("X0", name, c.ports, conn)
        d += ".op\n.meas tran idd avg i(Vdd) from=1n to=2n\n.tran 10p 2n\n.end\n"
        r = B.run(d, work, name + "_" + corner)
        i = B.need(r, "idd", name)
        ok = abs(i) < 1e-12
        return f"{name} {corner} {'PASS' if ok else 'FAIL'} DC supply current {i:.3g} A (limit 1 pA)"
    if not c.inputs:
        for o in c.outputs:
            conn[o] = "o_" + o
            level = c.eval[o]({})
            other = "0" if level else "vdd"
            d += f"Cl_{o} o_{o} 0 100f\nRl_{o} o_{o} {other} 100k\n"
            d += f".meas tran v_{o} find v(o_{o}) at=9n\n"
        d += B.instance("X0", name, c.ports, conn) + ".tran 10p 10n\n.end\n"
        r = B.run(d, work, name + "_" + corner)
        bad = []
        for o in c.outputs:
            v = B.need(r, f"v_{o}", name)
            want = vdd if c.eval[o]({}) else 0.0
            if abs(v - want) > 0.1 * vdd:
                bad.append(f"{o}={v:.3f} V")
        return (f"{name} {corner} " + ("PASS holds its level under 100 fF || 100 kOhm" if not bad
                                       else "FAIL " + " ".join(bad)))
    vecs = list(c.vectors())
    for x in c.inputs:
        pts = ["0 0"]
        prev = 0
        for k, v in enumerate(vecs):
            t = k * SLOT + 0.2e-9
            pts.append(f"{t:.12g} {prev * vdd}")
            pts.append(f"{t + EDGE:.12g} {v[x] * vdd}")
            prev = v[x]
        d += f"V_{x} i_{x} 0 PWL({' '.join(pts)})\n"
        conn[x] = "i_" + x
    for o in c.outputs:
        conn[o] = "o_" + o
        d += f"Cl_{o} o_{o} 0 10f\n"
    d += B.instance("X0", name, c.ports, conn)
    for k in range(len(vecs)):
        for o in c.outputs:
            d += f".meas tran v{k}_{o} find v(o_{o}) at={(k + 1) * SLOT:.12g}\n"
    d += f".tran 20p {len(vecs) * SLOT + 1e-9:.12g} 0 {MAX_STEP:.12g}\n.end\n"
    r = B.run(d, work, name + "_" + corner)
    bad = []
    for k, v in enumerate(vecs):
        want = c.truth(v)
        for o in c.outputs:
            got = B.need(r, f"v{k}_{o}", name)
            level = 1 if got > 0.9 * vdd else 0 if got < 0.1 * vdd else None
            if level != want[o]:
                bad.append(f"{''.join(str(v[i]) for i in c.inputs)}:{o}={got:.2f}V want {want[o]}")
    return (f"{name} {corner} " + (f"PASS {len(vecs)} input combinations" if not bad
                                   else "FAIL " + ", ".join(bad[:4])))


def end_line(corner, n, nfail):
    """The report's last line: how many cells it holds and how many failed."""
    return f"END functional {corner}: {n} cells, {nfail} failed"


def main(corner, report, cells, workroot=None):
    if corner not in B.CORNERS:
        sys.exit(f"functional: unknown corner '{corner}'")
    work = os.path.join(workroot or os.path.join(ROOT, "build", "char", "functional"), corner)
    try:
        for c in cells:
            ci.load(c)
        progress = B.Progress(f"functional {corner}", len(cells), stream=sys.stderr)
        with ThreadPoolExecutor(max_workers=int(os.environ.get("YARQ_JOBS", "2"))) as ex:
            futures = [ex.submit(check_cell, c, corner, work) for c in cells]
            for k, _ in enumerate(as_completed(futures), 1):
                progress.tell(k)
            lines = [f.result() for f in futures]
    except (ci.CellError, B.SimError) as e:
        sys.exit(f"functional: {e}")
    nfail = sum(1 for l in lines if " PASS " not in l)
    lines.append(end_line(corner, len(cells), nfail))
    d = os.path.dirname(os.path.abspath(report))
    os.makedirs(d, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=d, suffix=".tmp")
    with os.fdopen(fd, "w") as f:
        f.write("\n".join(lines) + "\n")
    os.chmod(tmp, 0o644)
    os.replace(tmp, report)
    print("\n".join(lines))
    return 0 if nfail == 0 else 1


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    rest, workroot = sys.argv[3:], None
    if rest[:1] == ["--work"]:
        if len(rest) < 2:
            sys.exit(__doc__)
        workroot, rest = os.path.abspath(rest[1]), rest[2:]
    sys.exit(main(sys.argv[1], sys.argv[2], rest or ci.all_cells(), workroot))
