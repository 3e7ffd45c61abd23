"""Shared helpers for Yarq's scripts and tests: cell list, kit DRC/LVS runners, report readers."""
import glob
import os
import re
import shutil
import signal
import subprocess
import sys
from collections import Counter

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build")
GDS_DIR = os.path.join(BUILD, "gds")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
KIT_DRC = os.path.join(KIT, "libs.tech/klayout/tech/drc/run_drc.py")
KIT_LVS = os.path.join(KIT, "libs.tech/klayout/tech/lvs/run_lvs.py")
KIT_GDS = os.path.join(KIT, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
DRC_TIMEOUT_S = 900  # the largest block takes about 3 minutes on two cores


def tech():
    """The template/rule table (tech/yarq.tech) as {key: int}, plus 'layers': {name: (l, d)}."""
    nums, layers = {}, {}
    with open(os.path.join(ROOT, "tech/yarq.tech")) as f:
        for line in f:
            w = line.split("#")[0].split()
            if not w:
                continue
            if w[0] == "layer":
                layers[w[1]] = (int(w[2]), int(w[3]))
            else:
                try:
                    nums[w[0]] = int(w[1])
                except ValueError:
                    nums[w[0]] = w[1]
    nums["layers"] = layers
    return nums


def recipe_kind(cell):
    kind = "logic"
    with open(os.path.join(ROOT, "cells", cell + ".stick")) as f:
        for line in f:
            w = line.split("#")[0].split()
            if len(w) == 2 and w[0] == "kind":
                kind = w[1]
    return kind


def cells():
    return sorted(os.path.basename(p)[:-6] for p in glob.glob(os.path.join(ROOT, "cells", "*.stick")))


def kit_env():
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["PDK_ROOT"] = PDK_ROOT
    return env


# The AND-OR-invert family of issue 15, which ABC must choose in a mapped block (alu32).
AOI_FAMILY = ("A21OI_X1", "A21OI_X2", "A21O_X1", "O21AI_X1", "O21AI_X2", "A22OI_X1", "A221OI_X1")


def block_outputs(block):
    """The outputs a block's delay is measured and checked at (YARQ_OUTPUTS of flow/blocks/<block>.mk; a bus
    by its name: Y for Y[31:0]); () when it names none."""
    path = os.path.join(ROOT, "flow", "blocks", block + ".mk")
    for line in open(path):
        m = re.match(r"\s*export\s+YARQ_OUTPUTS\s*=\s*(.*)$", line)
        if m:
            return tuple(m.group(1).split())
    return ()


def rdb_counts(path):
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    db.load(path)
    return Counter(db.category_by_id(i.category_id()).name() for i in db.each_item())


def run_drc(gds, top, run_dir):
    """Kit run_drc.py --no_density; returns Counter rule -> violations. Raises if no report appears."""
    base = os.path.splitext(os.path.basename(gds))[0]
    report = os.path.join(run_dir, f"{base}_{top}_full.lyrdb")
    # KLayout 0.30.8 in multi-threaded deep mode has crashed (no report, twice in a row on one CI host)
    # and once spun for over 30 minutes on a block that a single-threaded run checks in a minute. So the
    # kit deck runs single-threaded, under a time limit; a run that crashes or hangs is repeated flat.
    # Both modes run the same full deck; a report with violations is never re-run.
    modes = [["--density_thr=1"], ["--density_thr=1", "--run_mode=flat"]]
    for attempt, extra in enumerate(modes):
        shutil.rmtree(run_dir, ignore_errors=True)  # the kit scripts summarise every old log they find
        os.makedirs(run_dir)
        log = os.path.join(run_dir, "run.log")
        with open(log, "w") as out:
            proc = subprocess.Popen([PYTHON, KIT_DRC, f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
                                     "--no_density"] + extra, stdout=out, stderr=subprocess.STDOUT, env=kit_env(),
                                    start_new_session=True)
            try:
                rc = proc.wait(timeout=DRC_TIMEOUT_S)
            except subprocess.TimeoutExpired:
                os.killpg(proc.pid, signal.SIGKILL)  # KLayout ignores SIGTERM while it spins
                proc.wait()
                rc = f"killed after {DRC_TIMEOUT_S} s"
        if os.path.exists(report):
            return rdb_counts(report)
        print(f"kit DRC on {gds} wrote no report (attempt {attempt + 1} {' '.join(extra) or 'default'},"
              f" exit {rc}); last lines of its logs:", file=sys.stderr)
        for lg in sorted(glob.glob(os.path.join(run_dir, "*.log"))):
            tail = open(lg, errors="replace").read().splitlines()[-6:]
            print("\n".join(f"  {os.path.basename(lg)}: {t}" for t in tail), file=sys.stderr)
    raise RuntimeError(f"kit DRC wrote no report for {gds} (see {log})")


def run_lvs(gds, cdl, top, run_dir, deep=False):
    """Kit run_lvs.py; returns (matched: bool, extracted netlist path). deep: hierarchical extraction
    (blocks: in flat mode the cells' own pin labels rename the top-level nets and break port names)."""
    import klayout.db as kdb
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)
    log = os.path.join(run_dir, "run.log")
    with open(log, "w") as out:
        subprocess.run([PYTHON, KIT_LVS, f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}",
                        f"--run_dir={run_dir}"] + (["--run_mode=deep"] if deep else []),
                       stdout=out, stderr=subprocess.STDOUT, env=kit_env())
    base = os.path.splitext(os.path.basename(gds))[0]
    lvsdb = os.path.join(run_dir, base + ".lvsdb")
    if not os.path.exists(lvsdb):
        return False, None
    lvs = kdb.LayoutVsSchematic()
    lvs.read(lvsdb)
    ok = True
    pairs = 0
    for p in lvs.xref().each_circuit_pair():
        pairs += 1
        if p.status() not in (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning):
            ok = False
    # The kit's strict port mode (flag_missing_ports) can fail after the circuits pair up: read its verdict too.
    text = open(log).read()
    kit_ok = "Netlists match" in text and "Netlists don't match" not in text
    return ok and pairs > 0 and kit_ok, os.path.join(run_dir, base + "_extracted.cir")


