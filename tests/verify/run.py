#!/usr/bin/env python3
"""Verification bench driver: simulate, compare, summarise, plant faults (docs/verify.md).

  run.py [--lib-dir DIR] [--extract DIR] [--no-faults] [--reuse]

Prints PASS/FAIL lines (one per cell and corner, the cell list of each file, the cross-file checks, one
per planted fault, one per removed or garbled input: each check run on a damaged copy of its input must
fail naming what is missing, tests/lib/damage.py) and an indented summary. --reuse compares again with the simulations of the last run (build/verify/results.json)
instead of simulating (for work on the comparison only). VERIFY_JOBS sets the number of ngspice
processes at a time (default 2). Bad input (missing or unreadable file, unknown corner) stops with one
line naming the file and the problem.
"""
import glob
import os
import re
import shutil
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(1, os.path.join(os.path.dirname(HERE), "lib"))
import bench as B  # noqa: E402
import damage  # noqa: E402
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


def recipe_cells():
    """The cells of the library: one recipe cells/<CELL>.stick each."""
    return sorted(os.path.splitext(os.path.basename(p))[0] for p in glob.glob(os.path.join(ROOT, "cells", "*.stick")))


def judge_cells(lib, corner, cells):
    """verify_cells_<corner>: the file holds one group for every recipe and no other."""
    missing, extra = sorted(set(cells) - set(lib.cells)), sorted(set(lib.cells) - set(cells))
    return say(not missing and not extra, f"verify_cells_{corner}",
               f"{lib.path}: " + (f"no group for {', '.join(missing[:6])}" if missing else "")
               + ("; " if missing and extra else "") + (f"groups without a recipe: {', '.join(extra[:6])}"
                                                        if extra else ""))


def judge_inputs(lib_dir, extract):
    """verify_input: the three files and the netlists they name can be read (load_inputs); False after a
    FAIL line naming the file."""
    try:
        return load_inputs(lib_dir, extract)
    except (B.BenchError, LB.LibError, LG.FnError) as e:
        say(False, "verify_input", str(e))
        return False


def judge_corner(text, path, corner, results, ports, cells):
    """One corner's file (its text: possibly a damaged copy) judged against the simulations: readable,
    every recipe's cell there, every cell's problems (report_lines). Returns the Report, or False after a
    FAIL line."""
    try:
        lib = LB.library(text, path)
    except (LB.LibError, LG.FnError) as e:
        say(False, f"verify_{corner}_library", str(e))
        return False
    judge_cells(lib, corner, cells)
    R = B.compare(lib, corner, results, ports)
    report_lines(R)
    return R


def judge_cross(libs):
    """The checks across the files: corner order and one max_capacitance in every file."""
    cross = B.cross(libs)
    a = say(not cross["corner_order"], "verify_corner_order_slow_typ_fast",
            f"{len(cross['corner_order'])} entries: " + "; ".join(cross["corner_order"][:3]))
    b = say(not cross["maxcap_same"], "verify_maxcap_same_in_every_file", "; ".join(cross["maxcap_same"][:3]))
    return a and b


def judge_ngspice(stdout, stderr, returncode, where):
    """verify_ngspice_output: what the bench reads from one ngspice output (sim.judge_output) has no
    failure."""
    events, leak, why = SIM.judge_output(stdout, stderr, returncode)
    return say(why is None, "verify_ngspice_output", f"{where}: {why}")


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


def row_deleted_after(text, anchor):
    """text without the first table row (a line starting with '"') after the first line matching anchor."""
    lines = text.splitlines(keepends=True)
    a = next(k for k, ln in enumerate(lines) if re.search(anchor, ln))
    r = next(k for k in range(a, len(lines)) if lines[k].lstrip().startswith('"'))
    return "".join(lines[:r] + lines[r + 1:])


def pin_line_deleted(text, cell, pin, attr):
    """text without the line 'attr : ...' of pin `pin` of cell `cell`."""
    c = text.index(f"  cell ({cell}) {{")
    p = text.index(f"pin ({pin}) {{", c)
    a = re.compile(rf"(?m)^\s+{attr} : [^\n]*\n").search(text, p)
    return text[:a.start()] + text[a.end():]


