#!/usr/bin/env python3
"""Block power two ways (scripts/block_power.py, issue 14). Prints PASS/FAIL lines.

build/reports/blocks/power.txt (make) holds OpenSTA's report_power total with our typical Liberty and
ngspice's mean supply power on the same netlist of extracted cells under the same 200 single-input
toggles (tests/cases/power/pwr16.v, every multi-output cell of the comparator trees). Its one line must
parse: a name, then every key of KEYS with a number; ratio must equal sta_uW / spice_uW (to its 4 digits).
- block_power_report_fresh: the report exists and is newer than every input.
- block_power_ratio: sta_uW / spice_uW in BAND.
- block_power_fault_internal_x2 / _x0.5: a copy of the Liberty with every rise_power/fall_power value
  doubled / halved (made here), given to a copy of scripts/block_power.py patched with
  tests/patches/pt_block_power_spice_given.patch (it runs no ngspice and reports the spice_uW it is given:
  make's, as the simulation reads no Liberty power table); block_power_ratio on its report must fail on
  the band (a factor of 2; the double count of two-output events this check found moved the ratio by 1.27x).
- block_power_edge_{hi,lo}_{out,in}: block_power_ratio on copies of the report with sta_uW (and ratio) set
  1 % past (out: must fail) and 1 % inside (in: must pass) each band limit.
- input_block_power_*: each check on a removed or garbled copy of its input must fail (tests/lib/damage.py).
BAND 0.90..1.10 (why, docs/blocks.md): both sides see the same cells, extraction, corner and toggles;
they differ by the Liberty's averaging over side states and its table interpolation, OpenSTA's ramp
model of the slews between cells, and glitches inside a cell that a zero-delay toggle count does not
see. ngspice runs once, in make.
"""
import glob
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "tests", "lib"))
import yarqkit as yk  # noqa: E402
import damage  # noqa: E402
import patching  # noqa: E402

say = yk.say
PY = os.environ.get("PY", sys.executable)
REPORT = os.path.join(ROOT, "build", "reports", "blocks", "power.txt")
SCRIPT = os.path.join("scripts", "block_power.py")
LIB = os.path.join(ROOT, "lib", "yarq_typ_1p20V_25C.lib")
WORK = os.path.join(ROOT, "build", "test_block_power")
PATCH = "pt_block_power_spice_given.patch"
BAND = (0.90, 1.10)
KEYS = ("vectors", "toggles", "cells", "sta_uW", "spice_uW", "ratio", "spice_s")
NUM = re.compile(r"-?\d+(\.\d+)?([eE][-+]?\d+)?$")


class Unreadable(Exception):
    """A report that is missing, empty or whose line does not parse."""


def read_row(path):
    """{key: float} of a block_power report: one line, a name then every key of KEYS with a number."""
    if not os.path.isfile(path):
        raise Unreadable(f"{path} missing (make writes it: scripts/block_power.py)")
    lines = [ln for ln in open(path).read().splitlines() if ln.strip()]
    if len(lines) != 1:
        raise Unreadable(f"{path} holds {len(lines)} result lines, not one")
    w = lines[0].split()
    kv = dict(x.split("=", 1) for x in w[1:] if "=" in x)
    bad = [x for x in w[1:] if "=" not in x] + [k for k in KEYS if k not in kv]
    bad += [f"{k}={kv[k]}" for k in KEYS if k in kv and not NUM.match(kv[k])]
    if len(w) < 2 or bad:
        raise Unreadable(f"{path}: the line does not parse ({', '.join(bad) or 'too short'}): {lines[0][:120]}")
    return {k: float(kv[k]) for k in KEYS}


def inside(x):
    return BAND[0] <= x <= BAND[1]


def check_fresh(report, inputs):
    why = yk.stale_inputs(report, inputs)
    return say(not why, "block_power_report_fresh", why)


