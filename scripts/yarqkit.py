"""Shared helpers for Yarq's scripts and tests: cell list, kit DRC/LVS runners, report readers."""
import glob
import os
import re
import shutil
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


class KitRunError(RuntimeError):
    """A kit DRC or LVS run that did not finish with a verdict. Its text is one line: the run (folder or log)
    and what is missing or wrong (a report, the end-of-run line, a verdict, a readable result, the exit status
    that goes with the verdict)."""


# The kit's run scripts, as their logs say it (run_drc.py, sg13g2.lvs of the kit in $PDK_ROOT).
DRC_END = "Total DRC Run time:"                       # run_drc.py's last line, after the verdict
DRC_PASSED = "KLayout DRC Check Passed"               # run_drc.py exits 0
DRC_FAILED = "KLayout DRC Check Failed: Violations"   # run_drc.py exits 1
DRC_MAIN_END = "KLayout DRC run for tables 'main' completed"        # the main deck's own end line
DRC_MAXIMAL_END = "KLayout DRC run for maximum ruleSet completed"   # the sg13g2_maximal deck's own end line
LVS_MATCH = "Congratulations! Netlists match."
LVS_NOMATCH = "ERROR : Netlists don't match"
LVS_END = "LVS Total Run time"                        # sg13g2.lvs's last line, after the verdict
EXIT_RE = re.compile(r"^yarqkit: exit (-?\d+)$", re.M)  # appended to a run's log by run_logged()


def run_logged(cmd, log, **kw):
    """Runs cmd with stdout and stderr into log, then appends 'yarqkit: exit <code>' to it; returns the code.
    No time limit: a run ends when the tool ends."""
    with open(log, "w") as out:
        rc = subprocess.call(cmd, stdout=out, stderr=subprocess.STDOUT, env=kit_env(), **kw)
    with open(log, "a") as out:
        out.write(f"\nyarqkit: exit {rc}\n")
    return rc


def _log_text(log, run):
    if not os.path.exists(log):
        raise KitRunError(f"{run}: no log {log}")
    text = open(log, errors="replace").read()
    codes = EXIT_RE.findall(text)
    if len(codes) != 1:
        raise KitRunError(f"{run}: {log} holds {len(codes)} 'yarqkit: exit' lines, want 1 (the run did not end"
                          " or the log is not its own)")
    return text, int(codes[0])


def _load_rdb(report, run):
    import klayout.rdb as rdb
    if not os.path.exists(report):
        raise KitRunError(f"{run}: no report {report}")
    db = rdb.ReportDatabase("")
    try:
        db.load(report)
    except Exception as e:  # noqa: BLE001 - an unreadable report is a run without a result
        raise KitRunError(f"{run}: report {report} unreadable ({str(e).splitlines()[0] if str(e) else e})")
    return db


