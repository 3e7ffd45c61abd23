#!/usr/bin/env python3
"""ngspice on the extracted critical paths of the routed blocks (issue 7; alu32 since issue 15). Prints PASS/FAIL lines.

build/reports/blocks/spice.txt (make, scripts/block_spice.py) holds one line per block and output with
the OpenRCX + OpenSTA arrival of the worst path (sta_ns) and the ngspice 50-50 % delay through the same
start port with a sensitising vector pair (spice_ns, the worse of output rise and fall). Every line must
parse: block, output, then every key of KEYS with a number (start, port and deck with a word); a line
that does not, or a report without lines, fails every check that reads it, naming the line.

- block_spice_report_fresh: the report exists and is newer than every input (routed odbs, extracted cells,
  typ Liberty, char/bench.py, the script).
- block_spice_<B>_sta_matches_timing: its sta_ns equal t_<OUT>_ns of timing.txt (typ) to 1 ps, for each of the
  block's outputs (YARQ_OUTPUTS of its flow/blocks/<B>.mk: the comparators' A_LT_B and A_EQU_B, alu32's Y and CO).
- block_spice_<B>_<OUT>: spice_ns / sta_ns in BAND, and each output edge's ngspice delay against the
  STA arrival of exactly that transition (sta_rise_ns / sta_fall_ns) in BAND too.
- block_spice_<B>_deck_size: the deck holds at most DEVICES_MAX transistors (a count, not a time);
  block_spice_deck_size_limits: DEVICES_MAX passes, DEVICES_MAX + 1 and an empty deck fail.
- block_spice_fault_cap_x10: a copy of scripts/block_spice.py with tests/patches/pt_block_spice_path_cap.patch
  (the SPEF capacitances of the cmp64_tree A_LT_B path net with the largest capacitance x10 in the deck,
  STA kept on the real SPEF), run on cmp64_tree --only A_LT_B into this suite's work folder: its report
  must parse and the block_spice_<B>_<OUT> check on it must fail on the band.
- input_block_spice_*: each check above run on a removed or garbled copy of its input (the report, timing.txt,
  the fault run's report) must fail (tests/lib/damage.py).

BAND 0.90..1.10 (why, docs/blocks.md): the Liberty was characterised from the same Magic-extracted cells
with the same ngspice, models, corner and tolerances, so STA and ngspice differ only by (a) table
interpolation (our points sit in the tables' first slew and load interval, a few % a stage on a convex
curve), (b) STA's ramp model of slews against the real gate waveforms between stages (the Liberty's
inputs were linear ramps), (c) OpenSTA's reduced wire model and grounded coupling caps against the full
RC network with real coupling, (d) the worst choice over non-unate arcs (XNOR) in STA against one vector,
(e) ngspice's step control (about 2 % between trtol 0.05 and 7, measured once on the tree). The path repeats one
cell (CMPMRG_X1) up to six times, so per-stage errors add rather than average: 10 % either way.
The planted fault (one net of ~4 fF to ~39 fF) moved the ratio from 0.971 to 1.300 when last run: outside.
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
REPORT = os.path.join(ROOT, "build", "reports", "blocks", "spice.txt")
TIMING = os.path.join(ROOT, "build", "reports", "blocks", "timing.txt")
SCRIPT = os.path.join("scripts", "block_spice.py")
WORK = os.path.join(ROOT, "build", "test_block_spice")
PATCH = "pt_block_spice_path_cap.patch"
FAULT = ("cmp64_tree", "A_LT_B")
BLOCKS = sorted(b for b in (os.path.splitext(f)[0] for f in os.listdir(os.path.join(ROOT, "flow", "blocks"))
                            if f.endswith(".mk")) if yk.block_outputs(b))
BAND = (0.90, 1.10)
DEVICES_MAX = 6000
WORDS = ("start", "port", "deck")
NUMBERS = ("sta_ns", "spice_ns", "ratio", "spice_rise_ns", "spice_fall_ns", "sta_rise_ns", "sta_fall_ns",
           "path_nets", "devices", "sim_s", "runtime_s")
NUM = re.compile(r"-?\d+(\.\d+)?([eE][-+]?\d+)?$")


class Unreadable(Exception):
    """An input that is missing, empty or holds a line that does not parse."""


def read_rows(path):
    """{(block, output): {key: value}} of a block_spice report; every line must hold a block, an output
    and every key of WORDS and NUMBERS (numbers as numbers). Raises Unreadable naming the file and line."""
    if not os.path.isfile(path):
        raise Unreadable(f"{path} missing (make writes it: scripts/block_spice.py)")
    rows = {}
    for k, ln in enumerate(open(path).read().splitlines(), 1):
        w = ln.split()
        kv = dict(x.split("=", 1) for x in w[2:] if "=" in x)
        bad = [x for x in w[2:] if "=" not in x] + [key for key in WORDS + NUMBERS if key not in kv]
        bad += [f"{key}={kv[key]}" for key in NUMBERS if key in kv and not NUM.match(kv[key])]
        if len(w) < 3 or bad:
            raise Unreadable(f"{path} line {k} does not parse ({', '.join(bad) or 'too short'}): {ln[:120]}")
        rows[(w[0], w[1])] = kv
    if not rows:
        raise Unreadable(f"{path} holds no result line")
    return rows


def read_timing(path):
    """{block: {key: value}} of timing.txt's typ lines; raises Unreadable when missing or without one."""
    if not os.path.isfile(path):
        raise Unreadable(f"{path} missing (make writes it: scripts/block_timing.py)")
    timing = {}
    for ln in open(path).read().splitlines():
        w = ln.split()
        kv = dict(x.split("=", 1) for x in w[1:] if "=" in x)
        if kv.get("corner") == "typ":
            timing[w[0]] = kv
    if not timing:
        raise Unreadable(f"{path} holds no typ line")
    return timing


