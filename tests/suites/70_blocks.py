#!/usr/bin/env python3
"""Blocks (issue 7), placed and routed by `make blocks` on our platform. Prints PASS/FAIL lines.

- block_<B>_drc / _lvs: kit run_drc.py --no_density finds 0 items in build/flow/<B>/final.gds; kit LVS
  (deep) matches it against OpenROAD's write_cdl netlist with our cell schematics (cells/*.cdl, written apart from the layout).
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
A check that cannot read its input fails naming the file and what is missing: a report line not of its
block, with a field missing, not a number, or a kit run that did not finish ('drc=failed ... error:');
a bench without exactly one 'checked=<n> mismatches=<m>' line or with checked=0; a DEF without its
COMPONENTS section or ROW lines. Inputs removed or garbled (printed as input_<gate>_<how>, each must fail):
copies in build/test_blocks/input/, judged by the same functions.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "tests", "lib"))
import damage  # noqa: E402
import yarqkit as yk  # noqa: E402

say = yk.say
FLOW = os.path.join(ROOT, "build", "flow")
WORK = os.path.join(ROOT, "build", "test_blocks")
BLOCKS = sorted(os.path.splitext(f)[0] for f in os.listdir(os.path.join(ROOT, "flow", "blocks")) if f.endswith(".mk"))
CASES = os.path.join(ROOT, "tests", "cases", "blocks")



def report_path(block):
    return os.path.join(ROOT, "build", "reports", "blocks", block + ".txt")


def judge_report(block, path):
    """block_<B>_drc and block_<B>_lvs on the report of scripts/check_block.py: one line '<B> drc=0
    lvs=match ...' (a kit run that did not finish writes 'failed' and 'error: <why>')."""
    dn, ln = f"block_{block}_drc", f"block_{block}_lvs"
    if not os.path.exists(path):
        yk.say(False, dn, f"{path}: missing (make blocks)")
        return yk.say(False, ln, f"{path}: missing (make blocks)")
    lines = open(path).read().splitlines()
    if len(lines) != 1 or lines[0].split()[:1] != [block]:
        why = f"{path}: want one line starting '{block}', found {len(lines)}: {' | '.join(lines)[:160]!r}"
        yk.say(False, dn, why)
        return yk.say(False, ln, why)
    line = lines[0]
    f = dict(kv.split("=", 1) for kv in line.split(" error: ", 1)[0].split()[1:] if "=" in kv)
    drc, lvs = f.get("drc"), f.get("lvs")
    yk.say(drc == "0", dn, f"{path}: " + (f"no drc= field: {line}" if drc is None else f"kit DRC items {drc}: {line}"))
    return yk.say(lvs == "match", ln,
                  f"{path}: " + (f"no lvs= field: {line}" if lvs is None else f"kit LVS {lvs}: {line}"))


RESULT = re.compile(r"checked=(\d+) mismatches=(\d+)")


def bench_result(text):
    """(checked, mismatches) of the one result line of a bench's output; raises ValueError otherwise."""
    found = RESULT.findall(text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} 'checked=<n> mismatches=<m>' lines in the bench's output: "
                         + (text.strip()[-160:] or "(empty)"))
    checked, bad = int(found[0][0]), int(found[0][1])
    if checked == 0:
        raise ValueError("checked=0: the bench compared nothing")
    return checked, bad


def judge_equiv(name, rc, text):
    """block_<B>_equiv: the bench ran to its end, compared something and found no mismatch."""
    try:
        checked, bad = bench_result(text)
    except ValueError as e:
        return yk.say(False, name, str(e))
    return yk.say(rc == 0 and bad == 0, name, f"checked {checked}, mismatches {bad}, exit {rc}")


def judge_equiv_fault(name, what, rc, text):
    """block_<B>_equiv_fault: the bench on the damaged copy ran to its result line and found mismatches."""
    try:
        checked, bad = bench_result(text)
    except ValueError as e:
        return yk.say(False, name, f"{what}: {e}")
    return yk.say(bad > 0 and rc != 0, name, f"{what}: checked {checked}, mismatches {bad}, exit {rc}")


