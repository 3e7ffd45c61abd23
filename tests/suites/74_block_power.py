#!/usr/bin/env python3
"""Block power two ways (scripts/block_power.py, issue 14). Prints PASS/FAIL lines.

build/reports/blocks/power.txt (make) holds OpenSTA's report_power total with our typical Liberty and
ngspice's mean supply power on the same netlist of extracted cells under the same 200 single-input
toggles (tests/cases/power/pwr16.v, every multi-output cell of the comparator trees).
- block_power_report_fresh: the report exists and is newer than every input.
- block_power_ratio: sta_uW / spice_uW in BAND.
- block_power_fault_internal_x2 / _x0.5: every internal energy of the Liberty doubled / halved must leave
  BAND (a factor of 2; the double count of two-output events this check found moved the ratio by 1.27x).
- block_power_edge_{hi,lo}_{out,in}: STA's total scaled to 1 % past (out) and 1 % inside (in) each band
  limit must fail (pass).
BAND 0.90..1.10 (why, docs/blocks.md): both sides see the same cells, extraction, corner and toggles;
they differ by the Liberty's averaging over side states and its table interpolation, OpenSTA's ramp
model of the slews between cells, and glitches inside a cell that a zero-delay toggle count does not
see. One run of ngspice; the planted cases reuse its number (the simulation reads no Liberty).
"""
import glob
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import yarqkit as yk  # noqa: E402

say = yk.say
PY = os.environ.get("PY", sys.executable)
REPORT = os.path.join(ROOT, "build", "reports", "blocks", "power.txt")
SCRIPT = os.path.join(ROOT, "scripts", "block_power.py")
WORK = os.path.join(ROOT, "build", "test_block_power")
BAND = (0.90, 1.10)


def parse(text):
    for ln in text.splitlines():
        w = ln.split()
        if len(w) > 2:
            return dict(x.split("=", 1) for x in w[1:] if "=" in x)
    return {}


def inside(x):
    return BAND[0] <= x <= BAND[1]


def planted(name, args, want_inside):
    r = subprocess.run([PY, SCRIPT, "--spice-from", REPORT, "--work", WORK, "--name", name] + args,
                       capture_output=True, text=True)
    got = parse(r.stdout)
    if r.returncode != 0 or "ratio" not in got:
        say(False, name, "script failed: " + (r.stdout.strip() or r.stderr.strip())[-300:])
        return
    ratio = float(got["ratio"])
    say(inside(ratio) == want_inside, name, f"ratio {ratio:.4f} ({' '.join(args)}), band {BAND}")


def main():
    inputs = [SCRIPT, os.path.join(ROOT, "lib", "yarq_typ_1p20V_25C.lib"), os.path.join(ROOT, "lib", "yarq.v"),
              os.path.join(ROOT, "tests", "cases", "power", "pwr16.v"), os.path.join(ROOT, "flow", "blocks", "comb.sdc")]
    inputs += glob.glob(os.path.join(ROOT, "build", "extract", "*.spice"))
    if not os.path.exists(REPORT):
        say(False, "block_power_report_fresh", f"{REPORT} missing (make)")
        return
    stale = [p for p in inputs if os.path.getmtime(p) > os.path.getmtime(REPORT)]
    say(not stale, "block_power_report_fresh",
        "newer than the report: " + ", ".join(os.path.relpath(p, ROOT) for p in stale))
    row = parse(open(REPORT).read())
    try:
        ratio = float(row["ratio"])
        say(inside(ratio) and float(row["spice_uW"]) > 0, "block_power_ratio",
            f"STA {row['sta_uW']} uW / ngspice {row['spice_uW']} uW = {ratio:.4f}, band {BAND}")
    except (KeyError, ValueError) as e:
        say(False, "block_power_ratio", f"bad report line: {e}")
        return
    planted("block_power_fault_internal_x2", ["--scale-internal", "2"], False)
    planted("block_power_fault_internal_x0.5", ["--scale-internal", "0.5"], False)
    for side, limit in (("hi", BAND[1]), ("lo", BAND[0])):
        step = 1.01 if side == "hi" else 0.99
        planted(f"block_power_edge_{side}_out", ["--scale-total", f"{limit / ratio * step:.6f}"], False)
        planted(f"block_power_edge_{side}_in", ["--scale-total", f"{limit / ratio / step:.6f}"], True)


if __name__ == "__main__":
    main()
