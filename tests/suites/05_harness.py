#!/usr/bin/env python3
"""The test harness itself: the runner (tests/run_all.sh), damaged inputs (tests/lib/damage.py) and planted
bugs as patches (tests/lib/patching.py, tests/patches/). Prints PASS/FAIL lines.

- runner_*: tests/run_all.sh, copied into a scratch tree whose tests/suites holds made-up suites, must count
  a suite that prints nothing, one that crashes, one whose tool is missing (exit 127), one that passes a
  case and then exits non-zero, and a file that is no suite, each as a FAIL; the one honest suite as a
  PASS; and end '1 passed... failed' lines with a non-zero exit. A tree whose only suite passes ends
  '1 passed, 0 failed' with exit 0; a tree with no suite at all ends
  with one FAIL (nothing proved).
- damage_*: each damage changes its text (or raises Unchanged), and expect_fail() reports a check that
  passes on its damaged input as FAIL and one that fails for another reason than the wanted one as FAIL.
- product_no_fault_switch / no_clock_limit: no product file (gen, scripts, char, views, decks, flow, mk,
  Makefile, .ci) defines a fault switch (a --scale/--fault/--plant/--inject/--spice-from option or a
  def fault_/plant_ function) or speaks of planting or injecting a fault (that lives in tests/patches), and no file of the product or tests/ sets a time-out, an alarm or a
  TIMEOUT constant; each scan also flags one made-up line of its kind (and passes a harmless one).
- patch_<name>_header / _applies / _used: every patch in tests/patches starts with 'Deliberate test bug',
  applies with no fuzz to a shadow copy (the real file unchanged) and is named by a test; a stale patch
  and one without its header raise PatchError.
"""
import glob
import hashlib
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "tests", "lib"))
import damage  # noqa: E402
import patching  # noqa: E402
import yarqkit as yk  # noqa: E402

say = yk.say
WORK = os.path.join(yk.BUILD, "test_harness")
PY = os.environ.get("PY", sys.executable)

SUITES = {
    "10_ok.py": "print('PASS made_up_ok')\n",
    "20_silent.py": "pass\n",
    "30_crash.py": "raise RuntimeError('made-up crash')\n",
    "40_notool.sh": "nokit_tool_that_is_not_installed --version\n",
    "50_pass_then_exit.py": "import sys\nprint('PASS made_up_partial')\nsys.exit(3)\n",
    "60_notes.txt": "not a suite\n",
}
WANT_FAIL = {"20_silent.py": "printed no PASS or FAIL line", "30_crash.py": "exited 1",
             "40_notool.sh": "exited 127", "50_pass_then_exit.py": "exited 3", "60_notes.txt": "not a suite"}


def scratch_tree(name, suites):
    tree = os.path.join(WORK, name)
    shutil.rmtree(tree, ignore_errors=True)
    os.makedirs(os.path.join(tree, "tests", "suites"))
    os.makedirs(os.path.join(tree, "docs"))
    shutil.copy(os.path.join(ROOT, "tests", "run_all.sh"), os.path.join(tree, "tests", "run_all.sh"))
    with open(os.path.join(tree, "docs", "open-goals.md"), "w") as f:
        f.write("# Open goals\n\n| goal | figure |\n|---|---|\n")
    # A folder beside the suites (Python's __pycache__) is no suite: neither run nor counted.
    os.makedirs(os.path.join(tree, "tests", "suites", "__pycache__"))
    for fn, text in suites.items():
        with open(os.path.join(tree, "tests", "suites", fn), "w") as f:
            f.write(text)
    env = dict(os.environ, PY=PY, YARQ_TEST_JOBS="2")
    r = subprocess.run(["bash", os.path.join(tree, "tests", "run_all.sh")], capture_output=True, text=True, env=env)
    return r.returncode, r.stdout


def check_runner():
    rc, out = scratch_tree("mixed", SUITES)
    last = out.strip().splitlines()[-1] if out.strip() else ""
    # 50_pass_then_exit's PASS line counts too: it did print it before failing.
    want = f"2 passed, {len(WANT_FAIL)} failed"
    say(last == want and rc != 0, "runner_counts_broken_suites", f"last line {last!r}, exit {rc} (want {want!r}, non-zero)")
    for fn, why in WANT_FAIL.items():
        say(re.search(rf"^FAIL tests/suites/{re.escape(fn)}: {why}", out, re.M) is not None,
            f"runner_fails_{fn.split('_', 1)[1].split('.')[0]}", f"no 'FAIL tests/suites/{fn}: {why}' line")
    rc, out = scratch_tree("clean", {"10_ok.py": SUITES["10_ok.py"]})
    last = out.strip().splitlines()[-1] if out.strip() else ""
    say(last == "1 passed, 0 failed" and rc == 0, "runner_passes_clean_tree", f"last line {last!r}, exit {rc}")
    rc, out = scratch_tree("empty", {})
    last = out.strip().splitlines()[-1] if out.strip() else ""
    say(last == "0 passed, 1 failed" and rc != 0 and "FAIL tests/suites: no suite to run" in out,
        "runner_fails_empty_tree", f"last line {last!r}, exit {rc}")


