#!/usr/bin/env python3
"""Characterisation benchmark: the characteriser of a base commit against the current one, same cells, same
corner, same extracted netlists (build/extract), side by side in one run (issue 16).

  bench_char.py BASE [CORNER] [CELL...]     (default corner typ_1p20V_25C; cells INV_X1 NAND2_X1 XOR2_X1
                                             CMPMRG_X1 AND8_X1)

BASE is checked out with `git worktree` into build/bench_char/base (removed again at the end), a copy of its
own: its build/extract is a link to this tree's build/extract, and its characteriser writes its decks in
the copy's build/char/work. The current one is told the same netlists and its work folder on its command
line (--extract, --work). No environment variable chooses what either computes. Both characterisers run at
the same time, so that both meet the same load and clock, each with YARQ_JOBS ngspice processes at a time
(default 2).
Prints the CPU of each (its ngspice children included), their ratio base / current, and every number of
the two JSON results compared as the Liberty writes them (4 significant digits) at the regeneration
tolerance (scripts/yarqkit.py REL_TOL): per quantity the count, the worst relative difference and where.
A benchmark, not a test: it gates nothing. Exit 2 with one line if a run fails.
"""
import json
import os
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import yarqkit as yk  # noqa: E402

CELLS = ["INV_X1", "NAND2_X1", "XOR2_X1", "CMPMRG_X1", "AND8_X1"]
WORK = os.path.join(yk.BUILD, "bench_char")
PY = os.environ.get("PY", sys.executable)


def fail(msg):
    print("bench_char: " + msg, file=sys.stderr)
    sys.exit(2)


def start(root, corner, cells, tag, args=()):
    """Launch one characteriser run (args: its options before the cells); -> (process, its JSON path, start
    time)."""
    out = os.path.join(WORK, tag + ".json")
    log = open(os.path.join(WORK, tag + ".log"), "w")
    # The base's characteriser read its settings from YARQ_* variables: none is passed on (but YARQ_JOBS, how
    # many decks run at once), so each side runs the settings its own files hold.
    env = {k: v for k, v in os.environ.items() if not k.startswith("YARQ_") or k == "YARQ_JOBS"}
    p = subprocess.Popen([PY, os.path.join(root, "char", "characterise.py"), corner, out] + list(args) + cells,
                         cwd=root, env=env, stdout=log, stderr=subprocess.STDOUT)
    return p, out, time.time()


def finish(runs):
    """{tag: (CPU seconds of the run: the characteriser and every ngspice it waited for, wall, JSON cells)},
    each reaped as it ends (os.wait4 on any child), so that each wall time is its own."""
    out, pids = {}, {p.pid: tag for tag, (p, _, _) in runs.items()}
    while pids:
        pid, status, ru = os.wait4(-1, 0)
        if pid not in pids:
            continue
        tag = pids.pop(pid)
        p, path, t0 = runs[tag]
        p.returncode = os.waitstatus_to_exitcode(status)
        if p.returncode != 0 or not os.path.exists(path):
            fail(f"{tag} characteriser failed (exit {p.returncode}, log {os.path.join(WORK, tag + '.log')})")
        out[tag] = (ru.ru_utime + ru.ru_stime, time.time() - t0, json.load(open(path))["cells"])
    return out


def numbers(cells):
    """{(quantity, where): value} of every number the Liberty is written from."""
    out = {}
    for c, d in cells.items():
        for a in d["arcs"]:
            for t, tab in a["tables"].items():
                for i, row in enumerate(tab):
                    for j, v in enumerate(row):
                        if v is not None:
                            out[(t, f"{c} {a['related']}->{a['out']} [{i}][{j}]")] = v
        for p, v in d["pins"].items():
            for e in ("rise", "fall"):
                out[("pin_capacitance", f"{c}.{p} {e}")] = v[e]
        for lk in d["leakage"]:
            out[("leakage", f"{c} {lk['vec']}")] = lk["pw"]
    return out


def compare(base, cur):
    """{quantity: [count, beyond tolerance, worst rel, where]} at 4 significant digits and REL_TOL."""
    a, b = numbers(base), numbers(cur)
    if set(a) != set(b):
        fail(f"the two runs give different entries: {sorted(set(a) ^ set(b))[:3]}")
    res = {}
    for k in sorted(a):
        x, y = float(f"{a[k]:.4g}"), float(f"{b[k]:.4g}")
        rel = 0.0 if x == y else abs(x - y) / max(abs(x), abs(y))
        r = res.setdefault(k[0], [0, 0, 0.0, ""])
        r[0] += 1
        r[1] += rel > yk.REL_TOL
        if rel > r[2]:
            r[2], r[3] = rel, k[1]
    return res


def main(argv):
    if not argv:
        sys.exit(__doc__)
    base, rest = argv[0], argv[1:]
    corner = rest.pop(0) if rest and not rest[0][0].isupper() else "typ_1p20V_25C"
    cells = rest or CELLS
    tree = os.path.join(WORK, "base")
    os.makedirs(WORK, exist_ok=True)
    subprocess.run(["git", "worktree", "remove", "--force", tree], cwd=yk.ROOT, capture_output=True)
    shutil.rmtree(tree, ignore_errors=True)
    p = subprocess.run(["git", "worktree", "add", "--detach", tree, base], cwd=yk.ROOT, capture_output=True, text=True)
    if p.returncode != 0:
        fail(f"git worktree add {base}: {p.stderr.strip()}")
    try:
        # The copy reads this tree's netlists through its own default path, build/extract.
        os.makedirs(os.path.join(tree, "build"), exist_ok=True)
        os.symlink(os.path.join(yk.BUILD, "extract"), os.path.join(tree, "build", "extract"))
        # Both at once, so that both see the same machine (other load, clock): their CPU is comparable.
        runs = {"base": start(tree, corner, cells, "base"),
                "current": start(yk.ROOT, corner, cells, "current",
                                 ["--extract", os.path.join(yk.BUILD, "extract"), "--work", os.path.join(WORK, "current")])}
        done = finish(runs)
        (cpu_b, wall_b, res_b), (cpu_c, wall_c, res_c) = done["base"], done["current"]
    finally:
        subprocess.run(["git", "worktree", "remove", "--force", tree], cwd=yk.ROOT, capture_output=True)
    print(f"bench-char {corner}, {len(cells)} cells ({' '.join(cells)}), YARQ_JOBS={os.environ.get('YARQ_JOBS', '2')}")
    print(f"  base {base}: CPU {cpu_b:.1f} s (wall {wall_b:.1f} s)")
    print(f"  current:     CPU {cpu_c:.1f} s (wall {wall_c:.1f} s)")
    print(f"  CPU ratio base / current: {cpu_b / cpu_c:.2f}")
    print(f"  numbers at 4 digits against REL_TOL {yk.REL_TOL:g}:")
    for q, (n, bad, worst, where) in compare(res_b, res_c).items():
        print(f"    {q:18s} {n:5d} compared, {bad:3d} beyond, worst {100 * worst:.3f} % ({where})")


if __name__ == "__main__":
    main(sys.argv[1:])
