#!/usr/bin/env python3
"""Characterisation keyed by its inputs (char/keys.py). Prints PASS/FAIL lines. Needs `make` first
(build/extract, build/gds).

- keys_current_<corner>: every cell group of lib/yarq_<corner>.lib carries a key equal to the one this
  build computes (char/keys.py: rebuilt, re-extracted cells), and its text matches its digest; else one
  FAIL line a group naming the cell, the corner and the input that changed (a stale Liberty), or what is
  wrong with the group (missing, edited, key missing or garbled).
- select_<kind>: on a copy of the inputs (char/, cells/, lib/, build/extract, build/gds, the kit's ngspice
  folder, ngspice), one input of each kind changed; `keys.py dry-run` must list exactly the cell-corners
  that input reaches and no other: one cell's netlist (that cell, every corner), one characteriser file
  (every cell-corner), one corner's temperature (every cell at that corner; the limit corner's reaches
  every corner, whose max_capacitance it gives), another setting of char/settings.py (every cell-corner;
  a comment there none), one kit model file (every cell-corner), one corner's
  section of cornerMOSlv.lib (every cell at that corner), the ngspice version (every cell-corner). The
  unchanged copy lists none.
- edited_number / key_missing / key_garbled / group_missing / lib_missing: on copies of lib/, one number of
  one cell at one corner set just past the regeneration tolerance, a key comment removed, a digit of a key
  changed, a group removed, a file removed: `keys.py check` must fail naming exactly that cell and corner
  (the file), and the dry run must list exactly it; the untouched copy passes.
- netlist_missing: with one extracted netlist removed, keys.py stops with a line naming the file.
- regen_largest_deviation / regen_missing_file / regen_garbled_file: scripts/lib_regen.py (the comparison a
  full re-run is judged by) reports the larger of two deviations whichever line holds it, and fails on a
  missing file and on a file with no cell group.
- rerun_one_cell_corner: on the edited-number copy, the plan, characterise.py --plan and liberty.py run
  for real: ngspice re-runs only INV_X1 at the typical corner, the limit corner's plan is empty and runs
  nothing, the written file keeps every other group byte for byte, its INV_X1 group is current again and
  within the regeneration tolerance of the committed one, and the edited number is not.
- input_keys_current_* / input_regen_*: the suite's own judges (keys_current on one corner, the
  regeneration comparison of scripts/lib_regen.py) on removed and garbled copies of their input, written
  in build/test_keys/inputs (tests/lib/damage.py): each must fail naming the cell or file.
"""
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path[:0] = [os.path.join(ROOT, "char"), os.path.join(ROOT, "scripts"), os.path.join(ROOT, "tests", "lib")]
import damage  # noqa: E402
import keys as K  # noqa: E402
import settings as S  # noqa: E402
import yarqkit as yk  # noqa: E402
import lib_regen  # noqa: E402

say = yk.say
PY = os.environ.get("PY", "/opt/eda/bin/python3")
CORNERS = list(S.CORNERS)
TYP, LIMIT = CORNERS[0], S.LIMIT_CORNER
OTHER = next(k for k in CORNERS if k not in (TYP, LIMIT))  # a corner that is neither
WORK = os.path.join(ROOT, "build", "test_keys")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
EDIT_CELL, KEY_CELL = "INV_X1", "NAND2_X1"


def copy_inputs(dest):
    """What char/keys.py and the characteriser read, copied under dest (a checkout of its own)."""
    if os.path.exists(dest):
        shutil.rmtree(dest)
    os.makedirs(os.path.join(dest, "build"))
    shutil.copytree(os.path.join(ROOT, "char"), os.path.join(dest, "char"),
                    ignore=shutil.ignore_patterns("__pycache__"))
    for d in ("cells", "lib", "scripts", "tech"):
        shutil.copytree(os.path.join(ROOT, d), os.path.join(dest, d), ignore=shutil.ignore_patterns("__pycache__"))
    for d in ("extract", "gds"):
        src = os.path.join(ROOT, "build", d)
        os.makedirs(os.path.join(dest, "build", d))
        for f in os.listdir(src):
            if f.endswith((".spice", ".gds")):
                shutil.copy(os.path.join(src, f), os.path.join(dest, "build", d, f))
    return dest


