#!/usr/bin/env python3
"""Verification bench driver: simulate, compare, summarise, plant faults (docs/verify.md).

  run.py [--lib-dir DIR] [--extract DIR] [--no-faults] [--reuse]

Prints PASS/FAIL lines (one per cell and corner, the cross-file checks, one per planted fault) and an
indented summary. --reuse compares again with the simulations of the last run (build/verify/results.json)
instead of simulating (for work on the comparison only). VERIFY_JOBS sets the number of ngspice
processes at a time (default 2). Bad input (missing or unreadable file, unknown corner) stops with one
line naming the file and the problem.
"""
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import bench as B  # noqa: E402
import faults as F  # noqa: E402
import liberty as LB  # noqa: E402
import logic as LG  # noqa: E402
import sim as SIM  # noqa: E402

ROOT = B.ROOT
WORK = os.path.join(ROOT, "build", "verify")


def say(ok, name, why=""):
    print(("PASS " if ok else "FAIL ") + name + ("" if ok or not why else ": " + why), flush=True)
    return ok


def load_inputs(lib_dir, extract):
    """{corner: Lib} for the three committed files and {cell: ports}; BenchError on bad input."""
    libs = {}
    for c in B.CORNERS:
        lib = B.read_lib(os.path.join(lib_dir, f"yarq_{c}.lib"))
        libs[B.corner_of(lib)] = lib
    ports = {}
    for lib in libs.values():
        for cell in lib.cells:
            if cell not in ports:
                ports[cell] = B.netlist_ports(os.path.join(extract, cell + ".spice"), cell)
    return libs, ports


def report_lines(R, limit=4):
    for cell in R.cells:
        probs = R.problems.get(cell, [])
        say(not probs, f"verify_{R.corner}_{cell}",
            f"{len(probs)} problem(s): " + "; ".join(probs[:limit]) + (" ..." if len(probs) > limit else ""))
    if "library" in R.problems:
        say(False, f"verify_{R.corner}_library", "; ".join(R.problems["library"]))


def print_summary(reports):
    print("  summary: ratio bench / Liberty at the compared points (median; worst = farthest from 1) and the")
    print("  largest |bench - Liberty| relative to the tolerance's base (|entry|; energy: max(|entry|, 10 % of")
    print("  the table's largest entry)), against the tolerance")
    print(f"  {'corner':<16} {'quantity':<10} {'n':>4} {'median':>7} {'worst':>7}  {'where':<44} {'dev':>6} "
          f"{'tol':>5}  where")
    for corner, q, n, med, worst, wat, dev, dat in B.summary(reports):
        print(f"  {corner:<16} {q:<10} {n:>4} {med:>7.4f} {worst:>7.4f}  {wat:<44} {100 * dev:>5.2f}% "
              f"{100 * B.TOL[q]:>4g}%  {dat}")