def check_ratio(path, name="block_power_ratio"):
    try:
        r = read_row(path)
    except Unreadable as e:
        return say(False, name, str(e))
    if r["sta_uW"] <= 0 or r["spice_uW"] <= 0 or r["toggles"] <= 0:
        return say(False, name, f"a power or the toggle count is not positive: {r}")
    ratio = r["sta_uW"] / r["spice_uW"]
    if abs(ratio - r["ratio"]) > 5e-4 * max(1.0, ratio):  # both powers to 3 decimals, ratio to 4
        return say(False, name, f"ratio={r['ratio']} is not sta_uW / spice_uW = {ratio:.4f}")
    ok = inside(ratio)
    return say(ok, name, f"STA {r['sta_uW']} uW / ngspice {r['spice_uW']} uW = {ratio:.4f}, "
                         f"{'inside' if ok else 'outside'} the band {BAND}")


def caught(name, path, what):
    """A planted case is caught when block_power_ratio, run to its end on its report, fails on the band."""
    failed, why, _ = damage.verdict(check_ratio, path)
    return say(failed and "outside the band" in why, name, f"{what}: " + (why or "passed the band"))


def scaled_liberty(lib, factor, path):
    """A copy of lib with every number in the values of rise_power/fall_power groups times factor.
    Returns the number of values scaled (0 would leave the copy as it was)."""
    out, inside_group, n = [], False, 0
    for line in open(lib):
        if re.match(r"\s*(rise_power|fall_power)\s*\(", line):
            inside_group = True
        if inside_group and ("values" in line or line.strip().startswith('"')):
            line, k = re.subn(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda m: f"{float(m.group(0)) * factor:.6g}", line)
            n += k
        if inside_group and "}" in line:
            inside_group = False
        out.append(line)
    open(path, "w").writelines(out)
    return n


def planted(name, factor, spice_uw, tree):
    """The patched copy on a Liberty with every internal energy times factor; returns its report's path."""
    d = os.path.join(WORK, name)
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    out = os.path.join(d, "power.txt")
    lib = os.path.join(d, "scaled.lib")
    if scaled_liberty(LIB, factor, lib) == 0:
        print(f"{name}: no rise_power/fall_power value in {LIB}", file=sys.stderr)
        return out
    t0 = time.time()
    r = subprocess.run([PY, os.path.join(tree, SCRIPT), "--lib", lib, "--spice-uw", str(spice_uw), "--work", d,
                        "--name", name, "--out", out], capture_output=True, text=True)
    print(f"time {name} run {time.time() - t0:.1f} s (exit {r.returncode})")
    if r.returncode != 0 or "deliberate test bug" not in r.stderr:
        print(f"{name}: " + (r.stdout.strip() or r.stderr.strip())[-300:], file=sys.stderr)
        if os.path.exists(out):
            os.remove(out)
    return out


def edited(src, dst, sta_uw):
    """A copy of report src with sta_uW and ratio set for sta_uw."""
    text = open(src).read()
    spice = float(re.search(r"\bspice_uW=(\S+)", text).group(1))
    text = re.sub(r"\bsta_uW=\S+", f"sta_uW={sta_uw:.3f}", text)
    text = re.sub(r"\bratio=\S+", f"ratio={sta_uw / spice:.4f}", text)
    return damage.write(os.path.dirname(dst), os.path.basename(dst), text)