def copy_kit(dest):
    """The kit's ngspice folder (models, OSDI, .spiceinit) under dest/ihp-sg13g2/...: a PDK_ROOT of its own."""
    src = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice")
    to = os.path.join(dest, "ihp-sg13g2", "libs.tech", "ngspice")
    if os.path.exists(dest):
        shutil.rmtree(dest)
    shutil.copytree(src, to)
    return dest


def run(root, args, env=None):
    e = dict(os.environ, **(env or {}))
    return subprocess.run([PY, os.path.join(root, "char", "keys.py")] + args, capture_output=True, text=True, env=e)


def dry_run(root, env=None):
    """{(cell, corner)} the copy's dry run lists, or a string saying why it did not run."""
    r = run(root, ["dry-run"], env)
    return parse_dry_run(r.stdout, r.stderr, r.returncode)


def parse_dry_run(stdout, stderr, returncode):
    """{(cell, corner)} of a dry run's output ('CELL CORNER why' lines), or a string saying what is wrong:
    a non-zero exit or a line that does not parse."""
    if returncode != 0:
        return f"keys.py dry-run exited {returncode}: {(stderr or stdout).strip()[-200:]}"
    out = set()
    for line in stdout.splitlines():
        w = line.split()
        if len(w) < 3 or w[1] not in CORNERS:
            return f"unparsed line '{line}'"
        out.add((w[0], w[1]))
    return out


def judge_dry_run(name, stdout, stderr, returncode, want):
    """select_<kind> on one dry run's output: exactly the cell-corners want."""
    return expect(name, parse_dry_run(stdout, stderr, returncode), want)


def judge_characterise(root, corner, plan):
    """characterise.py --plan on a plan file: False after a FAIL line when it stops (no ngspice runs for a
    plan it refuses)."""
    out = os.path.join(WORK, "inputs", f"plan_{corner}.json")
    r = subprocess.run([PY, os.path.join(root, "char", "characterise.py"), corner, out, "--plan", plan],
                       capture_output=True, text=True)
    return say(r.returncode == 0, "rerun_characterise_plan", f"exit {r.returncode}: {r.stderr.strip()[-200:]}")


def expect(name, got, want):
    if isinstance(got, str):
        return say(False, name, got)
    extra, missing = sorted(got - want), sorted(want - got)
    return say(not extra and not missing, name,
               f"listed {len(got)}, wanted {len(want)}; extra {extra[:4]}, missing {missing[:4]}")


def edit(path, fn):
    text = open(path).read()
    new = fn(text)
    if new == text:
        raise RuntimeError(f"{path}: the edit changed nothing")
    open(path, "w").write(new)


def group_span(text, cell):
    """Start and end of cell's group, found as char/keys.py finds groups."""
    m = next(m for m in K.GROUP.finditer(text) if m.group(1) == cell)
    return m.start(), m.end()


def bump_first_value(text, cell, factor):
    """The first measured table value of cell's group times factor (written with 6 digits)."""
    a, b = group_span(text, cell)
    g = text[a:b]
    m = re.search(r'(?m)^\s+"(-?[0-9.]+)', g[g.index("values ("):])
    off = g.index("values (") + m.start(1)
    old = m.group(1)
    g = g[:off] + f"{float(old) * factor:.6g}" + g[off + len(old):]
    return text[:a] + g + text[b:]


def check_lines(root):
    r = run(root, ["check"])
    lines = [l for l in r.stdout.splitlines() if not l.startswith("keys: ")]
    return r.returncode, lines


def judge_keys(corner, cells, kit, lib_dir=None):
    """keys_current_<corner>: every group of lib_dir/yarq_<corner>.lib current (char/keys.py check); one
    FAIL line per group that is not (the first names the cell and why). False when any is not."""
    name = f"keys_current_{corner}"
    try:
        bad = K.check([corner], cells, kit, lib_dir)
    except K.KeyError_ as e:
        return say(False, name, str(e))
    for line in bad[:12]:
        print(f"FAIL {name}: {line}")
    if len(bad) > 12:
        print(f"  ... and {len(bad) - 12} more groups of {corner} not current")
    return say(not bad, name, f"{len(bad)} groups not current")


