#!/usr/bin/env python3
"""Sign-off checks on one routed block, beyond check_block.py's DRC --no_density and LVS:

  signoff.py BLOCK            (reads build/flow/BLOCK/final.gds and final.def)
  signoff.py --summary B...   (prints the reports; exit 1 when a report, or its antenna or labels line, is
                               missing or unparsed, or an antenna or label count is not 0; density is
                               printed as NOTE lines and judges nothing: docs/signoff.md, "Density")

1. density: the kit's run_drc.py --density_only (global and 800 um window rules, as the kit sets them) on the
   block as routed, and on a filled copy: the block framed as a chip (an EdgeSeal ring drawn around the die,
   whose hole is where the kit's filler fills, and a prBoundary at the die, which the density deck takes as
   the chip area), then the kit's filler (tech/scripts/filler.py, run in KLayout batch mode as its docstring
   says: Activ/GatPoly, Metal1-5 and TopMetal1-2 fill)
2. antenna: the kit's run_drc.py --antenna_only (the kit's antenna deck)
3. labels:  decks/toplabels.drc with the block's ports from the DEF PINS section (NAME:LAYER)
Writes build/reports/signoff/BLOCK.txt, one line a check:
  'density BLOCK items=N s=T <rule:count..> density=<layer:percent..> limits=<layer:min-max,..>'
  'density_filled BLOCK items=N s=T fill_shapes=F <rule:count..> density=<layer:percent..> limits=<..>'
  'antenna BLOCK items=N s=T rules=R <rule:count..>'
  'labels BLOCK items=N s=T port_label=n label_on_pin=n label_no_port=n supply_label=n ports=P labels=L'
(s= is the step's wall time, reported only). A run that cannot be judged stops the script with one line
naming the run and what is missing (no report, an unreadable report, a report naming no rule, no
completion line in the kit's log, an exit status that disagrees with the report's items, a density layer
without a figure, a fill that added nothing, a label deck without its summary line); nothing is written then.
Threads: the kit runs get --density_thr / KLayout threads from SIGNOFF_THREADS (default 2)."""
import os
import re
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import yarqkit as yk  # noqa: E402

ROOT = os.path.dirname(HERE)
DECK = os.path.join(ROOT, "decks", "toplabels.drc")
REPORTS = os.path.join(ROOT, "build", "reports", "signoff")
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
MAP = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2", "sg13g2.map")
KLAYOUT = os.environ.get("KLAYOUT", "klayout")
THREADS = os.environ.get("SIGNOFF_THREADS", "2")
FILLER = os.path.join(yk.KIT, "libs.tech", "klayout", "tech", "scripts", "filler.py")
# The layers the kit's density deck gives a global figure for (its log: '<layer> Density % = x%').
DENSITY_LAYERS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
# Kit layers (layer, datatype) of the chip frame for the filler: EdgeSeal drawing (the filler fills its
# holes) and prBoundary (the density deck's chip area); fill shapes are written on datatype 22.
EDGESEAL, PRBOUNDARY, FILL_DATATYPE = (39, 0), (189, 0), 22
EDGESEAL_RING_UM = 1.0   # the ring's width outside the die; only its hole (the die) is used by the filler
LABEL_KEYS = ("items", "port_label", "label_on_pin", "label_no_port", "supply_label", "ports", "labels")


def def_ports(path):
    """[(name, layer)] of the DEF PINS section: each pin's name and the layer of its first port shape."""
    out, name, inside = [], None, False
    with open(path) as f:
        for ln in f:
            w = ln.split()
            if not w:
                continue
            if w[0] == "PINS":
                inside = True
                continue
            if w[:2] == ["END", "PINS"]:
                break
            if not inside:
                continue
            if w[0] == "-":
                name = w[1].replace("\\", "")
            elif "LAYER" in w and name is not None:
                out.append((name, w[w.index("LAYER") + 1]))
                name = None
    if not out:
        raise RuntimeError(f"{path}: no PINS section with LAYER shapes")
    return out