def input_cases(libs, results, ports, lib_dir, extract, cells):
    """Each check on a removed or garbled copy of its input, written in build/verify/inputs (the real
    files are never touched): each must fail, naming what is missing."""
    work = os.path.join(WORK, "inputs")
    typ, ex = B.CORNERS[0], damage.expect_fail
    L = libs[typ]
    text, path = L.text, L.path

    def copy_dir(src, name, leave_out, ext):
        """A folder of links to src's files ending in ext, without leave_out."""
        d = os.path.join(work, name)
        shutil.rmtree(d, ignore_errors=True)
        os.makedirs(d)
        for f in os.listdir(src):
            if f.endswith(ext) and f != leave_out:
                os.symlink(os.path.abspath(os.path.join(src, f)), os.path.join(d, f))
        return d

    ex("input_verify_lib_removed", judge_inputs, copy_dir(lib_dir, "lib_removed", f"yarq_{typ}.lib", ".lib"),
       extract, expect=rf"yarq_{typ}\.lib: cannot read")
    ex("input_verify_netlist_removed", judge_inputs, lib_dir,
       copy_dir(extract, "extract_removed", "INV_X1.spice", ".spice"), expect=r"INV_X1\.spice: cannot read")
    corner = lambda t, name: judge_corner(t, damage.write(work, name, t), typ, results, ports, cells)  # noqa: E731
    ex("input_verify_lib_truncated", corner, damage.truncated(text), "truncated.lib",
       expect=r"truncated\.lib: line \d+: (unclosed|unexpected end of file)")
    ex("input_verify_cell_deleted", corner,
       damage.section_deleted(text, r"^  cell \(INV_X1\) \{", r"^  cell \("), "cell_deleted.lib",
       expect=r"verify_cells_.*no group for INV_X1")
    ex("input_verify_values_row_deleted", corner, row_deleted_after(text, r"cell_rise \("), "row_deleted.lib",
       expect=r"values are not 7 x 7")
    ex("input_verify_pin_capacitance_deleted", corner, pin_line_deleted(text, "INV_X1", "A", "capacitance"),
       "pincap_deleted.lib", expect=r"INV_X1: .*pin A: no capacitance")
    ex("input_verify_rise_to_fall", corner,
       damage.word_changed(text, r"^\s+cell_rise \(", "cell_rise", "cell_fall"), "rise_to_fall.lib",
       expect=r"no cell_rise table")
    ex("input_verify_leakage_deleted", corner,
       damage.section_deleted(text, r"^    cell_leakage_power :", r"."), "leakage_deleted.lib",
       expect=r"has no cell_leakage_power")
    # the simulations: one cell's leakage operating points and one timing run missing
    cut = {c: dict(r) for c, r in results.items()}
    cut[typ] = dict(results[typ])
    cut[typ]["INV_X1"] = dict(results[typ]["INV_X1"], leak={})
    ex("input_verify_leakage_runs_removed", judge_corner, text, path, typ, cut, ports, cells,
       expect=r"INV_X1: .*leakage: operating points missing")
    cut[typ]["INV_X1"] = dict(results[typ]["INV_X1"], timing=results[typ]["INV_X1"]["timing"][1:])
    ex("input_verify_timing_run_removed", judge_corner, text, path, typ, cut, ports, cells,
       expect=r"INV_X1: .*no simulation at slew")
    # across the files: one corner's file absent, one table deleted in one file
    ex("input_verify_cross_corner_removed", judge_cross, {c: l for c, l in libs.items() if c != typ},
       expect=rf"no Liberty file of corner {typ}")
    ex("input_verify_cross_rise_to_fall", judge_cross, dict(libs, **{typ: LB.library(damage.word_changed(
        text, r"^\s+cell_rise \(", "cell_rise", "cell_fall"), path)}), expect=r"cell_rise: missing in typ")
    # ngspice's output as the bench reads it: a real log of this run, its result lines removed or garbled
    log = open(os.path.join(WORK, typ, "INV_X1_Y.log")).read()
    out, err = log.split("\n--- stderr\n", 1)
    judge_ngspice(out, err, 0, "INV_X1_Y.log as run")
    ex("input_verify_ngspice_results_removed", judge_ngspice, damage.lines_deleted(out, r"^@[EL] "), err, 0,
       "INV_X1_Y.log", expect=r"no result line")
    ex("input_verify_ngspice_result_garbled", judge_ngspice, damage.word_changed(out, r"^@E 0 0 ", "0", "O"),
       err, 0, "INV_X1_Y.log", expect=r"result line\(s\) not understood")
    ex("input_verify_ngspice_error_line", judge_ngspice, out, err + "Error: measure  dd  trig(TARG) : out of interval\n",
       0, "INV_X1_Y.log", expect=r"error line")
    ex("input_verify_ngspice_exit", judge_ngspice, out, err, 1, "INV_X1_Y.log", expect=r"exited 1")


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
    cells = recipe_cells()
    reports = []
    for c in B.CORNERS:
        judge_cells(libs[c], c, cells)
        reports.append(B.compare(libs[c], c, results, ports))
        report_lines(reports[-1])
    judge_cross(libs)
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
        t1 = time.time()
        input_cases(libs, results, ports, lib_dir, extract, cells)
        print(f"  removed and garbled inputs: {time.time() - t1:.1f} s")
    print(f"  verify total: {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
