#!/usr/bin/env python3
"""Generator tests: real8 encoding, GDS read back by KLayout equals what was drawn, bad input stops cleanly.

- gds real8 encoding: build/gen/gds_real8_test exits 0 and its result line is 'real8: ok'.
- read-back <CELL>: every box and text the generator drew (build/gds/<CELL>.shapes, written by the same
  run as the GDS: `make` runs the generator with --dump) is in the GDS KLayout reads, and nothing else; a
  missing, empty or older dump is a FAIL.
- bad input <case>: each tests/cases/bad/*.stick makes the generator exit 1 with one stderr line naming
  the file and no GDS left behind; a missing tech file likewise.
- input_*: the same judges on removed and garbled inputs (tests/lib/damage.py, copies in
  build/test_generator), each of which must fail: the real8 test's binary removed and its result line
  with a word changed or cut off; INV_X1's dump removed, truncated, with a coordinate changed, emptied,
  and its GDS removed; a bad case's stderr with the file's name changed, with a second line, and its exit
  status 0; the missing-tech run's exit status 0 and its message not naming the file; the generator
  removed."""
import glob
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path[:0] = [os.path.join(ROOT, "scripts"), os.path.join(ROOT, "tests", "lib")]
import damage  # noqa: E402
import yarqkit as yk  # noqa: E402

import klayout.db as kdb  # noqa: E402

GEN = os.path.join(yk.BUILD, "gen", "yarqgen")
REAL8 = os.path.join(yk.BUILD, "gen", "gds_real8_test")
TECH = os.path.join(yk.ROOT, "tech", "yarq.tech")
WORK = os.path.join(yk.BUILD, "test_generator")


def rel(p):
    return os.path.relpath(p, yk.ROOT)


def judge_real8(rc, out):
    lines = out.strip().splitlines()
    ok = rc == 0 and bool(lines) and lines[-1] == "real8: ok" and not any(l.startswith("FAIL") for l in lines)
    return yk.say(ok, "gds real8 encoding",
                  f"exit {rc}, result line {lines[-1]!r} (want 'real8: ok')" if lines else f"exit {rc}, no result line")


def check_real8(binary=REAL8):
    if not os.path.isfile(binary):
        return yk.say(False, "gds real8 encoding", f"{rel(binary)} missing (make builds the generator)")
    r = subprocess.run([binary], capture_output=True, text=True)
    return judge_real8(r.returncode, r.stdout)


def gds_shapes(gds):
    """(sorted shape lines as the dump writes them, top cell names, dbu) of a GDS read by KLayout."""
    layout = kdb.Layout()
    layout.read(gds)
    top = layout.top_cells()
    got = []
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        for c in top:
            for s in c.shapes(li).each():
                if s.is_text():
                    t = s.text
                    got.append(f"{info.layer}/{info.datatype} text {t.string} {t.x} {t.y}")
                else:
                    b = s.bbox()
                    ok_box = s.is_box() or (s.is_polygon() and s.polygon.is_box())
                    got.append(f"{info.layer}/{info.datatype} {b.left} {b.bottom} {b.right} {b.top}"
                               + ("" if ok_box else " NOT-A-BOX"))
    return sorted(got), [c.name for c in top], layout.dbu


def check_readback(cell, dump, gds):
    name = f"read-back {cell}"
    for p, what in ((dump, "the generator's --dump"), (gds, "make")):
        if not os.path.isfile(p):
            return yk.say(False, name, f"{rel(p)} missing ({what})")
    if os.path.getmtime(dump) < os.path.getmtime(gds):
        return yk.say(False, name, f"{rel(dump)} is older than {rel(gds)}: not from the run that wrote it (run make)")
    drawn = sorted(open(dump).read().splitlines())
    if not drawn:
        return yk.say(False, name, f"{rel(dump)}: no shape drawn")
    got, top, dbu = gds_shapes(gds)
    same = top == [cell] and got == drawn and abs(dbu - 0.001) < 1e-12
    only_d, only_g = sorted(set(drawn) - set(got)), sorted(set(got) - set(drawn))
    return yk.say(same, name, f"{len(drawn)} drawn vs {len(got)} read, top={top}, dbu={dbu}; "
                              f"drawn only {only_d[:2]}, read only {only_g[:2]}")


def judge_bad(rel_case, rc, stderr, files):
    lines = stderr.strip().splitlines()
    clean = rc == 1 and len(lines) == 1 and os.path.basename(rel_case) in lines[0] and not files
    return yk.say(clean, f"bad input {rel_case}", f"rc={rc} stderr={lines} files={files}")


def run_bad(case, out, gen=GEN):
    rel_case = rel(case)
    if not os.path.isfile(gen):
        return yk.say(False, f"bad input {rel_case}", f"{rel(gen)} missing (make builds the generator)")
    if os.path.isdir(out):
        shutil.rmtree(out)
    os.makedirs(out)
    r = subprocess.run([gen, "--tech", TECH, "--outdir", out, case], capture_output=True, text=True)
    return judge_bad(rel_case, r.returncode, r.stderr, os.listdir(out))