def judge_kit_run(mode, rc, report, log):
    """The kit's run_drc.py --<mode>_only judged from its exit status rc, its report (.lyrdb path) and its
    log text: returns (Counter rule -> items, number of rules the report names). Raises RuntimeError (one
    line naming the run and what is missing) when the run cannot be judged. run_drc.py exits 1 both for
    violations and for errors, so an exit status must agree with the report: 0 with no item, 1 with items."""
    import klayout.rdb as rdb
    run = f"kit {mode} run on {report}"
    if not os.path.exists(report):
        raise RuntimeError(f"{run}: no report written (exit {rc})")
    db = rdb.ReportDatabase("")
    try:
        db.load(report)
    except Exception as e:  # noqa: BLE001 - any load error is an unreadable report
        raise RuntimeError(f"{run}: report unreadable: {str(e).splitlines()[0]}")
    rules = sum(1 for _ in db.each_category())
    if rules == 0:
        raise RuntimeError(f"{run}: the report names no rule")
    counts = yk.rdb_counts(report)
    done = f"Completed running {mode.capitalize()} checks."
    if done not in log:
        raise RuntimeError(f"{run}: no '{done}' line in the kit's log")
    n = sum(counts.values())
    if (rc == 0) != (n == 0):
        raise RuntimeError(f"{run}: exit {rc} with {n} items (the kit exits 0 exactly when nothing is found)")
    return counts, rules


def kit_drc(gds, top, run_dir, mode, script=None):
    """Kit run_drc.py (script, default the kit's) --density_only | --antenna_only; returns (Counter,
    number of rules, log text)."""
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)
    log = os.path.join(run_dir, "run.log")
    args = [yk.PYTHON, script or yk.KIT_DRC, f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}"]
    args += ["--density_only", f"--density_thr={THREADS}"] if mode == "density" else ["--antenna_only"]
    env = yk.kit_env()
    env["OMP_NUM_THREADS"] = THREADS
    with open(log, "w") as out:
        try:
            rc = subprocess.run(args, stdout=out, stderr=subprocess.STDOUT, env=env).returncode
        except OSError as e:
            raise RuntimeError(f"kit {mode} run on {gds}: {args[0]} cannot run: {e}")
    base = os.path.splitext(os.path.basename(gds))[0]
    text = open(log).read()
    deck_log = os.path.join(run_dir, f"{base}_{top}_{mode}.log")
    if os.path.exists(deck_log):
        text += open(deck_log).read()
    counts, rules = judge_kit_run(mode, rc, os.path.join(run_dir, f"{base}_{top}_{mode}.lyrdb"), text)
    return counts, rules, text


DENSITY_LINE = re.compile(r":\s*(\w+)\s+Density %\s*=\s*([\d.]+)%\s*\[([^\]]*)\]")


def densities(log, where="density log"):
    """({layer: percent}, {layer: 'min-max'}) from the density deck's log
    ('Activ      Density % = 20.64%  [Min = 35.00%,  Max = 55.00%]'). Raises RuntimeError when a layer of
    DENSITY_LAYERS has no figure."""
    dens, lim = {}, {}
    for m in DENSITY_LINE.finditer(log):
        dens[m.group(1)] = float(m.group(2))
        lo = re.search(r"Min\s*=\s*([\d.]+)%", m.group(3))
        hi = re.search(r"Max\s*=\s*([\d.]+)%", m.group(3))
        lim[m.group(1)] = f"{lo.group(1) if lo else ''}-{hi.group(1) if hi else ''}"
    missing = [k for k in DENSITY_LAYERS if k not in dens]
    if missing:
        raise RuntimeError(f"{where}: no density figure for {', '.join(missing)}")
    return dens, lim