def read_row(path, b, o):
    """The {key: value} of block b's output o in the report; Unreadable when it has no such line."""
    r = read_rows(path).get((b, o))
    if r is None:
        raise Unreadable(f"no {b} {o} line in {path}")
    return r


def deck_size_ok(n):
    return 0 < n <= DEVICES_MAX


def inside(x):
    return BAND[0] <= x <= BAND[1]


def check_fresh(report, inputs):
    why = yk.stale_inputs(report, inputs)
    return say(not why, "block_spice_report_fresh", why)


def check_sta(b, report, timing):
    name = f"block_spice_{b}_sta_matches_timing"
    try:
        rows, tim = read_rows(report), read_timing(timing)
        diffs = []
        for o in yk.block_outputs(b):
            if (b, o) not in rows:
                return say(False, name, f"no {b} {o} line in {report}")
            want = tim.get(b, {}).get("t_%s_ns" % o)
            if want is None or not NUM.match(want):
                return say(False, name, f"no number t_{o}_ns for {b} at typ in {timing} ({want})")
            diffs.append(abs(float(rows[(b, o)]["sta_ns"]) - float(want)))
    except Unreadable as e:
        return say(False, name, str(e))
    return say(max(diffs) <= 0.0015, name, f"differences {diffs} ns")


def check_row(b, o, report):
    name = f"block_spice_{b}_{o}"
    try:
        r = read_row(report, b, o)
    except Unreadable as e:
        return say(False, name, str(e))
    sta, sp = float(r["sta_ns"]), float(r["spice_ns"])
    rs, fs = float(r["sta_rise_ns"]), float(r["sta_fall_ns"])
    if min(sta, sp, rs, fs) <= 0 or int(float(r["devices"])) <= 0:
        return say(False, name, f"a delay or the device count is not positive: {r}")
    er, ef = float(r["spice_rise_ns"]) / rs, float(r["spice_fall_ns"]) / fs
    ok = inside(sp / sta) and inside(er) and inside(ef)
    return say(ok, name, f"spice {sp} / STA {sta} ns = {sp / sta:.3f}, rise {er:.3f}, fall {ef:.3f}, "
                         f"{'inside' if ok else 'outside'} the band {BAND}")


def check_deck_size(b, report):
    name = f"block_spice_{b}_deck_size"
    try:
        r = read_row(report, b, yk.block_outputs(b)[0])
    except Unreadable as e:
        return say(False, name, str(e))
    n = int(float(r["devices"]))
    return say(deck_size_ok(n), name, f"{n} transistors in the deck, limit {DEVICES_MAX} ({r['runtime_s']} s)")


def check_fault(report, base):
    """The patched run's report parses and check_row fails on it for the band (the fault's kind)."""
    name = "block_spice_fault_cap_x10"
    b, o = FAULT
    try:
        r = read_row(report, b, o)
    except Unreadable as e:
        return say(False, name, str(e))
    failed, why, _ = damage.verdict(check_row, b, o, report)
    caught = failed and "outside the band" in why
    return say(caught, name, f"spice {r['spice_ns']} ns (unfaulted {base}) / STA {r['sta_ns']} ns: "
                             + (why if failed else "passed the band"))


def run_fault():
    """The patched copy of block_spice.py on cmp64_tree --only A_LT_B, outputs in WORK; returns its report."""
    out = os.path.join(WORK, "fault_spice.txt")
    if os.path.exists(out):
        os.remove(out)
    try:
        tree = patching.patched_tree(PATCH, WORK)
    except patching.PatchError as e:
        print(f"block_spice fault run: {e}", file=sys.stderr)
        return out
    t0 = time.time()
    r = subprocess.run([PY, os.path.join(tree, SCRIPT), FAULT[0], "--only", FAULT[1], "--work", os.path.join(WORK, "run"),
                        "--out", out], capture_output=True, text=True)
    print(f"time block_spice fault run {time.time() - t0:.1f} s (exit {r.returncode})")
    if r.returncode != 0 or "deliberate test bug" not in r.stderr:
        print("block_spice fault run: " + (r.stderr.strip() or r.stdout.strip())[-300:], file=sys.stderr)
    if r.returncode != 0 and os.path.exists(out):
        os.remove(out)
    return out