def judge_no_tech(rc, stderr):
    return yk.say(rc == 1 and "none.tech" in stderr, "bad input: missing tech file", f"rc={rc} {stderr.strip()}")


def check_no_tech(gen=GEN):
    if not os.path.isfile(gen):
        return yk.say(False, "bad input: missing tech file", f"{rel(gen)} missing (make builds the generator)")
    r = subprocess.run([gen, "--tech", os.path.join(WORK, "none.tech"), "--outdir", WORK,
                        os.path.join(yk.ROOT, "cells", "INV_X1.stick")], capture_output=True, text=True)
    return judge_no_tech(r.returncode, r.stderr)


def damaged_inputs(bad_case):
    f = damage.expect_fail
    W = lambda name, text: damage.write(WORK, name, text)  # noqa: E731
    f("input_real8_removed", check_real8, damage.missing(WORK, "gds_real8_test"), expect=r"gds_real8_test missing")
    f("input_real8_result_word", judge_real8, 0, damage.word_changed("real8: ok\n", r"real8", "ok", "okay"),
      expect=r"result line 'real8: okay'")
    f("input_real8_result_truncated", judge_real8, 0, damage.truncated("real8: ok\n"), expect=r"no result line")
    cell = "INV_X1"
    gds, dump = os.path.join(yk.GDS_DIR, cell + ".gds"), os.path.join(yk.GDS_DIR, cell + ".shapes")
    text = open(dump).read()
    first = text.splitlines()[0].split()
    f("input_readback_dump_removed", check_readback, cell, damage.missing(WORK, "x.shapes"), gds,
      expect=r"x\.shapes missing")
    f("input_readback_gds_removed", check_readback, cell, dump, damage.missing(WORK, "x.gds"), expect=r"x\.gds missing")
    f("input_readback_dump_truncated", check_readback, cell, W("trunc.shapes", damage.truncated(text)), gds,
      expect=r"\d+ drawn vs \d+ read")
    f("input_readback_dump_coordinate_word", check_readback, cell,
      W("word.shapes", damage.word_changed(text, "^" + " ".join(first), first[1], str(int(first[1]) + 10))), gds,
      expect=r"drawn only \['" + first[0])
    f("input_readback_dump_empty", check_readback, cell, W("empty.shapes", damage.lines_deleted(text, r".")), gds,
      expect=r"no shape drawn")
    if bad_case:
        r = subprocess.run([GEN, "--tech", TECH, "--outdir", os.path.join(WORK, "bad"), bad_case],
                           capture_output=True, text=True)
        rc_, base = rel(bad_case), os.path.basename(bad_case)
        f("input_bad_stderr_name_word", judge_bad, rc_, 1, r.stderr.replace(base, "recipe.stick"), [],
          expect=r"FAIL bad input")
        f("input_bad_stderr_second_line", judge_bad, rc_, 1, r.stderr + "yarqgen: more\n", [], expect=r"FAIL bad input")
        f("input_bad_exit_0", judge_bad, rc_, 0, r.stderr, [], expect=r"rc=0")
        f("input_bad_gds_left", judge_bad, rc_, 1, r.stderr, ["X.gds"], expect=r"X\.gds")
        f("input_no_tech_exit_0", judge_no_tech, 0, "yarqgen: none.tech: missing\n", expect=r"rc=0")
        f("input_no_tech_name_word", judge_no_tech, 1, damage.word_changed("yarqgen: none.tech: missing\n", "yarqgen",
                                                                            "none.tech", "x.tech"), expect=r"x\.tech")
        f("input_no_tech_generator_removed", check_no_tech, damage.missing(WORK, "yarqgen"), expect=r"yarqgen missing")
        f("input_bad_generator_removed", run_bad, bad_case, os.path.join(WORK, "bad"), damage.missing(WORK, "yarqgen"),
          expect=r"yarqgen missing")


def main():
    if os.path.isdir(WORK):
        shutil.rmtree(WORK)
    check_real8()
    cells = yk.cells()
    yk.say(bool(cells), f"read-back cells ({len(cells)})", "no cells/*.stick")
    for cell in cells:
        check_readback(cell, os.path.join(yk.GDS_DIR, cell + ".shapes"), os.path.join(yk.GDS_DIR, cell + ".gds"))
    # Bad input: exit 1, one line naming the file, no GDS left behind.
    cases = sorted(glob.glob(os.path.join(yk.ROOT, "tests/cases/bad/*.stick")))
    yk.say(bool(cases), f"bad input cases ({len(cases)})", "no tests/cases/bad/*.stick")
    for case in cases:
        run_bad(case, os.path.join(WORK, "bad"))
    # A missing tech file is bad input too.
    check_no_tech()
    damaged_inputs(cases[0] if cases else None)


if __name__ == "__main__":
    main()
