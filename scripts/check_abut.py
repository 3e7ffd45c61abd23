#!/usr/bin/env python3
"""Kit DRC on the all-pairs abutment array (scripts/abut_array.py): every cell beside every cell in R0/MY
and MX/R180, and above every cell across the shared rail at every site offset.

  check_abut.py [--out REPORT] [--work DIR] [CELL...]
      -> build/reports/abut.txt, build/check/ABUT/ (chunks, reports); every cell of cells/*.stick by default

The array's rows are checked in chunks of consecutive rows (at most CHUNK_INSTANCES placements, the
next chunk starting again at the previous chunk's last row, so every side-by-side pair and every
shared rail lies wholly inside one chunk): the kit's flat run slows down much faster than the array
grows (16 s of set-up at 11 500 instances, 220 s at 41 000). Each chunk gets the kit's full deck
(--no_density) through yarqkit.run_drc_split. A violation is traced to the placements under it (row,
cell, orientation). ABUT_JOBS chunks at a time (default 1; make passes JOBS). A progress line
'check_abut: k/N chunks, E s' at most every 30 s.

The report: the line 'ABUT drc=<n> <rule:count..> cells=<k> rows=.. instances=.. chunks=<N> side_pairs=..
rail_triples_vdd=.. rail_triples_vss=.. drc_cpu_s=.. wall_s=..', then one line per chunk
'chunk ABUT_<i> rows=<first>-<last> instances=<n> drc=<n> <rule:count..> cpu_s=<t>', then the placements
under the first violations. A chunk whose kit run does not end with a verdict (yarqkit.KitRunError) gives
drc=failed and 'error: <why>' on its line and drc=failed on the first line; the report is written, dated
1970 (so that the next make runs the step again), and the script exits 1 with the chunk's error.
tests/suites/26_abut.py judges the report.
"""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import abut_array  # noqa: E402
import yarqkit as yk  # noqa: E402

import klayout.db as kdb  # noqa: E402
import klayout.rdb as rdb  # noqa: E402

CHUNK_INSTANCES = 8000
WORK = os.path.join(yk.BUILD, "check", "ABUT")


def chunks(rows):
    """[(first row, last row)] covering rows, consecutive chunks sharing one row."""
    out, first, n = [], 0, 0
    for k, r in enumerate(rows):
        n += len(r.items)
        if n > CHUNK_INSTANCES and k > first + 1:
            out.append((first, k))
            first, n = k, len(r.items)
    out.append((first, len(rows) - 1))
    return out


