#!/usr/bin/env python3
"""8-bit G/EQ tree comparator (tests/cases/cmp8/cmp8.v) built from our cells' Verilog models (lib/yarq.v),
run by Icarus over all 65536 (A, B) cases against the behavioural reference in tests/cases/cmp8/tb_cmp8.v:
- lib/yarq.v holds CMPENC_X1, CMPMRG_X1 and NOR2_X1 (a missing file or module is a FAIL naming it);
- the netlist passes: 65536 cases checked, 0 mismatches, exit status 0;
- planted fault: a copy of the netlist with A and B swapped at one CMPENC_X1 instance fails (mismatches
  counted, non-zero exit status)."""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "scripts"))
import yarqkit as yk  # noqa: E402
from yarqkit import say  # noqa: E402

CASE = os.path.join(yk.ROOT, "tests", "cases", "cmp8")
NETLIST = os.path.join(CASE, "cmp8.v")
TB = os.path.join(CASE, "tb_cmp8.v")
MODELS = os.path.join(yk.ROOT, "lib", "yarq.v")
WORK = os.path.join(yk.BUILD, "cmp8")
CELLS = ["CMPENC_X1", "CMPMRG_X1", "NOR2_X1"]
FAULT_INST = "enc3"


def simulate(models, netlist, tag):
    """Compile and run; -> (exit status, checked, mismatches, output tail)."""
    os.makedirs(WORK, exist_ok=True)
    sim = os.path.join(WORK, tag + ".vvp")
    if os.path.exists(sim):
        os.remove(sim)
    c = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", sim, models, netlist, TB],
                       capture_output=True, text=True)
    if c.returncode != 0:
        return c.returncode, None, None, "iverilog: " + (c.stderr or c.stdout).strip()[-400:]
    r = subprocess.run(["vvp", "-n", sim], capture_output=True, text=True)
    out = r.stdout + r.stderr
    m = re.search(r"CMP8 checked=(\d+) mismatches=(\d+)", out)
    checked, bad = (int(m.group(1)), int(m.group(2))) if m else (None, None)
    return r.returncode, checked, bad, out.strip()[-400:]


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


def run(models):
    if not os.path.exists(models):
        say(False, "cmp8 cell models", f"{os.path.relpath(models, yk.ROOT)} missing (the views flow writes it)")
        return
    text = open(models).read()
    missing = [c for c in CELLS if not re.search(rf"\bmodule\s+{c}\b", text)]
    if not say(not missing, "cmp8 cell models in " + os.path.relpath(models, yk.ROOT),
               f"no module {', '.join(missing)}"):
        return
    rc, checked, bad, tail = simulate(models, NETLIST, "cmp8")
    say(rc == 0 and checked == 65536 and bad == 0,
        f"cmp8 Icarus: all 65536 (A, B) cases match A<B, A==B, A>B (checked {checked}, mismatches {bad})",
        f"exit {rc}: {tail}")
    fault = swapped_copy(os.path.join(WORK, "cmp8_swapped.v"))
    if not fault:
        say(False, "cmp8 planted fault", f"no CMPENC_X1 {FAULT_INST} (.A(..), .B(..)) in {NETLIST}")
        return
    rc, checked, bad, tail = simulate(models, fault, "cmp8_swapped")
    say(rc != 0 and checked == 65536 and bad is not None and bad > 0,
        f"cmp8 planted fault: A and B swapped at CMPENC_X1 {FAULT_INST} fails ({bad} mismatches, exit {rc})",
        f"fault not caught: exit {rc}, checked {checked}, mismatches {bad}: {tail}")


if __name__ == "__main__":
    run(MODELS)