def fill_copy(gds, top, run_dir, filler=None):
    """The block framed as a chip and filled by the kit's filler (filler, default the kit's): returns
    (filled GDS path, fill shapes added). Raises RuntimeError when the filler does not run to its end or adds
    nothing."""
    import klayout.db as kdb
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)
    ly = kdb.Layout()
    ly.read(gds)
    cell = ly.cell(top)
    if cell is None:
        raise RuntimeError(f"fill of {gds}: no cell {top}")
    die = cell.bbox()
    ring = int(round(EDGESEAL_RING_UM / ly.dbu))
    frame = die.enlarged(ring, ring)
    cell.shapes(ly.layer(*EDGESEAL)).insert(kdb.Region(frame) - kdb.Region(die))
    cell.shapes(ly.layer(*PRBOUNDARY)).insert(die)

    def fills(layout):
        c = layout.cell(top)
        return sum(sum(1 for _ in c.begin_shapes_rec(li))
                   for li in layout.layer_indexes() if layout.get_info(li).datatype == FILL_DATATYPE)
    before = fills(ly)
    framed, filled = os.path.join(run_dir, "framed.gds"), os.path.join(run_dir, "filled.gds")
    ly.write(framed)
    env = yk.kit_env()
    try:
        r = subprocess.run([KLAYOUT, "-n", "sg13g2", "-zz", "-r", filler or FILLER, "-rd", f"output_file={filled}",
                            framed], capture_output=True, text=True, env=env)
    except OSError as e:
        raise RuntimeError(f"kit filler on {framed}: {KLAYOUT} cannot run: {e}")
    log = r.stdout + r.stderr
    with open(os.path.join(run_dir, "fill.log"), "w") as f:
        f.write(log)
    run = f"kit filler on {framed}"
    if r.returncode != 0:
        raise RuntimeError(f"{run}: exit {r.returncode}: {log.strip()[-200:]}")
    for area in ("ActGatP", "Metal", "TopMetal"):
        if f"Start filling {area}" not in log:
            raise RuntimeError(f"{run}: no 'Start filling {area}' line in its output")
    if not os.path.exists(filled):
        raise RuntimeError(f"{run}: wrote no {filled}")
    out = kdb.Layout()
    out.read(filled)
    added = fills(out) - before
    if added <= 0:
        raise RuntimeError(f"{run}: added no fill shape")
    return filled, added


def parse_toplabels(line, where="toplabels deck"):
    """{key: int} of the label deck's summary line ('TOPLABELS items=n port_label=n ... ports=P labels=L');
    raises RuntimeError when the line is missing or a key is absent or not a count."""
    if line is None:
        raise RuntimeError(f"{where}: no TOPLABELS summary line")
    kv = dict(re.findall(r"(\w+)=(\S+)", line))
    missing = [k for k in LABEL_KEYS if k not in kv]
    bad = [k for k in LABEL_KEYS if k in kv and not kv[k].isdigit()]
    if missing or bad:
        raise RuntimeError(f"{where}: summary line {'lacks ' + ', '.join(missing) if missing else ''}"
                           f"{'; ' if missing and bad else ''}{'not a count: ' + ', '.join(bad) if bad else ''}: {line}")
    return {k: int(kv[k]) for k in LABEL_KEYS}


def run_labels(gds, top, ports, report, summary=None, supplies=None, klayout=None):
    """decks/toplabels.drc on gds; ports = [(name, layer or None)]; returns {key: int} of its summary line."""
    toks = " ".join(f"{n}:{l}" if l else n for n, l in ports)
    args = [klayout or KLAYOUT, "-b", "-r", DECK, "-rd", f"input={gds}", "-rd", f"topcell={top}",
            "-rd", f"report={report}", "-rd", f"ports={toks}", "-rd", f"map={MAP}"]
    if supplies is not None:
        args += ["-rd", f"supplies={supplies}"]
    try:
        r = subprocess.run(args, capture_output=True, text=True)
    except OSError as e:
        raise RuntimeError(f"toplabels deck on {gds}: {args[0]} cannot run: {e}")
    line = next((ln for ln in r.stdout.splitlines() if ln.startswith("TOPLABELS ")), None)
    if r.returncode != 0 or line is None:
        raise RuntimeError(f"toplabels deck on {gds}: exit {r.returncode}"
                           f"{', no TOPLABELS line' if line is None else ''}: {(r.stderr or r.stdout).strip()[-300:]}")
    if summary:
        with open(summary, "w") as f:
            f.write(line + "\n")
    return parse_toplabels(line, f"toplabels deck on {gds}")