def icarus(name, sources, top_define=None):
    """Compiles and runs a bench; returns (exit code, output). A compile error is exit code and message."""
    out = os.path.join(WORK, name + ".vvp")
    cmd = ["iverilog", "-g2005", "-o", out] + ([f"-DDUT={top_define}"] if top_define else []) + sources
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode:
        return r.returncode, "iverilog: " + (r.stderr.strip().splitlines() or ["?"])[0]
    r = subprocess.run(["vvp", "-n", out], capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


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
    """([(name, macro, x, y)], [(x, y, n, step)] rows, dbu) of a DEF; raises ValueError when the file lacks
    its COMPONENTS section, one of its components, its ROW lines, its UNITS line or its END DESIGN line."""
    comps = []
    text = open(path).read()
    sec = re.search(r"^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not sec:
        raise ValueError(f"{path}: no COMPONENTS ... END COMPONENTS section")
    for m in re.finditer(r"-\s+(\S+)\s+(\S+)\s+.*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)", sec.group(2), re.S):
        comps.append((m.group(1), m.group(2), int(m.group(3)), int(m.group(4))))
    if len(comps) != int(sec.group(1)) or not comps:
        raise ValueError(f"{path}: COMPONENTS {sec.group(1)} but {len(comps)} placed components read")
    rows = [(int(m.group(1)), int(m.group(2)), int(m.group(3)), int(m.group(4)))
            for m in re.finditer(r"^ROW \S+ \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+)", text, re.M)]
    if not rows:
        raise ValueError(f"{path}: no ROW lines")
    units = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    if not units:
        raise ValueError(f"{path}: no UNITS DISTANCE MICRONS line")
    if not re.search(r"^END DESIGN\s*$", text, re.M):
        raise ValueError(f"{path}: no END DESIGN line (the file is cut short)")
    return comps, rows, int(units.group(1))


def tap_pitch(block, path):
    """(ok, why): in every row of the DEF, TAPs at most tap_max_pitch_nm apart and the row ends within half."""
    comps, rows, dbu = def_components(path)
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
    return worst <= limit, f"worst {worst / dbu:.2f} um ({where}) vs {limit / dbu:.2f} um over {len(rows)} rows"


def judge_tap_pitch(block, path):
    try:
        ok, why = tap_pitch(block, path)
    except (OSError, ValueError) as e:
        ok, why = False, str(e)
    return yk.say(ok, f"block_{block}_tap_pitch", why)


def judge_uses_every_cell(path):
    try:
        comps, _, _ = def_components(path)
    except (OSError, ValueError) as e:
        return yk.say(False, "block_cells_all_uses_every_cell", str(e))
    missing = sorted(set(yk.cells()) - {m for _, m, _, _ in comps})
    return yk.say(not missing, "block_cells_all_uses_every_cell", "missing: " + ", ".join(missing))


def judge_aoi(path):
    try:
        comps, _, _ = def_components(path)
    except (OSError, ValueError) as e:
        return yk.say(False, "block_alu32_picks_aoi_family", str(e))
    ok, why = aoi_picked([m for _, m, _, _ in comps])
    return yk.say(ok, "block_alu32_picks_aoi_family", why)


def judge_timing(block, path, outs):
    """block_<B>_timing on timing.txt: a typ and a slow line of block with every t_<OUT>_ns, positive, slow
    slower than typ."""
    if not os.path.exists(path):
        return yk.say(False, f"block_{block}_timing", f"{path}: missing")
    rows = {}
    for ln in open(path).read().splitlines():
        w = ln.split()
        if w and w[0] == block:
            kv = dict(x.split("=", 1) for x in w[1:] if "=" in x)
            rows[kv.get("corner")] = kv
    try:
        t = {c: tuple(float(rows[c][f"t_{o}_ns"]) for o in outs) for c in ("typ", "slow")}
        ok = all(v > 0 for c in t for v in t[c]) and all(s > y for s, y in zip(t["slow"], t["typ"]))
        why = f"typ {t['typ']} ns, slow {t['slow']} ns"
    except (KeyError, ValueError) as e:
        ok, why = False, f"no typ/slow line for {block} in {path} with every t_<out>_ns ({type(e).__name__}: {e})"
    return yk.say(ok, f"block_{block}_timing", why)


def aoi_picked(kinds):
    """(every AND-OR-invert cell of issue 15 is among kinds, 'count by type')."""
    n = {k: kinds.count(k) for k in yk.AOI_FAMILY}
    missing = [k for k, v in n.items() if v == 0]
    return not missing, ", ".join(f"{k} {v}" for k, v in n.items()) + (f"; missing {' '.join(missing)}" if missing else "")


def main():
    os.makedirs(WORK, exist_ok=True)
    models = os.path.join(ROOT, "lib", "yarq.v")
    outputs = {}
    for b in BLOCKS:
        judge_report(b, report_path(b))
        net = os.path.join(FLOW, b, "final.v")
        if not os.path.exists(net):  # the gates that read other files still run
            yk.say(False, f"block_{b}_equiv", f"{net} missing")
        elif b.startswith("cmp64"):
            rc, text = icarus(b, [models, net, os.path.join(CASES, "tb_cmp64.v")], top_define=b)
            outputs[b] = (rc, text)
            judge_equiv(f"block_{b}_equiv", rc, text)
            bad = os.path.join(WORK, b + "_swapped.v")
            if swap_ab_at_one_encoder(net, bad):
                rc, text = icarus(b + "_swapped", [models, bad, os.path.join(CASES, "tb_cmp64.v")], top_define=b)
                outputs[b + "_fault"] = (rc, text)
                judge_equiv_fault(f"block_{b}_equiv_fault", "A/B swapped at one encoder", rc, text)
            else:
                yk.say(False, f"block_{b}_equiv_fault", "no CMPENC_X1 / CMPENCN_X1 instance to damage")
        elif b == "alu32":
            ref = os.path.join(WORK, "alu32_ref.v")
            open(ref, "w").write(open(os.path.join(ROOT, "flow", "blocks", "alu32.v")).read()
                                 .replace("module alu32 ", "module alu32_ref "))
            bench = os.path.join(CASES, "tb_alu32.v")
            rc, text = icarus(b, [models, net, ref, bench])
            outputs[b] = (rc, text)
            judge_equiv(f"block_{b}_equiv", rc, text)
            bad = os.path.join(WORK, b + "_rewired.v")
            if rewire_one_pin(net, "A[5]", "A[6]", bad):
                rc, text = icarus(b + "_rewired", [models, bad, ref, bench])
                judge_equiv_fault(f"block_{b}_equiv_fault", "one pin on A[5] moved to A[6]", rc, text)
            else:
                yk.say(False, f"block_{b}_equiv_fault", "no instance pin on A[5] to move")
        elif b == "cells_all":
            ref = os.path.join(WORK, "cells_all_ref.v")
            open(ref, "w").write(open(os.path.join(ROOT, "flow", "blocks", "cells_all.v")).read()
                                 .replace("module cells_all ", "module cells_all_ref "))
            rc, text = icarus(b, [models, net, ref, os.path.join(CASES, "tb_cells_all.v")])
            outputs[b] = (rc, text)
            judge_equiv(f"block_{b}_equiv", rc, text)
        if b == "alu32":
            judge_aoi(os.path.join(FLOW, b, "final.def"))
            # the check fails when ABC leaves one member out: the same list without A22OI_X1
            try:
                comps, _, _ = def_components(os.path.join(FLOW, b, "final.def"))
                ok, why = aoi_picked([m for _, m, _, _ in comps if m != "A22OI_X1"])
            except (OSError, ValueError) as e:
                ok, why = True, str(e)
            yk.say(not ok and "A22OI_X1" in why, f"block_{b}_picks_aoi_family_fault", f"A22OI_X1 removed: {why}")
        if b == "cells_all":
            judge_uses_every_cell(os.path.join(FLOW, b, "final.def"))
        judge_tap_pitch(b, os.path.join(FLOW, b, "final.def"))
        outs = yk.block_outputs(b)  # whose worst arrival timing.txt must give (t_<OUT>_ns)
        if outs:
            judge_timing(b, os.path.join(ROOT, "build", "reports", "blocks", "timing.txt"), outs)
    try:
        input_cases(outputs)
    except Exception as e:  # a damage that could not be made (damage.Unchanged) or a crash: a failure
        yk.say(False, "input cases of the block gates", f"{type(e).__name__}: {e}")


def input_cases(outputs):
    """Every gate on removed and garbled copies of its input (build/test_blocks/input/); each must fail."""
    w = os.path.join(WORK, "input")
    b = "cmp64_tree" if "cmp64_tree" in BLOCKS else BLOCKS[0]

    def text_of(path):
        return open(path).read()

    def case(gate, how, fn, *args, expect):
        damage.expect_fail(f"input_{gate}_{how}", fn, *args, expect=expect)

    rep = report_path(b)
    if os.path.exists(rep):
        t = text_of(rep)
        g = f"block_{b}_report"
        case(g, "removed", judge_report, b, damage.missing(w, b + ".txt"), expect="missing")
        case(g, "truncated", judge_report, b, damage.write(w + "/rep_cut", b + ".txt", t[:len(t) // 3]),
             expect=r"kit DRC items :")
        case(g, "drc_word", judge_report, b, damage.write(w + "/rep_drc", b + ".txt",
             damage.word_changed(t, "drc=", "0", "none")), expect=r"kit DRC items none")
        case(g, "lvs_field_deleted", judge_report, b, damage.write(w + "/rep_lvs", b + ".txt",
             re.sub(r" lvs=\S+", "", t)), expect=r"no lvs= field")
        case(g, "run_failed", judge_report, b, damage.write(w + "/rep_failed", b + ".txt",
             f"{b} drc=failed lvs=match error: kit DRC run build/flow/{b}/drc: no report\n"), expect=r"drc=failed")
    else:
        yk.say(False, f"input cases of block_{b}_report", f"{rep}: missing, nothing to damage")
    if b in outputs:
        rc, t = outputs[b]
        g = f"block_{b}_equiv"
        case(g, "output_empty", judge_equiv, g, rc, "", expect=r"0 'checked")
        case(g, "result_line_deleted", judge_equiv, g, rc, damage.lines_deleted(t, RESULT.pattern),
             expect=r"0 'checked")
        case(g, "result_word", judge_equiv, g, rc, damage.word_changed(t, "checked=", "mismatches=0", "mismatches=none")
             if "mismatches=0" in t else t.replace("checked=", "checked=none", 1), expect=r"0 'checked")
        case(g, "nothing_checked", judge_equiv, g, rc, RESULT.sub("checked=0 mismatches=0", t), expect=r"checked=0")
    else:
        yk.say(False, f"input cases of block_{b}_equiv", "no bench output of the real run to damage")
    if b + "_fault" in outputs:
        rc, t = outputs[b + "_fault"]
        g = f"block_{b}_equiv_fault"
        case(g, "output_truncated", judge_equiv_fault, g, "A/B swapped", rc, damage.lines_deleted(t, RESULT.pattern),
             expect=r"0 'checked")
        case(g, "exit_zero", judge_equiv_fault, g, "A/B swapped", 0, t, expect=r"exit 0")
    dpath = os.path.join(FLOW, b, "final.def")
    if os.path.exists(dpath):
        t = text_of(dpath)
        g = f"block_{b}_tap_pitch"
        case(g, "def_removed", judge_tap_pitch, b, damage.missing(w, "final.def"), expect=r"No such file")
        case(g, "def_truncated", judge_tap_pitch, b, damage.write(w + "/def_cut", "final.def", damage.truncated(t)),
             expect=r"END DESIGN")
        case(g, "rows_deleted", judge_tap_pitch, b, damage.write(w + "/def_rows", "final.def",
             damage.lines_deleted(t, r"^ROW ")), expect=r"no ROW lines")
        case(g, "components_deleted", judge_tap_pitch, b, damage.write(w + "/def_comps", "final.def",
             damage.section_deleted(t, r"^COMPONENTS ", r"^END COMPONENTS")), expect=r"no COMPONENTS")
        case(g, "tap_word", judge_tap_pitch, b, damage.write(w + "/def_tap", "final.def",
             re.sub(r"(\s)TAP(\s+\+ (?:PLACED|FIXED))", r"\1FILL4\2", t, count=3)), expect=r"worst|no TAP")
    else:
        yk.say(False, f"input cases of block_{b}_tap_pitch", f"{dpath}: missing, nothing to damage")
    for blk, judge, gate in (("cells_all", judge_uses_every_cell, "block_cells_all_uses_every_cell"),
                             ("alu32", judge_aoi, "block_alu32_picks_aoi_family")):
        dpath = os.path.join(FLOW, blk, "final.def")
        if blk not in BLOCKS or not os.path.exists(dpath):
            yk.say(False, f"input cases of {gate}", f"{dpath}: missing, nothing to damage")
            continue
        t = text_of(dpath)
        case(gate, "def_removed", judge, damage.missing(w + "/" + blk, "final.def"), expect=r"No such file")
        case(gate, "components_deleted", judge, damage.write(w + f"/{blk}_comps", "final.def",
             damage.section_deleted(t, r"^COMPONENTS ", r"^END COMPONENTS")), expect=r"no COMPONENTS")
        case(gate, "def_truncated", judge, damage.write(w + f"/{blk}_cut", "final.def", damage.truncated(t)),
             expect=r"END DESIGN")
    tp = os.path.join(ROOT, "build", "reports", "blocks", "timing.txt")
    outs = yk.block_outputs(b)
    if os.path.exists(tp) and outs:
        t = text_of(tp)
        g = f"block_{b}_timing"
        case(g, "removed", judge_timing, b, damage.missing(w, "timing.txt"), outs, expect="missing")
        case(g, "line_deleted", judge_timing, b, damage.write(w + "/tim_line", "timing.txt",
             damage.lines_deleted(t, rf"^{b} corner=slow ")), outs, expect=r"no typ/slow line")
        key = f"t_{outs[0]}_ns="
        case(g, "number_word", judge_timing, b, damage.write(w + "/tim_word", "timing.txt",
             re.sub(rf"^({b} corner=typ .*?{key})\S+", r"\1fast", t, count=1, flags=re.M)), outs,
             expect=r"ValueError")
        case(g, "truncated", judge_timing, b, damage.write(w + "/tim_cut", "timing.txt", damage.truncated(t)), outs,
             expect=r"no typ/slow line")
    else:
        yk.say(False, f"input cases of block_{b}_timing", f"{tp} or {b}'s outputs missing, nothing to damage")


if __name__ == "__main__":
    main()