def main():
    inputs = [os.path.join(ROOT, SCRIPT), LIB, os.path.join(ROOT, "lib", "yarq.v"),
              os.path.join(ROOT, "tests", "cases", "power", "pwr16.v"), os.path.join(ROOT, "flow", "blocks", "comb.sdc")]
    inputs += glob.glob(os.path.join(ROOT, "build", "extract", "*.spice"))
    os.makedirs(WORK, exist_ok=True)
    check_fresh(REPORT, inputs)
    check_ratio(REPORT)
    try:
        row = read_row(REPORT)
    except Unreadable as e:
        row = None
        say(False, "block_power planted cases", f"no make report to start from: {e}")
    outs = {}
    if row is not None:
        try:
            tree = patching.patched_tree(PATCH, os.path.join(WORK, "patched"))
        except patching.PatchError as e:
            tree = None
            say(False, "block_power planted cases", str(e))
        for name, factor in (("block_power_fault_internal_x2", 2.0), ("block_power_fault_internal_x0.5", 0.5)):
            if tree is not None:
                outs[name] = planted(name, factor, row["spice_uW"], tree)
                caught(name, outs[name], f"internal energies x{factor:g}")
        # The band's edges: the same report with STA's total 1 % past and 1 % inside each limit.
        for side, limit in (("hi", BAND[1]), ("lo", BAND[0])):
            step = 1.01 if side == "hi" else 0.99
            out = edited(REPORT, os.path.join(WORK, "edges", f"{side}_out.txt"), limit * row["spice_uW"] * step)
            caught(f"block_power_edge_{side}_out", out, f"sta_uW 1 % past {limit}")
            inn = edited(REPORT, os.path.join(WORK, "edges", f"{side}_in.txt"), limit * row["spice_uW"] / step)
            failed, why, _ = damage.verdict(check_ratio, inn)
            say(not failed, f"block_power_edge_{side}_in", f"sta_uW 1 % inside {limit}: {why}")
    damaged(inputs, outs.get("block_power_fault_internal_x2"))


def damaged(inputs, fault):
    """Damaged-input cases: every check above on removed and garbled copies of its inputs."""
    d = os.path.join(WORK, "damaged")
    shutil.rmtree(d, ignore_errors=True)
    text = open(REPORT).read() if os.path.isfile(REPORT) else ""
    sta = re.search(r"\bsta_uW=(\S+)", text)
    sta = sta.group(1) if sta else "none"
    ratio = re.search(r"\bratio=(\S+)", text)
    ratio = ratio.group(1) if ratio else "none"
    gone = damage.missing(d, "power.txt")

    def x(name, fn, expect):  # fn builds the damaged copy itself, so that a damage that changes nothing fails the case
        damage.expect_fail(name, fn, expect=expect)

    x("input_block_power_report_fresh_removed", lambda: check_fresh(gone, inputs), "missing")
    x("input_block_power_report_fresh_older_than_inputs",
      lambda: check_fresh(damage.older(d, "old/power.txt", text), inputs), "newer")
    x("input_block_power_ratio_removed", lambda: check_ratio(gone), "missing")
    x("input_block_power_ratio_truncated", lambda: check_ratio(damage.write(d, "trunc/power.txt", damage.truncated(text))),
      "0 result lines")
    x("input_block_power_ratio_word_changed",
      lambda: check_ratio(damage.write(d, "word/power.txt", damage.word_changed(text, "sta_uW=", sta, sta + "u"))),
      "does not parse.*sta_uW")
    x("input_block_power_ratio_key_changed",
      lambda: check_ratio(damage.write(d, "key/power.txt", damage.word_changed(text, "spice_uW=", "spice_uW", "spice"))),
      "does not parse.*spice_uW")
    x("input_block_power_ratio_inconsistent",
      lambda: check_ratio(damage.write(d, "ratio/power.txt",
                                       damage.word_changed(text, "ratio=", ratio, f"{float(ratio) * 1.01:.4f}"))),
      "is not sta_uW / spice_uW")
    x("input_block_power_ratio_two_lines",
      lambda: check_ratio(damage.write(d, "two/power.txt", text + text)), "2 result lines")
    x("input_block_power_fault_removed", lambda: caught("block_power_fault_internal_x2", gone, "removed report")
     , "missing")
    ftext = open(fault).read() if fault and os.path.isfile(fault) else ""
    x("input_block_power_fault_truncated",
      lambda: caught("block_power_fault_internal_x2", damage.write(d, "ftrunc/power.txt", damage.truncated(ftext)),
                     "truncated report"), "0 result lines")


if __name__ == "__main__":
    main()
