#!/usr/bin/env python3
"""Profile the characterisation of cells at one corner: re-run characterise.py's decks and measure where
the CPU goes. Characterisation itself is not changed; nothing is written but the report and work files.

  profile.py CORNER OUT.md [CELL...]     (default: every cell in cells/*.stick)

Per cell: the decks of characterise.jobs_for (timing decks with the accepted time points of each
transient printed as yarq_npts), their ngspice CPU (os.wait4 of the child), the CPU of one deck with an
empty .control block (kit models and netlist loading only) times the number of decks, and the Python
CPU of assemble_cell plus json.dumps. YARQ_JOBS (default 2) ngspice processes at once; work files in
$YARQ_PROFILE_WORK (default build/profile)/CORNER/CELL (stdout in TAG.log, stderr in TAG.err).
"""
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import bench as B  # noqa: E402
import cellinfo as ci  # noqa: E402
import characterise as C  # noqa: E402

NPTS = re.compile(r"^\s*yarq_npts\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)", re.I)
COUNT = "let yarq_npts = length(time)\nprint yarq_npts\n"
NO_RUN = "no simulations run"  # ngspice -b's complaint (exit 1) about a deck without analysis: expected
PROGRESS_S = 30


def counted(text):
    """Timing deck that prints the number of accepted time points of each transient before freeing it."""
    return "".join((COUNT if l.strip() == "destroy all" else "") + l for l in text.splitlines(True))


def load_only(text):
    """The deck with an empty .control block: ngspice reads the kit models and the netlist, runs nothing."""
    return re.sub(r"(?ms)^\.control\n.*?^\.endc\n", ".control\n.endc\n", text, count=1)


def parse(stdout):
    """bench.run's reduction of a log to {name: value}, without the profiler's own point counts."""
    res = B.parse_results(stdout)
    res.pop("yarq_npts", None)
    return res


def ngspice(text, workdir, tag, load=False):
    """Run one deck as bench.run does; return (stdout, CPU s of the ngspice child). load: a deck without
    analysis, for which ngspice's exit 1 with NO_RUN is the normal end."""
    os.makedirs(workdir, exist_ok=True)
    B.write_spiceinit(workdir)
    path, log, err = (os.path.join(workdir, tag + x) for x in (".sp", ".log", ".err"))
    with open(path, "w") as f:
        f.write(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=B.PDK_ROOT, OMP_NUM_THREADS="1")
    with open(log, "w") as out, open(err, "w") as er:
        try:
            p = subprocess.Popen(["ngspice", "-b", tag + ".sp"], cwd=workdir, stdout=out, stderr=er, env=env)
        except OSError as e:
            raise B.SimError(f"{path}: cannot start ngspice ({e})")
        # wait4 rather than p.wait: it reaps the child and hands back its own CPU time.
        _, status, ru = os.wait4(p.pid, 0)
    p.returncode = os.waitstatus_to_exitcode(status)  # reaped: Popen must not wait for it again
    stdout, stderr = open(log).read(), open(err).read()
    bad = B.error_lines(stdout + stderr)
    if load:
        # the one error a deck without analysis gives: 'Error: incomplete or empty netlist ... no
        # simulations run!'; any other error line fails the run
        ok = (p.returncode == 0 or (p.returncode == 1 and NO_RUN in stderr)) and len(bad) <= 1 and all(
            "incomplete or empty netlist" in l for l in bad)
    else:
        ok = p.returncode == 0 and not bad and bool(parse(stdout))
    if not ok:
        raise B.SimError(f"{path}: ngspice exited {p.returncode}"
                         + (f", first error line: {bad[0].strip()}" if bad else "") + f" (log {log}, {err})")
    return stdout, ru.ru_utime + ru.ru_stime


def tasks_for(cell, corner):
    """The cell's characterisation jobs and the profiler's runs: (cell, tag, deck, kind, weight), kind
    'timing', 'leak' or 'load' (one load deck per cell, made from its first timing deck or else its first)."""
    jobs = C.jobs_for(cell, corner, C.ROWS_PER_DECK)
    runs = [(cell, tag, text if "_leak" in tag else counted(text), "leak" if "_leak" in tag else "timing", w)
            for (_, tag, text, _, w) in jobs]
    first = next((j for j in jobs if "_leak" not in j[1]), jobs[0])
    runs.append((cell, cell + "_load", load_only(first[2]), "load", 0))
    return jobs, runs


def run_one(task, corner, workroot):
    cell, tag, text, kind, _ = task
    t = time.time()
    stdout, cpu = ngspice(text, os.path.join(workroot, corner, cell), tag, load=kind == "load")
    npts = [int(float(m.group(1))) for m in map(NPTS.match, stdout.splitlines()) if m]
    tran = sum(1 for l in text.splitlines() if l.startswith(("tran ", ".tran ")))
    return dict(cell=cell, tag=tag, kind=kind, cpu=cpu, wall=time.time() - t, npts=npts, tran=tran)


