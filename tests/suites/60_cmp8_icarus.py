#!/usr/bin/env python3
"""8-bit G/EQ tree comparator (tests/cases/cmp8/cmp8.v) built from our cells' Verilog models (lib/yarq.v),
run by Icarus over all 65536 (A, B) cases against the behavioural reference in tests/cases/cmp8/tb_cmp8.v:
- lib/yarq.v holds CMPENC_X1, CMPMRG_X1 and NOR2_X1 (a missing file or module is a FAIL naming it);
- the netlist passes: the run's record (build/cmp8/cmp8.out: its exit status and the simulator's output)
  has exactly one 'CMP8 checked=65536 mismatches=0' line, a 'CMP8 PASS' line and exit status 0;
- planted fault: a copy of the netlist with A and B swapped at one CMPENC_X1 instance fails (all cases
  run, mismatches counted and printed as CMP8 MISMATCH lines, non-zero exit status);
- removed and garbled inputs (tests/lib/damage.py), each of which must fail: the models (removed, a module
  deleted, truncated, a word changed), the netlist removed, Icarus missing, the run's record (removed,
  truncated, a word of the result line changed, the case count changed, the exit status changed), the
  planted fault's record (removed, its MISMATCH lines deleted, a word of its result line changed)."""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "scripts"))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "lib"))
import damage  # noqa: E402
import yarqkit as yk  # noqa: E402
from yarqkit import say  # noqa: E402

CASE = os.path.join(yk.ROOT, "tests", "cases", "cmp8")
NETLIST = os.path.join(CASE, "cmp8.v")
TB = os.path.join(CASE, "tb_cmp8.v")
MODELS = os.path.join(yk.ROOT, "lib", "yarq.v")
WORK = os.path.join(yk.BUILD, "cmp8")
DAMAGE = os.path.join(WORK, "damage")
CELLS = ["CMPENC_X1", "CMPMRG_X1", "NOR2_X1"]
CASES = 65536
FAULT_INST = "enc3"
RESULT = re.compile(r"^CMP8 checked=(\d+) mismatches=(\d+)$", re.M)


def simulate(models, netlist, tag, iverilog="iverilog"):
    """Compile and run; writes the run's record WORK/<tag>.out ('exit N' then the simulator's output) and
    returns its path. Raises RuntimeError naming the run when Icarus cannot run or the compile fails."""
    os.makedirs(WORK, exist_ok=True)
    sim = os.path.join(WORK, tag + ".vvp")
    if os.path.exists(sim):
        os.remove(sim)
    try:
        c = subprocess.run([iverilog, "-g2012", "-gspecify", "-o", sim, models, netlist, TB],
                           capture_output=True, text=True)
        if c.returncode != 0:
            raise RuntimeError(f"cmp8 {tag}: iverilog exit {c.returncode}: {(c.stderr or c.stdout).strip()[-300:]}")
        r = subprocess.run(["vvp", "-n", sim], capture_output=True, text=True)
    except OSError as e:
        raise RuntimeError(f"cmp8 {tag}: Icarus cannot run: {e}")
    record = os.path.join(WORK, tag + ".out")
    with open(record, "w") as f:
        f.write(f"exit {r.returncode}\n{r.stdout}{r.stderr}")
    return record


def read_record(path):
    """(exit status, checked, mismatches, output) of a run's record; raises RuntimeError when it is missing,
    has no exit status, or not exactly one result line."""
    if not os.path.exists(path):
        raise RuntimeError(f"{path}: missing")
    text = open(path).read()
    m = re.match(r"exit (-?\d+)\n", text)
    if not m:
        raise RuntimeError(f"{path}: no exit status line")
    res = RESULT.findall(text)
    if len(res) != 1:
        raise RuntimeError(f"{path}: {len(res)} 'CMP8 checked=N mismatches=M' lines, want 1: {text.strip()[-300:]}")
    return int(m.group(1)), int(res[0][0]), int(res[0][1]), text


def judge_pass(path):
    """The netlist's run: every case checked, no mismatch, a PASS line, exit status 0."""
    name = f"cmp8 Icarus: all {CASES} (A, B) cases match A<B, A==B, A>B"
    try:
        rc, checked, bad, text = read_record(path)
    except RuntimeError as e:
        return say(False, name, str(e))
    ok = rc == 0 and checked == CASES and bad == 0 and re.search(r"^CMP8 PASS$", text, re.M) is not None
    return say(ok, f"{name} (checked {checked}, mismatches {bad})" if ok else name,
               f"exit {rc}, checked {checked}, mismatches {bad}, PASS line {'present' if 'CMP8 PASS' in text else 'missing'}")


def judge_fault(path):
    """The planted fault's run: every case checked, mismatches counted and named, non-zero exit status."""
    name = f"cmp8 planted fault: A and B swapped at CMPENC_X1 {FAULT_INST} fails"
    try:
        rc, checked, bad, text = read_record(path)
    except RuntimeError as e:
        return say(False, name, str(e))
    named = len(re.findall(r"^CMP8 MISMATCH A=\d+ B=\d+", text, re.M))
    ok = rc != 0 and checked == CASES and bad > 0 and named > 0
    return say(ok, f"{name} ({bad} mismatches, {named} named, exit {rc})" if ok else name,
               f"fault not caught: exit {rc}, checked {checked}, mismatches {bad}, {named} MISMATCH lines")