def damaged(real):
    """Damaged-input cases: every check above on removed and garbled copies of its inputs."""
    d = os.path.join(WORK, "damaged")
    shutil.rmtree(d, ignore_errors=True)
    text = open(real["report"]).read() if os.path.isfile(real["report"]) else ""
    tim = open(TIMING).read() if os.path.isfile(TIMING) else ""
    b, o = FAULT
    line = next((ln for ln in text.splitlines() if ln.startswith(f"{b} {o} ")), "")
    spice = re.search(r"\bspice_ns=(\S+)", line)
    spice = spice.group(1) if spice else "none"
    gone = damage.missing(d, "spice.txt")
    fault = real["fault"]
    ftext = open(fault).read() if os.path.isfile(fault) else ""

    def x(name, fn, expect):  # fn builds the damaged copy itself, so that a damage that changes nothing fails the case
        damage.expect_fail(name, fn, expect=expect)

    x("input_block_spice_report_fresh_removed", lambda: check_fresh(gone, real["inputs"]), "missing")
    x("input_block_spice_report_fresh_older_than_inputs",
      lambda: check_fresh(damage.older(d, "old/spice.txt", text), real["inputs"]), "newer")
    x("input_block_spice_sta_matches_timing_report_removed", lambda: check_sta(b, gone, TIMING), "missing")
    x("input_block_spice_sta_matches_timing_timing_removed",
      lambda: check_sta(b, REPORT, damage.missing(d, "timing.txt")), "missing")
    x("input_block_spice_sta_matches_timing_timing_word_changed",
      lambda: check_sta(b, REPORT, damage.write(d, "word/timing.txt",
                                                damage.word_changed(tim, rf"^{b}\b.*corner=typ", "typ", "tpy"))),
      f"no number t_\\w+_ns for {b}|no typ line")
    x("input_block_spice_sta_matches_timing_report_line_deleted",
      lambda: check_sta(b, damage.write(d, "del/spice.txt", damage.lines_deleted(text, rf"^{b} {o} ")), TIMING),
      f"no {b} {o} line")
    x("input_block_spice_row_removed", lambda: check_row(b, o, gone), "missing")
    x("input_block_spice_row_truncated",
      lambda: check_row(b, o, damage.write(d, "trunc/spice.txt", damage.truncated(text))), f"no {b} {o} line")
    x("input_block_spice_row_word_changed",
      lambda: check_row(b, o, damage.write(d, "word/spice.txt", damage.word_changed(
          text, rf"^{b} {o} ", spice, spice.replace(".", ",")))), "does not parse.*spice_ns")
    x("input_block_spice_row_empty", lambda: check_row(b, o, damage.write(d, "empty/spice.txt", "")),
      "no result line")
    x("input_block_spice_deck_size_removed", lambda: check_deck_size(b, gone), "missing")
    x("input_block_spice_deck_size_key_changed",
      lambda: check_deck_size(b, damage.write(d, "nodev/spice.txt", damage.word_changed(
          text, rf"^{b} ", "devices", "transistors"))), "does not parse.*devices")
    x("input_block_spice_fault_cap_x10_removed", lambda: check_fault(gone, spice), "missing")
    x("input_block_spice_fault_cap_x10_truncated",
      lambda: check_fault(damage.write(d, "ftrunc/spice.txt", damage.truncated(ftext)), spice), "no result line")
    # The fault check on the unfaulted report: the band holds there, so no fault is caught.
    x("input_block_spice_fault_cap_x10_unfaulted", lambda: check_fault(REPORT, spice), "passed the band")


def main():
    say(deck_size_ok(DEVICES_MAX) and not deck_size_ok(DEVICES_MAX + 1) and not deck_size_ok(0),
        "block_spice_deck_size_limits", f"{DEVICES_MAX} passes, {DEVICES_MAX + 1} and 0 fail")
    inputs = [os.path.join(ROOT, SCRIPT), os.path.join(ROOT, "char", "bench.py"),
              os.path.join(ROOT, "lib", "yarq_typ_1p20V_25C.lib")]
    inputs += [os.path.join(ROOT, "build", "flow", b, "final.odb") for b in BLOCKS]
    inputs += glob.glob(os.path.join(ROOT, "build", "extract", "*.spice"))
    check_fresh(REPORT, inputs)
    for b in BLOCKS:
        check_sta(b, REPORT, TIMING)
        for o in yk.block_outputs(b):
            check_row(b, o, REPORT)
    # The decks' size is held by count (transistors in each block's deck); their time is reported, not judged.
    for b in BLOCKS:
        check_deck_size(b, REPORT)
    # Planted fault: one path net's SPEF capacitance x10 (a patched copy) must move ngspice out of the band.
    os.makedirs(WORK, exist_ok=True)
    fault = run_fault()
    try:
        base = read_rows(REPORT).get(FAULT, {}).get("spice_ns", "?")
    except Unreadable:
        base = "?"
    check_fault(fault, base)
    damaged({"report": REPORT, "inputs": inputs, "fault": fault})


if __name__ == "__main__":
    main()