def run_all(corner, runs, workroot, njobs, t0):
    """All runs, biggest first as characterise.py orders them; {tag: run_one result}. Progress on stderr
    when a cell is complete (at most every PROGRESS_S, the last always). On an error the queued runs are
    dropped, the running ones end, and the error is raised."""
    left = {}
    for r in runs:
        left[r[0]] = left.get(r[0], 0) + 1
    done, last = {}, -PROGRESS_S
    with ThreadPoolExecutor(max_workers=njobs) as ex:
        pending = {ex.submit(run_one, r, corner, workroot) for r in sorted(runs, key=lambda r: -r[4])}
        while pending:
            finished, pending = wait(pending, return_when=FIRST_EXCEPTION)
            for f in finished:
                if f.exception():
                    ex.shutdown(wait=True, cancel_futures=True)
                    raise f.exception()
                r = f.result()
                done[r["tag"]] = r
                left[r["cell"]] -= 1
                if left[r["cell"]] == 0:
                    k, el = sum(1 for v in left.values() if v == 0), time.time() - t0
                    if el - last >= PROGRESS_S or k == len(left):
                        print(f"profile {corner}: {k}/{len(left)} cells, {el:.0f} s", file=sys.stderr, flush=True)
                        last = el
    return done


def python_cpu(cell, corner, jobs, done, workroot):
    """CPU of the characteriser's Python per cell: parsing the logs, assemble_cell, json.dumps."""
    logs = {j[1]: open(os.path.join(workroot, corner, cell, j[1] + ".log")).read() for j in jobs}
    t = time.process_time()
    results = {tag: (parse(text), done[tag]["wall"]) for tag, text in logs.items()}
    json.dumps(C.assemble_cell(cell, corner, results, jobs))
    return time.process_time() - t


def cell_row(cell, runs, py):
    """Per-cell figures from its runs (list of run_one results) and its Python CPU."""
    tim = [r for r in runs if r["kind"] == "timing"]
    leak = [r for r in runs if r["kind"] == "leak"]
    per = next(r["cpu"] for r in runs if r["kind"] == "load")
    pts = [n for r in tim for n in r["npts"]]
    ng = sum(r["cpu"] for r in tim + leak)
    return dict(cell=cell, nt=len(tim), nl=len(leak), tran=sum(r["tran"] for r in tim), ct=sum(r["cpu"] for r in tim),
                cl=sum(r["cpu"] for r in leak), ng=ng, per=per, load=per * (len(tim) + len(leak)), pts=pts, py=py)


def fmt(r, total):
    pts = f"{sum(r['pts']) / len(r['pts']):.0f} / {max(r['pts'])}" if r["pts"] else "-"
    load = f"{r['per']:.2f} x {r['nt'] + r['nl']} = {r['load']:.1f}" if r["per"] is not None else f"{r['load']:.1f}"
    return (f"| {r['cell']} | {r['nt']} / {r['nl']} | {r['tran']} | {r['ng']:.1f} ({r['ct']:.1f} / {r['cl']:.1f}) "
            f"| {load} | {r['ng'] - r['load']:.1f} | {pts} | {r['py']:.2f} | "
            f"{100 * (r['ng'] + r['py']) / total if total else 0:.1f} |")


def report(corner, rows, wall, njobs):
    """(summary line, markdown table) sorted by ngspice CPU with a total row; share = the cell's ngspice +
    Python CPU over the corner's."""
    rows = sorted(rows, key=lambda r: -r["ng"])
    tot = {k: sum(r[k] for r in rows) for k in ("nt", "nl", "tran", "ct", "cl", "ng", "load", "py")}
    tot.update(cell="total", per=None, pts=[n for r in rows for n in r["pts"]])
    cpu = tot["ng"] + tot["py"]
    head = ("| cell | decks timing / leakage | transients | ngspice CPU s (timing / leakage) | load CPU s "
            "(per process x decks) | transient CPU s | points per transient (mean / max) | Python CPU s | share % |\n"
            "|---|---|---|---|---|---|---|---|---|\n")
    table = head + "".join(fmt(r, cpu) + "\n" for r in rows + [tot])
    pc = 100 / tot["ng"] if tot["ng"] else 0
    line = (f"corner {corner}: {len(rows)} cells, ngspice CPU {tot['ng']:.1f} s, of which loading {tot['load']:.1f} s "
            f"({tot['load'] * pc:.1f} %), transients {tot['ng'] - tot['load']:.1f} s "
            f"({(tot['ng'] - tot['load']) * pc:.1f} %), python {tot['py']:.2f} s, wall {wall:.0f} s with {njobs} jobs")
    return line, table


def main(corner, out, cells):
    if corner not in B.CORNERS:
        raise B.SimError(f"unknown corner '{corner}' (known: {', '.join(B.CORNERS)})")
    njobs = int(os.environ.get("YARQ_JOBS", "2"))
    workroot = os.environ.get("YARQ_PROFILE_WORK", os.path.join(ROOT, "build", "profile"))
    t0 = time.time()
    plan = {c: tasks_for(c, corner) for c in cells}  # a missing netlist stops before any run
    done = run_all(corner, [r for _, runs in plan.values() for r in runs], workroot, njobs, t0)
    rows = [cell_row(c, [done[r[1]] for r in runs], python_cpu(c, corner, jobs, done, workroot))
            for c, (jobs, runs) in plan.items()]
    line, table = report(corner, rows, time.time() - t0, njobs)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out + ".tmp", "w") as f:
        f.write(line + "\n\n" + table)
    os.replace(out + ".tmp", out)
    print(table + "\n" + line)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2], sys.argv[3:] or ci.all_cells())
    except (ci.CellError, B.SimError, OSError) as e:
        print(f"profile: {e}", file=sys.stderr)
        sys.exit(2)
