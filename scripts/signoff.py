#!/usr/bin/env python3
"""Sign-off checks on one routed block (issue 7), beyond check_block.py's DRC --no_density and LVS:

  signoff.py BLOCK            (reads build/flow/BLOCK/final.gds and final.def)
  signoff.py --summary B...  (prints the reports; exit 1 if an antenna or label count is not 0;
                              density is a chip-level rule, reported for blocks)

1. density: the kit's run_drc.py --density_only (global and 800 um window rules, as the kit sets them)
2. antenna: the kit's run_drc.py --antenna_only (the kit's antenna deck)
3. labels:  decks/toplabels.drc with the block's ports from the DEF PINS section (NAME:LAYER)
Writes build/reports/signoff/BLOCK.txt, one line a check:
  'density BLOCK items=N s=T <rule:count..> density=<layer:percent..>'
  'antenna BLOCK items=N s=T <rule:count..>'
  'labels BLOCK items=N s=T port_label=n label_on_pin=n label_no_port=n supply_label=n ports=P labels=L'
Exit 0 when the report is written (counts are read by `--summary` and tests/suites/75_signoff.py).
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


def kit_drc(gds, top, run_dir, mode):
    """Kit run_drc.py --density_only | --antenna_only; returns (Counter, log text)."""
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)
    log = os.path.join(run_dir, "run.log")
    args = [yk.PYTHON, yk.KIT_DRC, f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}"]
    args += ["--density_only", f"--density_thr={THREADS}"] if mode == "density" else ["--antenna_only"]
    env = yk.kit_env()
    env["OMP_NUM_THREADS"] = THREADS
    with open(log, "w") as out:
        subprocess.run(args, stdout=out, stderr=subprocess.STDOUT, env=env)
    base = os.path.splitext(os.path.basename(gds))[0]
    report = os.path.join(run_dir, f"{base}_{top}_{mode}.lyrdb")
    if not os.path.exists(report):
        raise RuntimeError(f"kit {mode} run wrote no report for {gds} (see {log})")
    text = open(log).read()
    deck_log = os.path.join(run_dir, f"{base}_{top}_{mode}.log")
    if os.path.exists(deck_log):
        text += open(deck_log).read()
    return yk.rdb_counts(report), text


def densities(log):
    """{layer: percent} from the density deck's log ('Activ      Density % = 20.64%')."""
    out = {}
    for m in re.finditer(r":\s*(\w+)\s+Density %\s*=\s*([\d.]+)%", log):
        out[m.group(1)] = float(m.group(2))
    return out


def run_labels(gds, top, ports, report, summary=None, supplies=None):
    """decks/toplabels.drc on gds; ports = [(name, layer or None)]; returns {key: int} of its summary line."""
    toks = " ".join(f"{n}:{l}" if l else n for n, l in ports)
    args = [KLAYOUT, "-b", "-r", DECK, "-rd", f"input={gds}", "-rd", f"topcell={top}", "-rd", f"report={report}",
            "-rd", f"ports={toks}", "-rd", f"map={MAP}"]
    if supplies is not None:
        args += ["-rd", f"supplies={supplies}"]
    r = subprocess.run(args, capture_output=True, text=True)
    line = next((ln for ln in r.stdout.splitlines() if ln.startswith("TOPLABELS ")), None)
    if r.returncode != 0 or line is None:
        raise RuntimeError(f"toplabels deck failed on {gds}: {(r.stderr or r.stdout).strip()[-400:]}")
    if summary:
        with open(summary, "w") as f:
            f.write(line + "\n")
    return {k: (float(v) if "." in v else int(v)) for k, v in re.findall(r"(\w+)=([\d.]+)", line)}


def fmt(counts):
    return " ".join(f"{r}:{c}" for r, c in sorted(counts.items()))


def main(block):
    work = os.path.join(ROOT, "build", "flow", block)
    gds, dfile = os.path.join(work, "final.gds"), os.path.join(work, "final.def")
    for p in (gds, dfile):
        if not os.path.exists(p):
            sys.exit(f"signoff: {p}: missing (run make blocks)")
    run = os.path.join(work, "signoff")
    os.makedirs(run, exist_ok=True)
    lines = []
    t0 = time.time()
    dc, dlog = kit_drc(gds, block, os.path.join(run, "density"), "density")
    t1 = time.time()
    dens = " ".join(f"{k}:{v:.2f}" for k, v in densities(dlog).items())
    lines.append(f"density {block} items={sum(dc.values())} s={t1 - t0:.1f} {fmt(dc)} density={dens}".replace("  ", " "))
    ac, _ = kit_drc(gds, block, os.path.join(run, "antenna"), "antenna")
    t2 = time.time()
    lines.append(f"antenna {block} items={sum(ac.values())} s={t2 - t1:.1f} {fmt(ac)}".rstrip())
    lc = run_labels(gds, block, def_ports(dfile), os.path.join(run, "toplabels.lyrdb"))
    t3 = time.time()
    rules = " ".join(f"{k}={lc[k]}" for k in ("port_label", "label_on_pin", "label_no_port", "supply_label", "ports", "labels"))
    lines.append(f"labels {block} items={lc['items']} s={t3 - t2:.1f} {rules}")
    os.makedirs(REPORTS, exist_ok=True)
    out = os.path.join(REPORTS, block + ".txt")
    with open(out + ".tmp", "w") as f:
        f.write("\n".join(lines) + "\n")
    os.replace(out + ".tmp", out)
    print("\n".join(lines))


def summary(blocks):
    bad = 0
    for b in blocks:
        p = os.path.join(REPORTS, b + ".txt")
        if not os.path.exists(p):
            print(f"signoff: {p}: missing")
            bad += 1
            continue
        for ln in open(p).read().splitlines():
            print(ln)
            m = re.search(r" items=(\d+)", ln)
            if ln.startswith("density ") and m:
                continue   # chip-level rules: reported for a block, judged on the chip (docs/signoff.md)
            bad += (not m) or int(m.group(1)) > 0
    print(f"--- signoff: {len(blocks)} blocks, {bad} antenna/label check(s) with violations; density reported"
          " (chip-level) (build/reports/signoff/)")
    return bad == 0


if __name__ == "__main__":
    if len(sys.argv) >= 2 and sys.argv[1] == "--summary":
        sys.exit(0 if summary(sys.argv[2:]) else 1)
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