def cdl_ports(cell):
    with open(os.path.join(ROOT, "cells", cell + ".cdl")) as f:
        for line in f:
            w = line.split()
            if w and w[0].upper() == ".SUBCKT" and w[1] == cell:
                return w[2:]
    raise RuntimeError(f"cells/{cell}.cdl: no .SUBCKT {cell}")


def sandwich_cdl(cell, out):
    """Schematic of TAP | CELL | TAP: the hand-written cell netlist plus a frame."""
    ports = cdl_ports(cell)
    with open(out, "w") as f:
        for c in sorted({cell, "TAP"}):
            f.write(open(os.path.join(ROOT, "cells", c + ".cdl")).read() + "\n")
        f.write(f".SUBCKT T_{cell} {' '.join(ports)}\nXT0 VDD VSS TAP\n")
        f.write(f"XC {' '.join(ports)} {cell}\nXT1 VDD VSS TAP\n.ENDS\n")
    return out


def say(ok, name, why=""):
    print(("PASS " if ok else "FAIL ") + name + ("" if ok or not why else ": " + why), flush=True)
    return ok


# One relative tolerance for every number of a committed document against its regenerated copy
# (Liberty, datasheets, compare.md, block figures). ngspice is deterministic on one machine (extraction
# writes one canonical order, char/extract.py); on another CPU it lands a few parts in 1e6 away, and the
# 4-digit rounding adds at most 0.05 %.
REL_TOL = 0.005
NUM = re.compile(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?")


def numbers_match(x, y, rel=REL_TOL):
    """Same text outside numbers; each pair of numbers within rel of the larger of the two."""
    if NUM.sub("#", x) != NUM.sub("#", y):
        return False
    for a, b in zip(NUM.findall(x), NUM.findall(y)):
        fa, fb = float(a), float(b)
        if a != b and abs(fa - fb) > rel * max(abs(fa), abs(fb)):
            return False
    return True


def lef_sizes(paths):
    """{macro: (width um, height um)} from the SIZE lines of LEF files."""
    sizes, name = {}, None
    for p in paths:
        for line in open(p):
            m = re.match(r"\s*MACRO\s+(\S+)", line)
            if m:
                name = m.group(1)
            m = re.match(r"\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", line)
            if m and name:
                sizes[name] = (float(m.group(1)), float(m.group(2)))
    return sizes


def run_drc_split(gds, top, run_dir):
    """The kit's full deck (--no_density) on a large array in two runs of the kit's own code: its main
    tables with run_drc.py --run_mode=flat --disable_extra_rules (flat: 53 s where deep takes 250 s on an
    11 500-instance array, Metal1 M1.b alone 2 s vs 124 s), then the sg13g2_maximal deck, the rest of the
    full rule set, through run_drc.py's own run_check() and switches in deep mode (57 s where flat takes
    over 6 minutes). Together they are the rules run_drc.py runs by default. Returns (Counter rule ->
    violations, [report paths]). No time limit: a run that fails raises."""
    base = os.path.splitext(os.path.basename(gds))[0]
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)
    with open(os.path.join(run_dir, "main_run.log"), "w") as out:
        rc = subprocess.call([PYTHON, KIT_DRC, f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
                              "--no_density", "--disable_extra_rules", "--run_mode=flat", "--density_thr=1"],
                             stdout=out, stderr=subprocess.STDOUT, env=kit_env())
    main = os.path.join(run_dir, f"{base}_{top}_main.lyrdb")
    if not os.path.exists(main):
        raise RuntimeError(f"kit DRC (main, flat) wrote no report for {gds} (exit {rc}, {run_dir}/main_run.log)")
    code = ("import sys, types; sys.path.insert(0, sys.argv[1]); import run_drc as R; from pathlib import Path\n"
            "a = types.SimpleNamespace(density_thr='1', drc_json=None, run_mode='deep', precheck_drc=False,\n"
            "    disable_extra_rules=False, no_feol=False, no_beol=False, no_offgrid=False, no_angle=False,\n"
            "    density_sanity=False, no_density=True, no_recommended=False, table=None, topcell=sys.argv[3])\n"
            "sw = R.generate_klayout_switches(a, sys.argv[2])\n"
            "R.run_check(Path(sys.argv[1]) / 'rule_decks' / 'sg13g2_maximal.drc', ['sg13g2_maximal'],\n"
            "            sys.argv[2], Path(sys.argv[4]), sw)\n")
    with open(os.path.join(run_dir, "maximal_run.log"), "w") as out:
        rc = subprocess.call([PYTHON, "-c", code, os.path.dirname(KIT_DRC), os.path.abspath(gds), top,
                              os.path.abspath(run_dir)], stdout=out, stderr=subprocess.STDOUT, env=kit_env())
    maximal = os.path.join(run_dir, f"{base}_{top}_sg13g2_maximal.lyrdb")
    if not os.path.exists(maximal):
        raise RuntimeError(f"kit DRC (maximal, deep) wrote no report for {gds} (exit {rc}, "
                           f"{run_dir}/maximal_run.log)")
    return rdb_counts(main) + rdb_counts(maximal), [main, maximal]