def check_damage():
    text = "head\nsection A\na1\nsection B\nb1\nresult value=3 ok\n"
    cases = [("truncated", lambda: damage.truncated(text)),
             ("section_deleted", lambda: damage.section_deleted(text, "^section A", "^section B")),
             ("lines_deleted", lambda: damage.lines_deleted(text, "^b1")),
             ("word_changed", lambda: damage.word_changed(text, "^result", "ok", "bad"))]
    for name, fn in cases:
        new = fn()
        say(new != text and len(new) > 0, f"damage_{name}_changes_text", repr(new))
    for name, fn in [("section_deleted", lambda: damage.section_deleted(text, "^no such")),
                     ("word_changed", lambda: damage.word_changed(text, "^result", "absent", "x"))]:
        raised = False
        try:
            fn()
        except damage.Unchanged:
            raised = True
        say(raised, f"damage_{name}_unchanged_raises", "returned without a change")
    # expect_fail's own verdicts, captured so that its lines stay out of this suite's totals.
    def judge(t):
        return say("ok" in t, "made_up_judge", "no ok")
    ok_pass, _, out1 = damage.verdict(damage.expect_fail, "x", judge, text)
    ok_fail, _, out2 = damage.verdict(damage.expect_fail, "x", judge, damage.word_changed(text, "^result", "ok", "bad"))
    ok_wrong, _, out3 = damage.verdict(damage.expect_fail, "x", judge, "", expect="nokit")
    say(ok_pass and out1.startswith("FAIL x: passed on a damaged input"), "damage_expect_fail_flags_a_pass", out1)
    say(not ok_fail and out2.startswith("PASS x: fails as it should"), "damage_expect_fail_passes_a_failure", out2)
    say(ok_wrong and out3.startswith("FAIL x: failed, but not on the damage"), "damage_expect_fail_wants_the_reason",
        out3)


def digest(path):
    return hashlib.sha256(open(path, "rb").read()).hexdigest()


def check_patches():
    patches = sorted(os.path.basename(p) for p in glob.glob(os.path.join(patching.PATCHES, "*.patch")))
    say(len(patches) > 0, "patch_dir_not_empty", f"no *.patch in {patching.PATCHES}")
    tests = "".join(open(p).read() for p in glob.glob(os.path.join(ROOT, "tests", "suites", "*.py"))
                    + glob.glob(os.path.join(ROOT, "tests", "verify", "*.py")) if not p.endswith("05_harness.py"))
    for name in patches:
        text = open(os.path.join(patching.PATCHES, name)).read()
        stem = name[:-len(".patch")]
        say(text.startswith("Deliberate test bug") and len(text.split("\n---", 1)[0].splitlines()) >= 2,
            f"patch_{stem}_header", "first line must start 'Deliberate test bug', the next say what it breaks")
        files = patching.patched_files(text)
        before = {f: digest(os.path.join(ROOT, f)) for f in files if os.path.isfile(os.path.join(ROOT, f))}
        try:
            tree = patching.patched_tree(name, os.path.join(WORK, "patch_" + stem))
            changed = all(digest(os.path.join(tree, f)) != before[f] for f in files)
            same = all(digest(os.path.join(ROOT, f)) == before[f] for f in files)
            say(changed and same and not any(os.path.islink(os.path.join(tree, f)) for f in files),
                f"patch_{stem}_applies", f"copy changed {changed}, real file unchanged {same}")
        except patching.PatchError as e:
            say(False, f"patch_{stem}_applies", str(e))
        say(name in tests, f"patch_{stem}_used", "no test in tests/suites or tests/verify names it")
    # A stale patch (its context no longer in the file) and a patch without its header must not apply.
    src = "tests/run_all.sh"
    stale = ("Deliberate test bug: made up for the harness test (a context line that is not in the file)\n"
             f"--- a/{src}\n+++ b/{src}\n@@ -1,2 +1,2 @@\n-nokit line one\n+nokit line two\n nokit line three\n")
    bare = stale.split("\n", 1)[1]
    for label, text, want in (("stale", stale, "does not apply"), ("no_header", bare, "Deliberate test bug")):
        pdir = os.path.join(WORK, "made_up_patches")
        os.makedirs(pdir, exist_ok=True)
        with open(os.path.join(pdir, label + ".patch"), "w") as f:
            f.write(text)
        saved = patching.PATCHES
        patching.PATCHES = pdir
        try:
            patching.patched_tree(label + ".patch", os.path.join(WORK, "made_up_" + label))
            say(False, f"patch_{label}_refused", "applied")
        except patching.PatchError as e:
            say(want in str(e), f"patch_{label}_refused", str(e))
        finally:
            patching.PATCHES = saved