def drc_report_counts(report, log, top, parts=("main", "maximal"), wrapper=True):
    """Counter rule -> items of a finished kit DRC run, judged from its report and its log alone; raises
    KitRunError (one line) unless the run ended with a verdict that its report bears out:
    - the log ends with 'yarqkit: exit <code>' (run_logged), holds each deck part's own end line ('main':
      the main tables, 'maximal': the sg13g2_maximal deck) and, with wrapper (run_drc.py ran it),
      run_drc.py's end line and exactly one verdict: Passed with exit 0 or Failed with exit 1;
      without wrapper the exit is 0;
    - the report exists, reads, is for top, lists rules;
    - every number the log gives agrees with the report: the maximal deck's 'Rule X: n error(s)' lines
      (each rule a category of the report, n its items), its 'Number of DRC errors' total, and run_drc.py's
      verdict ('Violated rules are : {...}' the rules with items; Passed: no item)."""
    run = f"kit DRC run {os.path.dirname(os.path.abspath(report))}"
    text, rc = _log_text(log, run)
    if rc not in ((0, 1) if wrapper else (0,)):
        raise KitRunError(f"{run}: exit {rc} ({log})")
    for part, end in (("main", DRC_MAIN_END), ("maximal", DRC_MAXIMAL_END)):
        if part in parts and end not in text:
            raise KitRunError(f"{run}: {log} lacks the {part} deck's end line '{end}' (exit {rc})")
    if wrapper:
        if DRC_END not in text:
            raise KitRunError(f"{run}: {log} lacks run_drc.py's end line '{DRC_END}' (exit {rc})")
        passed, failed = DRC_PASSED in text, DRC_FAILED in text
        if passed == failed:
            raise KitRunError(f"{run}: {log} holds {'both verdicts' if passed else 'no verdict'} (exit {rc})")
        if rc != (0 if passed else 1):
            raise KitRunError(f"{run}: exit {rc} with the verdict {'Passed' if passed else 'Failed'}")
    db = _load_rdb(report, run)
    if db.top_cell_name != top:
        raise KitRunError(f"{run}: report {report} is for top cell '{db.top_cell_name}', not {top}")
    cats = {c.name() for c in db.each_category()}
    if not cats:
        raise KitRunError(f"{run}: report {report} lists no rule")
    counts = Counter(db.category_by_id(i.category_id()).name() for i in db.each_item())
    if "maximal" in parts:
        logged = Counter()
        for rule, n in re.findall(r"^Rule (\S+): (\d+) error\(s\)\s*$", text, re.M):
            logged[rule] += int(n)
        if not logged:
            raise KitRunError(f"{run}: {log} holds no 'Rule X: n error(s)' line of the maximal deck")
        for rule, n in sorted(logged.items()):
            if rule not in cats:
                raise KitRunError(f"{run}: report {report} lacks rule {rule} of the log")
            if counts[rule] != n:
                raise KitRunError(f"{run}: report {report} has {counts[rule]} items of {rule}, the log {n}")
        total = re.findall(r"^Number of DRC errors for maximum rule set: (\d+)\s*$", text, re.M)
        if len(total) != 1 or int(total[0]) != sum(logged.values()):
            raise KitRunError(f"{run}: {log}: maximal deck total {total or 'missing'}, its rules sum to "
                              f"{sum(logged.values())}")
    if wrapper:
        if passed and counts:
            raise KitRunError(f"{run}: the log says Passed, report {report} holds {sum(counts.values())} items")
        if failed:
            m = re.findall(r"Violated rules are : \{(.*)\}", text)
            named = {w.strip().strip("'\"") for w in m[0].split(",")} if len(m) == 1 else None
            if named != set(counts):
                raise KitRunError(f"{run}: the log names violated rules {sorted(named) if named else m}, "
                                  f"report {report} has items of {sorted(counts)}")
    return counts


# The mode of every full kit DRC run (run_drc): one run, no time limit; see run_drc.
DRC_MODE = ["--density_thr=1", "--run_mode=flat"]


def run_drc(gds, top, run_dir):
    """The kit's run_drc.py --no_density on gds (top cell top) in run_dir, once, in DRC_MODE, with no time
    limit; returns Counter rule -> violations (drc_report_counts). Raises KitRunError when the run did not
    end with a verdict its report bears out (no report, a non-zero exit other than run_drc.py's 1 for
    violations, no end-of-run line, a report that disagrees with the log).
    DRC_MODE is flat with one thread (--density_thr=1 sets the deck's thread count). KLayout 0.30.8 in
    multi-threaded deep mode has crashed (no report) and once spun for over 30 minutes on a block that a
    single-threaded run checks in a minute; so one thread in either mode, and flat because it was the
    faster of the two on both layouts measured on this machine (one core each, two runs side by side): the
    largest routed block, build/flow/alu32/final.gds, 137 s deep single-threaded (main tables 76 s,
    sg13g2_maximal 53 s) against 89 s flat (21 s, 59 s); the cells' one-run layout
    (scripts/check_cells_drc.py, 42 groups) 94 s deep (27 s, 57 s) against 33 s flat (12 s, 11 s). Both
    modes reported the same 862 rules and 0 items on both layouts."""
    base = os.path.splitext(os.path.basename(gds))[0]
    report = os.path.join(run_dir, f"{base}_{top}_full.lyrdb")
    shutil.rmtree(run_dir, ignore_errors=True)  # the kit scripts summarise every old log they find
    os.makedirs(run_dir)
    log = os.path.join(run_dir, "run.log")
    run_logged([PYTHON, KIT_DRC, f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}", "--no_density"]
               + DRC_MODE, log)
    return drc_report_counts(report, log, top)


