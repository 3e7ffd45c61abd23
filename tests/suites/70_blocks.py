#!/usr/bin/env python3
"""Blocks (issue 7), placed and routed by `make blocks` on our platform. Prints PASS/FAIL lines.

- block_<B>_drc / _lvs: kit run_drc.py --no_density finds 0 items in build/flow/<B>/final.gds; kit LVS
  (deep) matches it against OpenROAD's write_cdl netlist with our hand-written cell schematics.
- block_<B>_equiv: Icarus runs the routed netlist (final.v on lib/yarq.v models) against the behavioural
  reference (cmp64: directed + 20000 random pairs; alu32: 5400 operands; cells_all: all 256 inputs against its RTL).
- block_<B>_equiv_fault: the same bench on a copy with A and B swapped at one encoder (CMPENC_X1 or
  CMPENCN_X1) must fail; for alu32 (5400 directed and random operands against its RTL) a copy with one
  instance pin moved from A[5] to A[6].
- block_cells_all_uses_every_cell: every cell of cells/*.stick is an instance of the routed cells_all.
- block_alu32_picks_aoi_family: ABC chose every AND-OR-invert cell of issue 15 (yk.AOI_FAMILY) in the
  routed alu32, counted by type; the same count with A22OI_X1 taken out must fail.
- block_<B>_tap_pitch: in every row, TAPs at most tap_max_pitch_nm apart and the row ends within half.
- block_<B>_timing: OpenRCX + OpenSTA (build/reports/blocks/timing.txt) gives t_A_LT_B and t_A_EQU_B
  (alu32: t_Y and t_CO) at typ and slow, positive, and slow slower than typ.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import yarqkit as yk  # noqa: E402

say = yk.say
FLOW = os.path.join(ROOT, "build", "flow")
WORK = os.path.join(ROOT, "build", "test_blocks")
BLOCKS = sorted(os.path.splitext(f)[0] for f in os.listdir(os.path.join(ROOT, "flow", "blocks")) if f.endswith(".mk"))
CASES = os.path.join(ROOT, "tests", "cases", "blocks")



def report(block):
    p = os.path.join(ROOT, "build", "reports", "blocks", block + ".txt")
    if not os.path.exists(p):
        return None
    return dict(kv.split("=", 1) for kv in open(p).read().split() if "=" in kv)


def icarus(name, sources, top_define=None):
    out = os.path.join(WORK, name + ".vvp")
    cmd = ["iverilog", "-g2005", "-o", out] + ([f"-DDUT={top_define}"] if top_define else []) + sources
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode:
        return False, "iverilog: " + (r.stderr.strip().splitlines() or ["?"])[0]
    r = subprocess.run(["vvp", "-n", out], capture_output=True, text=True)
    text = r.stdout + r.stderr
    m = re.search(r"checked=(\d+) mismatches=(\d+)", text)
    if not m:
        return False, "no result line: " + text.strip()[-200:]
    return r.returncode == 0 and m.group(2) == "0", f"checked {m.group(1)}, mismatches {m.group(2)}"


def swap_ab_at_one_encoder(netlist, out):
    """Copy of a routed netlist with .A and .B swapped at the first encoder (CMPENC_X1 / CMPENCN_X1)."""
    text = open(netlist).read()
    m = re.search(r"CMPENCN?_X1\s+\S+\s*\((.*?)\);", text, re.S)
    if not m:
        return False
    body = m.group(1)
    swapped = re.sub(r"\.A\(", ".TMP(", body)
    swapped = re.sub(r"\.B\(", ".A(", swapped)
    swapped = swapped.replace(".TMP(", ".B(")
    open(out, "w").write(text[:m.start(1)] + swapped + text[m.end(1):])
    return swapped != body


def rewire_one_pin(netlist, net, other, out):
    """Copy of a routed netlist with the first instance pin on NET moved to OTHER (both input ports)."""
    text = open(netlist).read()
    m = re.search(r"\.\w+\(\s*" + re.escape(net) + r"\s*\)", text)
    if not m:
        return False
    open(out, "w").write(text[:m.start()] + m.group(0).replace(net, other) + text[m.end():])
    return True


def def_components(path):
    comps = []
    text = open(path).read()
    sec = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M)
    for m in re.finditer(r"-\s+(\S+)\s+(\S+)\s+.*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)", sec.group(1), re.S):
        comps.append((m.group(1), m.group(2), int(m.group(3)), int(m.group(4))))
    rows = [(int(m.group(1)), int(m.group(2)), int(m.group(3)), int(m.group(4)))
            for m in re.finditer(r"^ROW \S+ \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+)", text, re.M)]
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    return comps, rows, dbu


def tap_pitch(block):
    comps, rows, dbu = def_components(os.path.join(FLOW, block, "final.def"))
    t = yk.tech()
    limit = t["tap_max_pitch_nm"] * dbu // 1000
    tap_w = 960 * dbu // 1000
    worst, where = 0, ""
    for x0, y0, n, step in rows:
        x1 = x0 + n * step
        taps = sorted(x for _, m, x, y in comps if m == "TAP" and y == y0)
        if not taps:
            return False, f"row at y={y0 / dbu} has no TAP"
        gaps = [b - a for a, b in zip(taps, taps[1:])] + [2 * (taps[0] - x0), 2 * (x1 - taps[-1] - tap_w)]
        if max(gaps) > worst:
            worst, where = max(gaps), f"row y={y0 / dbu}"
    return worst <= limit, f"worst {worst / dbu:.2f} um ({where}) vs {limit / dbu:.2f} um"


def aoi_picked(kinds):
    """(every AND-OR-invert cell of issue 15 is among kinds, 'count by type')."""
    n = {k: kinds.count(k) for k in yk.AOI_FAMILY}
    missing = [k for k, v in n.items() if v == 0]
    return not missing, ", ".join(f"{k} {v}" for k, v in n.items()) + (f"; missing {' '.join(missing)}" if missing else "")


def main():
    os.makedirs(WORK, exist_ok=True)
    models = os.path.join(ROOT, "lib", "yarq.v")
    for b in BLOCKS:
        r = report(b)
        if r is None:
            say(False, f"block_{b}_drc", "no build/reports/blocks report (make blocks)")
            continue
        say(r.get("drc") == "0", f"block_{b}_drc", f"kit DRC items {r.get('drc')} ({r.get('drc_s')} s)")
        say(r.get("lvs") == "match", f"block_{b}_lvs", f"kit LVS {r.get('lvs')}")
        net = os.path.join(FLOW, b, "final.v")
        if not os.path.exists(net):
            say(False, f"block_{b}_equiv", f"{net} missing")
            continue
        if b.startswith("cmp64"):
            ok, why = icarus(b, [models, net, os.path.join(CASES, "tb_cmp64.v")], top_define=b)
            say(ok, f"block_{b}_equiv", why)
            bad = os.path.join(WORK, b + "_swapped.v")
            if swap_ab_at_one_encoder(net, bad):
                ok, why = icarus(b + "_swapped", [models, bad, os.path.join(CASES, "tb_cmp64.v")], top_define=b)
                say(not ok and "mismatches" in why and "mismatches 0" not in why, f"block_{b}_equiv_fault", f"A/B swapped at one encoder: {why}")
            else:
                say(False, f"block_{b}_equiv_fault", "no CMPENC_X1 / CMPENCN_X1 instance to damage")
        elif b == "alu32":
            ref = os.path.join(WORK, "alu32_ref.v")
            open(ref, "w").write(open(os.path.join(ROOT, "flow", "blocks", "alu32.v")).read()
                                 .replace("module alu32 ", "module alu32_ref "))
            bench = os.path.join(CASES, "tb_alu32.v")
            ok, why = icarus(b, [models, net, ref, bench])
            say(ok, f"block_{b}_equiv", why)
            bad = os.path.join(WORK, b + "_rewired.v")
            if rewire_one_pin(net, "A[5]", "A[6]", bad):
                ok, why = icarus(b + "_rewired", [models, bad, ref, bench])
                say(not ok and "mismatches" in why and "mismatches 0" not in why, f"block_{b}_equiv_fault",
                    f"one pin on A[5] moved to A[6]: {why}")
            else:
                say(False, f"block_{b}_equiv_fault", "no instance pin on A[5] to move")
            comps, _, _ = def_components(os.path.join(FLOW, b, "final.def"))
            kinds = [m for _, m, _, _ in comps]
            ok, why = aoi_picked(kinds)
            say(ok, f"block_{b}_picks_aoi_family", why)
            # the check fails when ABC leaves one member out: the same list without A22OI_X1
            ok, why = aoi_picked([m for m in kinds if m != "A22OI_X1"])
            say(not ok and "A22OI_X1" in why, f"block_{b}_picks_aoi_family_fault", f"A22OI_X1 removed: {why}")
        elif b == "cells_all":
            ref = os.path.join(WORK, "cells_all_ref.v")
            open(ref, "w").write(open(os.path.join(ROOT, "flow", "blocks", "cells_all.v")).read()
                                 .replace("module cells_all ", "module cells_all_ref "))
            ok, why = icarus(b, [models, net, ref, os.path.join(CASES, "tb_cells_all.v")])
            say(ok, f"block_{b}_equiv", why)
            comps, _, _ = def_components(os.path.join(FLOW, b, "final.def"))
            used = {m for _, m, _, _ in comps}
            missing = sorted(set(yk.cells()) - used)
            say(not missing, "block_cells_all_uses_every_cell", "missing: " + ", ".join(missing))
        ok, why = tap_pitch(b)
        say(ok, f"block_{b}_tap_pitch", why)
        outs = yk.block_outputs(b)  # whose worst arrival timing.txt must give (t_<OUT>_ns)
        if outs:
            tp = os.path.join(ROOT, "build", "reports", "blocks", "timing.txt")
            rows = {}
            for ln in (open(tp).read().splitlines() if os.path.exists(tp) else []):
                w = ln.split()
                if w and w[0] == b:
                    kv = dict(x.split("=", 1) for x in w[1:])
                    rows[kv["corner"]] = kv
            try:
                t = {c: tuple(float(rows[c][f"t_{o}_ns"]) for o in outs) for c in ("typ", "slow")}
                ok = all(v > 0 for c in t for v in t[c]) and all(s > y for s, y in zip(t["slow"], t["typ"]))
                why = f"typ {t['typ']} ns, slow {t['slow']} ns"
            except (KeyError, ValueError) as e:
                ok, why = False, f"no typ/slow line for {b} in {tp} ({e})"
            say(ok, f"block_{b}_timing", why)


if __name__ == "__main__":
    main()