PRODUCT = ("gen", "scripts", "char", "views", "decks", "flow", "mk", "Makefile", ".ci")
FAULT_SWITCH = re.compile(r"add_argument\(\s*[\"']--(?:scale|fault|plant|inject|spice-from)|^\s*def (?:fault|plant)_"
                          r"|\b(?:plant|inject)(?:s|ed|ing)?\b", re.I)
CLOCK_LIMIT = re.compile(r"\btimeout\s*=|signal\.alarm|(?:^|[;&|(])\s*timeout\s+-?\d|\w*TIMEOUT\w*\s*=")


def scan(pattern, paths):
    """['path:line: text'] of every line of the files that matches pattern."""
    hits = []
    for path in paths:
        try:
            lines = open(os.path.join(ROOT, path), errors="replace").read().splitlines()
        except (IsADirectoryError, UnicodeDecodeError):
            continue
        hits += [f"{path}:{k + 1}: {ln.strip()}" for k, ln in enumerate(lines) if pattern.search(ln)]
    return hits


def tracked(*tops):
    r = subprocess.run(["git", "-C", ROOT, "ls-files", "--", *tops], capture_output=True, text=True)
    if r.returncode != 0 or not r.stdout.strip():
        raise RuntimeError(f"git ls-files {' '.join(tops)} in {ROOT}: exit {r.returncode}, {r.stderr.strip()}")
    return r.stdout.split()


def check_product_scan():
    try:
        product, tests = tracked(*PRODUCT), tracked("tests")
    except RuntimeError as e:
        say(False, "product_no_fault_switch", str(e))
        say(False, "product_no_clock_limit", str(e))
        return
    me = os.path.relpath(os.path.abspath(__file__), ROOT)
    hits = scan(FAULT_SWITCH, product)
    say(not hits, "product_no_fault_switch", "; ".join(hits[:4]))
    hits = scan(CLOCK_LIMIT, [p for p in product + tests if p != me])
    say(not hits, "product_no_clock_limit", "; ".join(hits[:4]))
    # Its input removed: a folder that git does not track gives no file list, and that is a failure.
    damage.expect_fail("input_product_scan_removed", tracked, "nokit_missing_folder", expect="git ls-files")
    made_up = {"switch_option": ('    ap.add_argument("--scale-total", type=float, default=1.0)', FAULT_SWITCH, True),
               "switch_def": ("def fault_copy(cell, out, kind):", FAULT_SWITCH, True),
               "switch_harmless": ('    ap.add_argument("--work", default=WORK)', FAULT_SWITCH, False),
               "switch_words": ("# the suite plants a fault here", FAULT_SWITCH, True),
               "switch_implant": ("# a tie implant (pSD off NWell)", FAULT_SWITCH, False),
               "clock_wait": ("        rc = proc.wait(timeout=DRC_TIMEOUT_S)", CLOCK_LIMIT, True),
               "clock_const": ("DRC_TIMEOUT_S = 900", CLOCK_LIMIT, True),
               "clock_shell": ("\ttimeout 900 klayout -b -r deck.drc", CLOCK_LIMIT, True),
               "clock_harmless": ("    t0 = time.time()  # reported, never judged", CLOCK_LIMIT, False)}
    for name, (line, pattern, want) in made_up.items():
        path = damage.write(WORK, f"scan/{name}.txt", line + "\n")
        got = bool(scan(pattern, [os.path.relpath(path, ROOT)]))
        say(got == want, f"scan_{name}_{'flagged' if want else 'not_flagged'}", f"scan found {got}: {line!r}")


def main():
    os.makedirs(WORK, exist_ok=True)
    check_runner()
    check_damage()
    check_patches()
    check_product_scan()


if __name__ == "__main__":
    main()