def lvs_result(lvsdb, log, devices=True):
    """The verdict of a finished kit LVS run, judged from its log and .lvsdb alone: True on 'Netlists match',
    False on 'Netlists don't match'. Raises KitRunError (one line) unless the run ended with one verdict:
    the log ends with 'yarqkit: exit 0' and holds sg13g2.lvs's end line and exactly one verdict, the .lvsdb
    reads and pairs at least one circuit, and a match in the log has no unmatched circuit pair.
    devices=False: a layout without devices (TAP, FILL), where the kit pairs no circuit and says
    'Netlists don't match'; then only a match is an error (it would have compared nothing)."""
    import klayout.db as kdb
    run = f"kit LVS run {os.path.dirname(os.path.abspath(lvsdb))}"
    text, rc = _log_text(log, run)
    if rc != 0:
        raise KitRunError(f"{run}: exit {rc} ({log})")
    if LVS_END not in text:
        raise KitRunError(f"{run}: {log} lacks the deck's end line '{LVS_END}'")
    match, nomatch = LVS_MATCH in text, LVS_NOMATCH in text
    if match == nomatch:
        raise KitRunError(f"{run}: {log} holds {'both verdicts' if match else 'no verdict'}")
    if not os.path.exists(lvsdb):
        raise KitRunError(f"{run}: no {lvsdb}")
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(lvsdb)
    except Exception as e:  # noqa: BLE001 - an unreadable result is a run without a result
        raise KitRunError(f"{run}: {lvsdb} unreadable ({str(e).splitlines()[0] if str(e) else e})")
    xref = lvs.xref()
    pairs = list(xref.each_circuit_pair()) if xref is not None else []
    if not pairs and (devices or match):
        raise KitRunError(f"{run}: {lvsdb} pairs no circuit")
    ok = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
    bad = [p for p in pairs if p.status() not in ok]
    if match and bad:
        raise KitRunError(f"{run}: the log says match, {lvsdb} has {len(bad)} unmatched circuit pairs")
    return match


def lvs_mismatches(lvsdb):
    """What a kit .lvsdb names as not matching, one string each: first its log entries ('Net X is not
    matching any net ...', 'Port mismatch 'A' vs. 'B'' of the kit's strict port check, 'No equivalent pin
    P ...': the API does not expose them, so they are read from the file's text), then its cross-reference:
    '<kind> <layout name>/<schematic name> <status>', kind circuit, net, device, subcircuit or pin ('-' for
    a side that has none). A pin counts when its pair does not match, lacks a side or pairs two names
    (the kit's strict port check, flag_missing_ports, fails on those); a layout pin without a name ('$7':
    a cell's body pin VNW/VPW in a deep extraction) pairs by its net and is no mismatch. Nets, devices and subcircuits count
    by status. Raises KitRunError when the file does not read or pairs no circuit."""
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(lvsdb)
    except Exception as e:  # noqa: BLE001
        raise KitRunError(f"kit LVS result {lvsdb} unreadable ({str(e).splitlines()[0] if str(e) else e})")
    xref = lvs.xref()
    if xref is None or not list(xref.each_circuit_pair()):
        raise KitRunError(f"kit LVS result {lvsdb} pairs no circuit")
    ok = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)

    def nm(o):
        return "-" if o is None else (o.name if isinstance(o, kdb.Circuit) else o.expanded_name())

    text = open(lvsdb, errors="replace").read()
    out = [re.sub(r"\\(.)", lambda m: "\n" if m.group(1) == "n" else m.group(1), m.group(1))
           for m in re.finditer(r"\bM\(E B\('((?:[^'\\]|\\.)*)'\)\)", text)]
    for cp in xref.each_circuit_pair():
        if cp.status() not in ok:
            out.append(f"circuit {nm(cp.first())}/{nm(cp.second())} {cp.status()}")
        if cp.first() is None or cp.second() is None:
            continue
        for kind, pairs in (("net", xref.each_net_pair(cp)), ("device", xref.each_device_pair(cp)),
                            ("subcircuit", xref.each_subcircuit_pair(cp))):
            out += [f"{kind} {nm(p.first())}/{nm(p.second())} {p.status()}" for p in pairs if p.status() not in ok]
        for p in xref.each_pin_pair(cp):
            a, b = nm(p.first()), nm(p.second())
            why = (str(p.status()) if p.status() not in ok else "no layout pin" if a == "-" else
                   "no schematic pin" if b == "-" else "names differ" if a.upper() != b.upper() and not a.startswith("$") else None)
            if why:
                out.append(f"pin {a}/{b} {why}")
    return out