def planted(libs, results, ports, reports):
    """Every fault on a copy of one corner's text, judged against that corner's simulations."""
    typ, slow = "typ_1p20V_25C", B.LIMIT_CORNER
    rep = {R.corner: R for R in reports}

    def judge(name, corner, text, cell, expect=True, what=""):
        new = F.caught(text, libs[corner].path + " (planted copy)", corner, results, ports, rep[corner], cell)
        ok = bool(new) == expect
        why = (f"{what}: not caught" if expect else f"{what}: wrongly flagged: {new[0]}") if not ok else ""
        say(ok, name, why)
        if ok:
            print(f"    {what}: " + (f"caught: {new[0][:150]}" if new else "not flagged"))

    L = libs[typ]
    cell0 = next(c for c in sorted(L.cells)
                 if any(L.cells[c]["pins"][o]["timing"] for o in L.cells[c]["outputs"]))
    out0 = next(o for o in L.cells[cell0]["outputs"] if L.cells[cell0]["pins"][o]["timing"])
    rel0 = L.cells[cell0]["pins"][out0]["timing"][0]["related"]
    judge("planted_delay_doubled", typ, F.doubled(L, cell0, rel0, out0), cell0,
          what=f"{cell0} {rel0}->{out0} cell_rise x2")
    text, c, arc = F.swap_rise_fall(L)
    judge("planted_rise_fall_swapped", typ, text, c, what=f"{c} {arc} cell_rise <-> cell_fall")
    judge("planted_sense_flipped", typ, F.flip_sense(L, cell0, rel0, out0), cell0, what=f"{cell0} {rel0}->{out0}")
    pin0 = L.cells[cell0]["inputs"][0]
    judge("planted_pincap_halved", typ, F.scale_attr(L, cell0, pin0, "rise_capacitance", 0.5), cell0,
          what=f"{cell0}.{pin0} rise_capacitance / 2")
    text, c, out = F.maxcap_first_index(libs[slow])
    judge("planted_maxcap_first_index", slow, text, c, what=f"{c}.{out} at {slow}")
    if "CMPMRG_X1" in L.cells:  # its G1->G states differ up to 1.5x (docs/characterisation.md)
        judge("planted_best_state", typ, F.best_state(L, results, typ, "CMPMRG_X1", "G1", "G"), "CMPMRG_X1",
              what="CMPMRG_X1 G1->G written from its fastest side state")
    judge("planted_time_unit_1ps", typ, F.time_unit_ps(L), None, what="time_unit 1ps")
    # just past each tolerance on each side, just inside on each side: delays, transitions, pin capacitance
    edges = ((1, True, "over_fails"), (-1, True, "under_fails"), (1, False, "over_passes"), (-1, False, "under_passes"))
    for quantity, kinds in (("delay", "cell_rise|cell_fall"), ("transition", "rise_transition|fall_transition")):
        cell, rel, out, kind, i, j = F.closest_delay(L, rep[typ], quantity, kinds)
        tol = B.TOL[quantity]
        for sign, expect, tag in edges:
            k = 1 + sign * (tol + 0.01 if expect else tol - 0.01)
            judge(f"planted_{quantity}_tol_{tag}", typ, F.scale_entry(L, cell, rel, out, kind, i, j, k), cell,
                  expect, what=f"{cell} {rel}->{out} {kind}[{i}][{j}] x{k:.3f}")
    cell, pin, attr = F.closest_pincap(L, rep[typ])
    tol = B.TOL["pincap"]
    for sign, expect, tag in edges:
        k = 1 + sign * (tol + 0.01 if expect else tol - 0.01)
        judge(f"planted_pincap_tol_{tag}", typ, F.scale_attr(L, cell, pin, attr, k), cell, expect,
              what=f"{cell}.{pin} {attr} x{k:.3f}")


def main(argv):
    lib_dir = os.path.join(ROOT, "lib")
    extract = os.path.join(ROOT, "build", "extract")
    do_faults = "--no-faults" not in argv
    reuse = "--reuse" in argv
    for k, a in enumerate(argv):
        if a == "--lib-dir":
            lib_dir = argv[k + 1]
        elif a == "--extract":
            extract = argv[k + 1]
    jobs = int(os.environ.get("VERIFY_JOBS", "2"))
    t0 = time.time()
    try:
        libs, ports = load_inputs(lib_dir, extract)
        plans = {c: B.plan(libs[c], c, extract) for c in B.CORNERS}
        if reuse:
            results, cpu, wall = B.load(os.path.join(WORK, "results.json")), {c: 0.0 for c in B.CORNERS}, 0.0
        else:
            results, cpu, wall = B.simulate(plans, WORK, jobs)
            B.save(results, os.path.join(WORK, "results.json"))
    except (B.BenchError, SIM.SimError, LB.LibError, LG.FnError) as e:
        say(False, "verify_input", str(e))
        return 2
    reports = [B.compare(libs[c], c, results, ports) for c in B.CORNERS]
    for R in reports:
        report_lines(R)
    cross = B.cross(libs)
    say(not cross["corner_order"], "verify_corner_order_slow_typ_fast",
        f"{len(cross['corner_order'])} entries: " + "; ".join(cross["corner_order"][:3]))
    say(not cross["maxcap_same"], "verify_maxcap_same_in_every_file", "; ".join(cross["maxcap_same"][:3]))
    print_summary(reports)
    ndecks = sum(len(p) for p in plans.values())
    nruns = sum(len(d[4].get("runs", [])) for p in plans.values() for d in p)
    if reuse:
        print(f"  runtime: simulations reused from {os.path.join(WORK, 'results.json')}")
    else:
        print(f"  runtime: {ndecks} decks, {nruns} transients, {jobs} ngspice at a time: simulation {wall:.0f} s "
              f"wall; ngspice CPU " + ", ".join(f"{c} {cpu[c]:.0f} s" for c in B.CORNERS))
    if do_faults:
        t1 = time.time()
        planted(libs, results, ports, reports)
        print(f"  planted faults: {time.time() - t1:.1f} s")
    print(f"  verify total: {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