def swapped_copy(out):
    """The netlist with A and B exchanged at CMPENC_X1 instance FAULT_INST."""
    text = open(NETLIST).read()
    pat = re.compile(rf"(CMPENC_X1\s+{FAULT_INST}\s*\(\s*\.A\()([^)]*)(\)\s*,\s*\.B\()([^)]*)(\))")
    m = pat.search(text)
    if not m:
        return None
    new = text[:m.start()] + m.group(1) + m.group(4) + m.group(3) + m.group(2) + m.group(5) + text[m.end():]
    with open(out, "w") as f:
        f.write(new)
    return out


def models_ok(models):
    rel = os.path.relpath(models, yk.ROOT)
    if not os.path.exists(models):
        return say(False, "cmp8 cell models", f"{rel} missing (the views flow writes it)")
    text = open(models).read()
    missing = [c for c in CELLS if not re.search(rf"\bmodule\s+{c}\b", text)]
    return say(not missing, "cmp8 cell models in " + rel, f"no module {', '.join(missing)}")


def run(models, netlist=NETLIST, tag="cmp8", iverilog="iverilog"):
    """The models' check and the netlist's run; returns the record's path (None when it did not run)."""
    if not models_ok(models):
        return None
    try:
        record = simulate(models, netlist, tag, iverilog)
    except RuntimeError as e:
        say(False, "cmp8 Icarus run", str(e))
        return None
    judge_pass(record)
    return record


def fault(models):
    fpath = swapped_copy(os.path.join(WORK, "cmp8_swapped.v"))
    if not fpath:
        say(False, "cmp8 planted fault", f"no CMPENC_X1 {FAULT_INST} (.A(..), .B(..)) in {NETLIST}")
        return
    try:
        judge_fault(simulate(models, fpath, "cmp8_swapped"))
    except RuntimeError as e:
        say(False, "cmp8 planted fault", str(e))


def damaged_inputs(record):
    ef = damage.expect_fail
    w = lambda tag, t: damage.write(DAMAGE, tag, t)  # noqa: E731
    text = open(MODELS).read() if os.path.exists(MODELS) else None
    if text is None:
        say(False, "input cases on the models", f"{MODELS}: missing")
    else:
        ef("input_cmp8_models_removed", run, damage.missing(DAMAGE, "yarq.v"), expect="missing")
        ef("input_cmp8_models_module_deleted", run,
           w("module_deleted.v", damage.section_deleted(text, r"^module CMPMRG_X1\b", r"^endmodule")),
           expect="no module CMPMRG_X1")
        ef("input_cmp8_models_truncated", run, w("truncated.v", damage.truncated(text)),
           expect="no module .*NOR2_X1|iverilog exit")
        ef("input_cmp8_models_word_changed", run,
           w("word_changed.v", damage.word_changed(text, r"^module CMPENC_X1\b", "module", "modul")),
           expect="no module CMPENC_X1|iverilog exit")
    ef("input_cmp8_netlist_removed", run, MODELS, damage.missing(DAMAGE, "cmp8.v"), "damaged_netlist",
       expect="iverilog exit")
    ef("input_cmp8_icarus_missing", run, MODELS, NETLIST, "damaged_tool", damage.missing(DAMAGE, "iverilog"),
       expect="Icarus cannot run")
    if record is None or not os.path.exists(record):
        say(False, "input cases on the run's record", "the netlist's run wrote no record")
        return
    rec = open(record).read()
    ef("input_cmp8_record_removed", judge_pass, damage.missing(DAMAGE, "cmp8.out"), expect="missing")
    ef("input_cmp8_record_truncated", judge_pass, w("truncated.out", damage.truncated(rec)), expect="PASS line missing")
    ef("input_cmp8_result_word_changed", judge_pass,
       w("result_word.out", damage.word_changed(rec, "^CMP8 checked=", "mismatches=0", "mismatch=0")),
       expect="0 'CMP8 checked=N mismatches=M' lines")
    ef("input_cmp8_result_count_changed", judge_pass,
       w("result_count.out", damage.word_changed(rec, "^CMP8 checked=", f"checked={CASES}", f"checked={CASES - 1}")),
       expect=f"checked {CASES - 1}")
    ef("input_cmp8_pass_line_deleted", judge_pass, w("no_pass.out", damage.lines_deleted(rec, "^CMP8 PASS$")),
       expect="PASS line missing")
    ef("input_cmp8_exit_changed", judge_pass, w("exit.out", damage.word_changed(rec, "^exit ", "0", "1")),
       expect="exit 1")
    frec = os.path.join(WORK, "cmp8_swapped.out")
    if not os.path.exists(frec):
        say(False, "input cases on the planted fault's record", f"{frec}: missing (the fault did not run)")
        return
    ftext = open(frec).read()
    ef("input_cmp8_fault_record_removed", judge_fault, damage.missing(DAMAGE, "cmp8_swapped.out"), expect="missing")
    ef("input_cmp8_fault_mismatch_lines_deleted", judge_fault,
       w("fault_unnamed.out", damage.lines_deleted(ftext, "^CMP8 MISMATCH ")), expect="0 MISMATCH lines")
    ef("input_cmp8_fault_result_word_changed", judge_fault,
       w("fault_word.out", damage.word_changed(ftext, "^CMP8 checked=", f"checked={CASES}", f"checkd={CASES}")),
       expect="0 'CMP8 checked=N mismatches=M' lines")


if __name__ == "__main__":
    record = run(MODELS)
    if os.path.exists(MODELS):
        fault(MODELS)
    damaged_inputs(record)