def run_lvs(gds, cdl, top, run_dir, deep=False, devices=True):
    """Kit run_lvs.py, once, no time limit; returns (matched: bool, extracted netlist path) on a verdict
    (lvs_result). Raises KitRunError (one line: the run folder and what is missing) when the run did not
    end with one: a non-zero exit, no .lvsdb, no verdict or both in the log, no circuit pair, no extracted
    netlist. deep: hierarchical extraction (blocks: in flat mode the cells' own pin labels rename the
    top-level nets and break port names). devices=False: see lvs_result (TAP, FILL)."""
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)
    log = os.path.join(run_dir, "run.log")
    run_logged([PYTHON, KIT_LVS, f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}", f"--run_dir={run_dir}"]
               + (["--run_mode=deep"] if deep else []), log)
    base = os.path.splitext(os.path.basename(gds))[0]
    matched = lvs_result(os.path.join(run_dir, base + ".lvsdb"), log, devices)
    extracted = os.path.join(run_dir, base + "_extracted.cir")
    if not os.path.exists(extracted) or not open(extracted).readline().startswith("* Extracted by KLayout"):
        raise KitRunError(f"kit LVS run {run_dir}: no extracted netlist {extracted} (or not KLayout's)")
    return matched, extracted


def cdl_ports(cell):
    with open(os.path.join(ROOT, "cells", cell + ".cdl")) as f:
        for line in f:
            w = line.split()
            if w and w[0].upper() == ".SUBCKT" and w[1] == cell:
                return w[2:]
    raise RuntimeError(f"cells/{cell}.cdl: no .SUBCKT {cell}")


def sandwich_cdl(cell, out):
    """Schematic of TAP | CELL | TAP: the cell's CDL schematic plus a frame."""
    ports = cdl_ports(cell)
    with open(out, "w") as f:
        for c in sorted({cell, "TAP"}):
            f.write(open(os.path.join(ROOT, "cells", c + ".cdl")).read() + "\n")
        f.write(f".SUBCKT T_{cell} {' '.join(ports)}\nXT0 VDD VSS TAP\n")
        f.write(f"XC {' '.join(ports)} {cell}\nXT1 VDD VSS TAP\n.ENDS\n")
    return out


def stale_inputs(report, inputs):
    """Why report cannot stand for its inputs ('' when it can): it is missing, an input is missing, or an
    input is newer than it."""
    if not os.path.isfile(report):
        return f"{report} missing (make)"
    missing = [p for p in inputs if not os.path.exists(p)]
    stale = [p for p in inputs if os.path.exists(p) and os.path.getmtime(p) > os.path.getmtime(report)]
    if not missing and not stale:
        return ""
    return "missing: %s; newer than the report: %s" % (", ".join(missing) or "-",
                                                        ", ".join(os.path.relpath(p, ROOT) for p in stale) or "-")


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
    violations, [report paths]). No time limit. Each part is judged by drc_report_counts: a part that did
    not end with a verdict its report bears out (no report, an unexpected exit, no end line) raises
    KitRunError."""
    base = os.path.splitext(os.path.basename(gds))[0]
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)
    main_log = os.path.join(run_dir, "main_run.log")
    run_logged([PYTHON, KIT_DRC, f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}", "--no_density",
                "--disable_extra_rules", "--run_mode=flat", "--density_thr=1"], main_log)
    main = os.path.join(run_dir, f"{base}_{top}_main.lyrdb")
    counts = drc_report_counts(main, main_log, top, parts=("main",))
    code = ("import sys, types; sys.path.insert(0, sys.argv[1]); import run_drc as R; from pathlib import Path\n"
            "a = types.SimpleNamespace(density_thr='1', drc_json=None, run_mode='deep', precheck_drc=False,\n"
            "    disable_extra_rules=False, no_feol=False, no_beol=False, no_offgrid=False, no_angle=False,\n"
            "    density_sanity=False, no_density=True, no_recommended=False, table=None, topcell=sys.argv[3])\n"
            "sw = R.generate_klayout_switches(a, sys.argv[2])\n"
            "R.run_check(Path(sys.argv[1]) / 'rule_decks' / 'sg13g2_maximal.drc', ['sg13g2_maximal'],\n"
            "            sys.argv[2], Path(sys.argv[4]), sw)\n")
    maximal_log = os.path.join(run_dir, "maximal_run.log")
    run_logged([PYTHON, "-c", code, os.path.dirname(KIT_DRC), os.path.abspath(gds), top, os.path.abspath(run_dir)],
               maximal_log)
    maximal = os.path.join(run_dir, f"{base}_{top}_sg13g2_maximal.lyrdb")
    counts += drc_report_counts(maximal, maximal_log, top, parts=("maximal",), wrapper=False)
    return counts, [main, maximal]