def trace(reports, bld, site, h, limit=8):
    """Lines naming the placements under the first `limit` violations."""
    lines = []
    for path in reports:
        db = rdb.ReportDatabase("")
        db.load(path)
        for item in db.each_item():
            if len(lines) >= limit:
                return lines
            box = kdb.DBox()
            for v in item.each_value():
                for kind in ("box", "polygon", "edge", "edge_pair", "path"):
                    if getattr(v, "is_" + kind)():
                        box += getattr(v, kind)().bbox()
            if box.empty():
                continue
            rule = db.category_by_id(item.category_id()).name()
            names = []
            for k in range(max(0, int(box.bottom * 1000 // h) - 1), int(box.top * 1000 // h) + 2):
                if k >= len(bld.rows):
                    continue
                for cell, orient, x in bld.rows[k].items:
                    x0, x1 = x * site / 1000, (x + bld.w[cell]) * site / 1000
                    if x0 - 0.5 < box.right and box.left < x1 + 0.5:
                        names.append(f"row {k} {cell} {orient} x={x0:.2f}")
            lines.append(f"  {rule} at ({box.left:.3f},{box.bottom:.3f};{box.right:.3f},{box.top:.3f}): "
                         + "; ".join(names[:4]))
    return lines


def main(cells, out=os.path.join(yk.BUILD, "reports", "abut.txt"), work=WORK):
    t = yk.tech()
    site, h = t["site_width_nm"], t["row_height_nm"]
    os.makedirs(work, exist_ok=True)
    t0 = time.time()
    bld, layout, insts = abut_array.build_rows(cells)
    parts = chunks(bld.rows)
    jobs = []
    for n, (a, b) in enumerate(parts):
        name = f"ABUT_{n}"
        gds = os.path.join(work, name + ".gds")
        abut_array.write(layout, insts, bld.w, bld.rows[a:b + 1], a, name, gds)
        jobs.append((name, gds))

    def run(job):
        """(Counter rule -> items, reports, seconds, error or None) of one chunk."""
        name, gds = job
        t1 = time.time()
        try:
            counts, reports = yk.run_drc_split(gds, name, os.path.join(work, name))
            return counts, reports, time.time() - t1, None
        except yk.KitRunError as e:
            return yk.Counter(), [], time.time() - t1, str(e)

    with ThreadPoolExecutor(max_workers=int(os.environ.get("ABUT_JOBS", "1"))) as ex:
        futures = [ex.submit(run, j) for j in jobs]
        last = time.time()
        for k, _ in enumerate(as_completed(futures), 1):   # progress: k/N chunks, at most every 30 s
            if time.time() - last >= 30 or k == len(futures):
                last = time.time()
                print(f"check_abut: {k}/{len(futures)} chunks, {last - t0:.0f} s", flush=True)
        results = [f.result() for f in futures]
    errors = [f"{name}: {r[3]}" for (name, _), r in zip(jobs, results) if r[3]]
    total = sum((r[0] for r in results), start=yk.Counter())
    where = [ln for _, reports, _, _ in results for ln in trace(reports, bld, site, h)]
    cov = bld.coverage
    rules = " ".join(f"{k}:{v}" for k, v in sorted(total.items()))
    width = max(r.end for r in bld.rows) * site / 1000
    drc = "failed" if errors else str(sum(total.values()))
    line = (f"ABUT drc={drc} {rules} cells={len(set(cells))} rows={len(bld.rows)} "
            f"instances={sum(len(r.items) for r in bld.rows)} "
            f"size_um={width:.2f}x{len(bld.rows) * h / 1000:.2f} chunks={len(parts)} "
            f"side_pairs={cov['side']}/{cov['side_want']} rail_triples_vdd={cov['VDD']}/{cov['VDD_want']} "
            f"rail_triples_vss={cov['VSS']}/{cov['VSS_want']} drc_cpu_s={sum(r[2] for r in results):.0f} "
            f"wall_s={time.time() - t0:.0f}").replace("  ", " ")
    per_chunk = []
    for (name, _), (a, b), (counts, _, secs, err) in zip(jobs, parts, results):
        crules = " ".join(f"{k}:{v}" for k, v in sorted(counts.items()))
        per_chunk.append((f"chunk {name} rows={a}-{b} instances={sum(len(r.items) for r in bld.rows[a:b + 1])} "
                          f"drc={'failed' if err else sum(counts.values())} {crules} cpu_s={secs:.0f}")
                         .replace("  ", " ") + (f" error: {err}" if err else ""))
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out + ".tmp", "w") as f:
        f.write(line + "\n" + "".join(c + "\n" for c in per_chunk) + "".join(w + "\n" for w in where))
    os.replace(out + ".tmp", out)
    print(line)
    print("\n".join(per_chunk + where))
    if errors:
        os.utime(out, (0, 0))  # dated 1970: the next make runs the step again
        sys.exit("check_abut: " + "; ".join(errors))


if __name__ == "__main__":
    args, opts = sys.argv[1:], {}
    while args and args[0] in ("--out", "--work"):
        if len(args) < 2:
            sys.exit(__doc__)
        opts[args[0][2:]] = os.path.abspath(args[1])
        args = args[2:]
    main(args or yk.cells(), **opts)