def judge_regen(old_dir, new_dir, corner):
    """regen_<corner>: scripts/lib_regen.py's comparison of two files; False after a FAIL line naming the
    first problem."""
    name = f"regen_{corner}"
    paths = [os.path.join(d, f"yarq_{corner}.lib") for d in (old_dir, new_dir)]
    try:
        texts = [open(p).read() for p in paths]
        count, _, problems = lib_regen.compare(texts[0], texts[1], corner)
    except (OSError, K.KeyError_) as e:
        return say(False, name, f"cannot compare ({e})")
    if not count:
        return say(False, name, "no number compared")
    return say(not problems, name, "; ".join(problems[:2]))


def input_cases(cells, kit):
    """keys_current and the regeneration comparison on removed and garbled copies of the typical file."""
    work = os.path.join(WORK, "inputs")
    d = lambda name: os.path.join(work, name)  # noqa: E731
    text = open(os.path.join(ROOT, "lib", f"yarq_{TYP}.lib")).read()
    w = lambda name, t: os.path.dirname(damage.write(d(name), f"yarq_{TYP}.lib", t))  # noqa: E731
    ex = damage.expect_fail
    ex("input_keys_current_lib_removed", judge_keys, TYP, cells, kit, d("removed"),
       expect=rf"yarq_{TYP}\.lib missing")
    ex("input_keys_current_truncated", judge_keys, TYP, cells, kit, w("truncated", damage.truncated(text)),
       expect=rf"{TYP}: no group in the committed Liberty")
    ex("input_keys_current_group_deleted", judge_keys, TYP, cells, kit,
       w("group_deleted", damage.section_deleted(text, r"^  cell \(INV_X1\) \{", r"^  cell \(")),
       expect=rf"INV_X1 {TYP}: no group in the committed Liberty")
    garbled = damage.word_changed(text[text.index("  cell (NAND2_X1) {"):], r"^    /\* yarq key ", "text", "txt")
    ex("input_keys_current_key_word_changed", judge_keys, TYP, cells, kit,
       w("key_word_changed", text[:text.index("  cell (NAND2_X1) {")] + garbled),
       expect=rf"NAND2_X1 {TYP}: key garbled")
    for k in (LIMIT, OTHER):
        ex(f"input_keys_current_{k}_lib_removed", judge_keys, k, cells, kit, d("removed"),
           expect=rf"yarq_{k}\.lib missing")
    lib = os.path.join(ROOT, "lib")
    ex("input_regen_removed", judge_regen, lib, d("removed"), TYP, expect=r"cannot compare")
    ex("input_regen_truncated", judge_regen, lib, d("truncated"), TYP, expect=r"only in the old file")
    ex("input_regen_group_deleted", judge_regen, lib, d("group_deleted"), TYP, expect=r"INV_X1 only in the old")
    ex("input_regen_rise_to_fall", judge_regen, lib,
       w("rise_to_fall", damage.word_changed(text, r"^\s+cell_rise \(", "cell_rise", "cell_fall")), TYP,
       expect=r"line \d+: 'cell_rise .*' against 'cell_fall")
    # the dry run's output as select_* reads it: a corner name garbled, a non-zero exit
    listing = f"INV_X1 {TYP} stale: input netlist changed\nINV_X1 {LIMIT} stale: input netlist changed\n"
    judge_dry_run("select_dry_run_parse", listing, "", 0, {("INV_X1", TYP), ("INV_X1", LIMIT)})
    ex("input_select_dry_run_corner_garbled", judge_dry_run, "select_dry_run_parse",
       damage.word_changed(listing, "^INV_X1", TYP, "typ_1p2V_25C"), "", 0, {("INV_X1", TYP), ("INV_X1", LIMIT)},
       expect=r"unparsed line 'INV_X1 typ_1p2V_25C")
    ex("input_select_dry_run_exit", judge_dry_run, "select_dry_run_parse", "", "keys: build/extract/INV_X1.spice: "
       "unreadable (No such file or directory)", 1, set(), expect=r"dry-run exited 1: keys: .*INV_X1\.spice")
    # the re-run's plan: removed, and naming a cell without a recipe (characterise.py stops before ngspice)
    ex("input_rerun_plan_removed", judge_characterise, ROOT, TYP, os.path.join(d("removed"), "plan.txt"),
       expect=r"plan\.txt: unreadable plan")
    plan = damage.write(work, "plan_garbled.txt", damage.word_changed(f"INV_X1 {'0' * 16} stale\n", "^INV_X1",
                                                                      "INV_X1", "INV_X9"))
    ex("input_rerun_plan_garbled", judge_characterise, ROOT, TYP, plan,
       expect=r"plan names 'INV_X9', which has no recipe")