def fmt(counts):
    return " ".join(f"{r}:{c}" for r, c in sorted(counts.items()))


def density_line(check, block, counts, log, secs, extra=""):
    dens, lim = densities(log, f"kit density run ({check}) on {block}")
    return (f"{check} {block} items={sum(counts.values())} s={secs:.1f} {extra}{fmt(counts)} "
            f"density={' '.join(f'{k}:{v:.2f}' for k, v in dens.items())} "
            f"limits={','.join(f'{k}:{v}' for k, v in lim.items())}").replace("  ", " ")


def main(block):
    work = os.path.join(ROOT, "build", "flow", block)
    gds, dfile = os.path.join(work, "final.gds"), os.path.join(work, "final.def")
    for p in (gds, dfile):
        if not os.path.exists(p):
            sys.exit(f"signoff: {p}: missing (run make blocks)")
    run = os.path.join(work, "signoff")
    os.makedirs(run, exist_ok=True)
    lines = []
    try:
        t0 = time.time()
        dc, _, dlog = kit_drc(gds, block, os.path.join(run, "density"), "density")
        t1 = time.time()
        lines.append(density_line("density", block, dc, dlog, t1 - t0))
        filled, nfill = fill_copy(gds, block, os.path.join(run, "fill"))
        fc, _, flog = kit_drc(filled, block, os.path.join(run, "density_filled"), "density")
        t2 = time.time()
        lines.append(density_line("density_filled", block, fc, flog, t2 - t1, f"fill_shapes={nfill} "))
        ac, arules, _ = kit_drc(gds, block, os.path.join(run, "antenna"), "antenna")
        t3 = time.time()
        lines.append(f"antenna {block} items={sum(ac.values())} s={t3 - t2:.1f} rules={arules} {fmt(ac)}".rstrip())
        lc = run_labels(gds, block, def_ports(dfile), os.path.join(run, "toplabels.lyrdb"))
        t4 = time.time()
    except RuntimeError as e:
        sys.exit(f"signoff {block}: {e}")
    rules = " ".join(f"{k}={lc[k]}" for k in LABEL_KEYS[1:])
    lines.append(f"labels {block} items={lc['items']} s={t4 - t3:.1f} {rules}")
    os.makedirs(REPORTS, exist_ok=True)
    out = os.path.join(REPORTS, block + ".txt")
    with open(out + ".tmp", "w") as f:
        f.write("\n".join(lines) + "\n")
    os.replace(out + ".tmp", out)
    print("\n".join(lines))


GATED = ("antenna", "labels")


def summary(blocks):
    bad = 0
    for b in blocks:
        p = os.path.join(REPORTS, b + ".txt")
        if not os.path.exists(p):
            print(f"signoff: {p}: missing")
            bad += 1
            continue
        seen = set()
        for ln in open(p).read().splitlines():
            w = ln.split()
            if w and w[0].startswith("density"):
                print("NOTE " + ln)    # not a gate (docs/signoff.md, "Density")
                continue
            print(ln)
            m = re.search(r" items=(\d+)(\s|$)", ln)
            if not w or w[0] not in GATED or len(w) < 2 or w[1] != b or not m:
                print(f"signoff: {p}: unparsed line: {ln}")
                bad += 1
                continue
            seen.add(w[0])
            bad += int(m.group(1)) > 0
        for check in GATED:
            if check not in seen:
                print(f"signoff: {p}: no {check} line")
                bad += 1
    print(f"--- signoff: {len(blocks)} blocks, {bad} antenna/label problem(s) (build/reports/signoff/); "
          "density: NOTE lines, not a gate (docs/signoff.md)")
    return bad == 0


if __name__ == "__main__":
    if len(sys.argv) >= 2 and sys.argv[1] == "--summary":
        sys.exit(0 if summary(sys.argv[2:]) else 1)
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