def main():
    cells = K.ci.all_cells()
    everything = {(c, k) for c in cells for k in CORNERS}
    try:
        kit = K.Kit()
    except K.KeyError_ as e:
        for k in CORNERS:
            say(False, f"keys_current_{k}", str(e))
        return
    for k in CORNERS:
        judge_keys(k, cells, kit)
    try:
        input_cases(cells, kit)
    except (damage.Unchanged, OSError, ValueError) as e:
        say(False, "input_cases", f"a damaged copy could not be made ({type(e).__name__}: {e})")
    os.makedirs(WORK, exist_ok=True)
    tmp = tempfile.mkdtemp(dir=WORK)
    root = copy_inputs(os.path.join(tmp, "repo"))
    expect("select_nothing_changed", dry_run(root), set())

    # one cell's netlist: one capacitor of INV_X1 1 % larger
    net = os.path.join(root, "build", "extract", EDIT_CELL + ".spice")
    keep = open(net).read()
    edit(net, lambda t: re.sub(r"(?m)^(C\d+ \S+ \S+ )([0-9.]+)(\S*)$",
                               lambda m: m.group(1) + f"{float(m.group(2)) * 1.01:.6g}" + m.group(3), t, count=1))
    expect("select_netlist", dry_run(root), {(EDIT_CELL, k) for k in CORNERS})
    open(net, "w").write(keep)

    # one characteriser file: a comment line added to char/bench.py
    src = os.path.join(root, "char", "bench.py")
    keep = open(src).read()
    open(src, "a").write("# changed\n")
    expect("select_char_file", dry_run(root), everything)
    open(src, "w").write(keep)

    # one corner's temperature in char/settings.py: a corner that is not the limit corner, then the limit corner
    sets = os.path.join(root, "char", "settings.py")
    keep = open(sets).read()
    for corner, want in ((OTHER, {(c, OTHER) for c in cells}), (LIMIT, everything)):
        sec, vdd, temp = S.CORNERS[corner]
        edit(sets, lambda t: t.replace(f'"{corner}": ("{sec}", {vdd:.2f}, {temp})',
                                       f'"{corner}": ("{sec}", {vdd:.2f}, {temp + 1})'))
        expect(f"select_temperature_{'limit' if corner == LIMIT else 'other'}_corner", dry_run(root), want)
        open(sets, "w").write(keep)
    # any other setting reaches every cell-corner; a comment in the settings file none
    edit(sets, lambda t: re.sub(r"(?m)^QGAIN = 1e3", "QGAIN = 2e3", t))
    expect("select_setting", dry_run(root), everything)
    open(sets, "w").write(keep + "# a comment\n")
    expect("select_settings_comment", dry_run(root), set())
    open(sets, "w").write(keep)

    # the kit: one model file, one corner's section, the ngspice version
    kit_root = copy_kit(os.path.join(tmp, "pdk"))
    models = os.path.join(kit_root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    expect("select_kit_copy_unchanged", dry_run(root, {"PDK_ROOT": kit_root}), set())
    mod = os.path.join(models, "sg13g2_moslv_mod.lib")
    keep = open(mod).read()
    open(mod, "a").write("* changed\n")
    expect("select_model_file", dry_run(root, {"PDK_ROOT": kit_root}), everything)
    open(mod, "w").write(keep)
    sec = S.CORNERS[OTHER][0]
    edit(os.path.join(models, "cornerMOSlv.lib"),
         lambda t: re.sub(rf"(?im)^(\.LIB {sec}\s*\n)", r"\1* changed\n", t, count=1))
    expect("select_model_section", dry_run(root, {"PDK_ROOT": kit_root}), {(c, OTHER) for c in cells})
    fake = os.path.join(tmp, "bin")
    os.makedirs(fake)
    with open(os.path.join(fake, "ngspice"), "w") as f:
        f.write("#!/bin/sh\necho '** ngspice-44 : Circuit level simulation program'\n")
    os.chmod(os.path.join(fake, "ngspice"), 0o755)
    expect("select_ngspice_version", dry_run(root, {"PATH": fake + os.pathsep + os.environ["PATH"]}), everything)

    # damaged copies of lib/: each must fail the check on exactly its cell and corner
    lib = lambda k: os.path.join(root, "lib", f"yarq_{k}.lib")  # noqa: E731
    rc, lines = check_lines(root)
    say(rc == 0 and not lines, "check_untouched_copy_passes", f"exit {rc}: {lines[:3]}")
    damages = [
        ("edited_number", TYP, EDIT_CELL, lambda t: bump_first_value(t, EDIT_CELL, 1 + yk.REL_TOL * 1.02)),
        ("key_missing", LIMIT, KEY_CELL, lambda t: t[:group_span(t, KEY_CELL)[0]] + K.strip_comment(
            t[slice(*group_span(t, KEY_CELL))]) + t[group_span(t, KEY_CELL)[1]:]),
        ("key_garbled", OTHER, KEY_CELL, lambda t: re.sub(
            rf"(cell \({KEY_CELL}\) \{{\n    /\* yarq key )([0-9a-f])",
            lambda m: m.group(1) + ("0" if m.group(2) != "0" else "1"), t, count=1)),
        ("group_missing", OTHER, EDIT_CELL, lambda t: t[:group_span(t, EDIT_CELL)[0]] + t[group_span(t, EDIT_CELL)[1]:]),
    ]
    for name, corner, cell, fn in damages:
        keep = open(lib(corner)).read()
        try:
            edit(lib(corner), fn)
        except (RuntimeError, StopIteration, ValueError) as e:
            say(False, name, f"could not damage the copy ({e})")
            continue
        rc, lines = check_lines(root)
        named = [l for l in lines if l.startswith(f"{cell} {corner}:")]
        say(rc == 1 and len(lines) == 1 and len(named) == 1, name,
            f"exit {rc}, lines {lines[:3]}")
        expect(f"{name}_plan", dry_run(root), {(cell, corner)})
        if name == "edited_number":
            edited = open(lib(corner)).read()
        open(lib(corner), "w").write(keep)
    keep = open(lib(OTHER)).read()
    os.remove(lib(OTHER))
    rc, lines = check_lines(root)
    say(rc == 1 and any(f"yarq_{OTHER}.lib missing" in l for l in lines), "lib_missing", f"exit {rc}, {lines[:2]}")
    open(lib(OTHER), "w").write(keep)
    os.rename(net, net + ".gone")
    r = run(root, ["dry-run"])
    say(r.returncode != 0 and f"{EDIT_CELL}.spice" in r.stderr and len(r.stderr.strip().splitlines()) == 1,
        "netlist_missing", f"exit {r.returncode}: {r.stderr.strip()[-160:]}")
    os.rename(net + ".gone", net)

    # one real re-run of one cell-corner: the edited number's copy
    open(lib(TYP), "w").write(edited)
    rerun(root, edited)
    regen_cases(tmp)
    shutil.rmtree(tmp, ignore_errors=True)


def regen_cases(tmp):
    """lib_regen's largest deviation on unequal deviations in both orders; a missing file fails."""
    base = '  cell (X) {\n    a : 1.000;\n    b : 2.000;\n  }\n'
    small, large = (1.001, "0.1"), (1.003, "0.3")
    ok = True
    for first, second in ((small, large), (large, small)):
        new = base.replace("1.000", f"{first[0]:.4f}").replace("2.000", f"{2 * second[0]:.4f}")
        _, (d, _), problems = lib_regen.compare(base, new, "case")
        ok &= not problems and abs(d - (large[0] - 1) / large[0]) < 1e-6
    say(ok, "regen_largest_deviation", "the largest of a 0.1 % and a 0.3 % deviation was not 0.3 % in both orders")
    empty = os.path.join(tmp, "empty")
    os.makedirs(empty, exist_ok=True)
    r = subprocess.run([PY, os.path.join(ROOT, "scripts", "lib_regen.py"), os.path.join(ROOT, "lib"), empty, TYP],
                       capture_output=True, text=True)
    say(r.returncode == 1 and "cannot compare" in r.stdout, "regen_missing_file",
        f"exit {r.returncode}: {r.stdout.strip()[-160:]}")
    open(os.path.join(empty, f"yarq_{TYP}.lib"), "w").write("library (garbled) {\n  cell (INV_X1\n")
    r = subprocess.run([PY, os.path.join(ROOT, "scripts", "lib_regen.py"), os.path.join(ROOT, "lib"), empty, TYP],
                       capture_output=True, text=True)
    say(r.returncode == 1 and "cannot compare" in r.stdout, "regen_garbled_file",
        f"exit {r.returncode}: {r.stdout.strip()[-160:]}")


def rerun(root, edited):
    name = "rerun_one_cell_corner"
    chardir = os.path.join(root, "build", "char")
    plans = {k: os.path.join(chardir, f"plan_{k}.txt") for k in (TYP, LIMIT)}
    env = dict(os.environ, YARQ_JOBS="1")
    for k, p in plans.items():
        r = subprocess.run([PY, os.path.join(root, "char", "keys.py"), "plan", k, p], capture_output=True,
                           text=True, env=env)
        if r.returncode != 0:
            return say(False, name, f"plan {k}: {r.stderr.strip()[-200:]}")
    planned = {k: [l.split()[0] for l in open(p).read().splitlines() if l.strip()] for k, p in plans.items()}
    if planned != {TYP: [EDIT_CELL], LIMIT: []}:
        return say(False, name, f"plans {planned}, wanted {EDIT_CELL} at {TYP} only")
    js = {}
    for k in (TYP, LIMIT):
        js[k] = os.path.join(chardir, f"{k}.json")
        r = subprocess.run([PY, os.path.join(root, "char", "characterise.py"), k, js[k], "--plan", plans[k]],
                           capture_output=True, text=True, env=env)
        if r.returncode != 0:
            return say(False, name, f"characterise {k}: {r.stderr.strip()[-200:]}")
    ran = {k: sorted(json.load(open(js[k]))["cells"]) for k in js}
    decks = sorted({d for d in os.listdir(os.path.join(chardir, "work", TYP))}) if os.path.isdir(
        os.path.join(chardir, "work", TYP)) else []
    limit_work = os.path.join(chardir, "work", LIMIT)
    if ran != {TYP: [EDIT_CELL], LIMIT: []} or decks != [EDIT_CELL] or os.path.isdir(limit_work):
        return say(False, name, f"characterised {ran}, deck folders {decks}, limit work folder "
                                f"{os.path.isdir(limit_work)}")
    out = os.path.join(root, "build", "views", f"yarq_{TYP}.lib")
    r = subprocess.run([PY, os.path.join(root, "char", "liberty.py"), TYP, js[TYP], js[LIMIT], out],
                       capture_output=True, text=True, env=env)
    if r.returncode != 0:
        return say(False, name, f"liberty: {r.stderr.strip()[-200:]}")
    new, orig = open(out).read(), open(os.path.join(ROOT, "lib", f"yarq_{TYP}.lib")).read()
    gn, go, ge = (K.split_groups(t, w) for t, w in ((new, out), (orig, "lib"), (edited, "edited")))
    others_same = all(gn[c] == go[c] for c in go if c != EDIT_CELL) and set(gn) == set(go)
    _, _, against_orig = lib_regen.compare(go[EDIT_CELL], gn[EDIT_CELL], TYP)
    _, _, against_edit = lib_regen.compare(ge[EDIT_CELL], gn[EDIT_CELL], TYP)
    current = K.verdict(gn[EDIT_CELL], K.inputs(EDIT_CELL, TYP, K.Kit())) is None
    say(others_same and not against_orig and against_edit and current, name,
        f"other groups kept byte for byte: {others_same}; re-run within tolerance of the committed group: "
        f"{not against_orig} {against_orig[:1]}; edited number caught: {bool(against_edit)}; key current: {current}")


if __name__ == "__main__":
    main()
