#!/usr/bin/env python3
"""The block goals, held once met (docs/open-goals.md lists those not met). Prints PASS/FAIL.

For cmp64_tree and cmp64_mod at typ, ours (build/reports/blocks/timing.txt, `make`) over the kit's
(flow/kit/blocks_kit.txt, `make kit-blocks`), as docs/blocks-kit.md writes them (scripts/figures.py):
core area <= 0.90, power <= 1.00, t_A_LT_B and t_A_EQU_B <= 0.85.
- block_goal_<block>_<quantity>: the ratio within its limit. A report that is missing, has no line or two
  lines for the block at typ, lacks the quantity's key, or gives a value that is not a positive number
  fails the goal with one line naming the report and what is missing.
- block_goal_gate_<quantity>_{past,inside}: the gate itself on a ratio 0.1 % past the limit (must fail)
  and 0.1 % inside it (must pass).
- removed and garbled inputs (tests/lib/damage.py), each of which must fail: either report removed,
  truncated, a block's lines deleted, a key or a value changed.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "tests", "lib"))
import damage  # noqa: E402
import figures  # noqa: E402
import yarqkit as yk  # noqa: E402

say = yk.say
BLOCKS = ("cmp64_tree", "cmp64_mod")
CORNER = "typ"
# quantity: (report key, largest ratio ours / kit)
GOALS = {"core_area": ("area_um2", 0.90), "power": ("power_uW", 1.00),
         "t_A_LT_B": ("t_A_LT_B_ns", 0.85), "t_A_EQU_B": ("t_A_EQU_B_ns", 0.85)}
TIMING = os.path.join(ROOT, figures.TIMING)
KIT = os.path.join(ROOT, figures.KIT_REPORT)
WORK = os.path.join(ROOT, "build", "block_goals")


def meets(ratio, limit):
    return 0 < ratio <= limit


def figure(path, name, key, what):
    """The positive number under key on the one line of report path for name at CORNER (figures.kv_lines
    reads it as scripts/figures.py does); raises figures.SourceError naming the report and what is wrong."""
    rows = [kv for n, kv, _ in figures.kv_lines(path, what) if n == name and kv.get("corner") == CORNER]
    rel = os.path.relpath(path, ROOT)
    if len(rows) != 1:
        raise figures.SourceError(f"{rel}: {len(rows)} lines for {name} corner={CORNER}, want 1")
    if key not in rows[0]:
        raise figures.SourceError(f"{rel}: no {key} for {name} corner={CORNER}")
    try:
        v = float(rows[0][key])
    except ValueError:
        raise figures.SourceError(f"{rel}: {key}={rows[0][key]} for {name} is not a number")
    if not v > 0:
        raise figures.SourceError(f"{rel}: {key}={rows[0][key]} for {name} is not positive")
    return v


def judge(timing, kit):
    """block_goal_<block>_<quantity> for every block and quantity, from the two reports."""
    for q, (key, limit) in GOALS.items():
        for b in BLOCKS:
            name = f"block_goal_{b}_{q}"
            try:
                ours = figure(timing, b, key, "make")
                theirs = figure(kit, b + "-kit", key, "make kit-blocks")
            except figures.SourceError as e:
                say(False, name, str(e))
                continue
            r = ours / theirs
            say(meets(r, limit), name, f"{ours} / {theirs} = {r:.4f}, goal <= {limit}")


def gate_checks():
    for q, (key, limit) in GOALS.items():
        say(not meets(limit * 1.001, limit), f"block_goal_gate_{q}_past", f"{limit * 1.001:.4f} accepted against {limit}")
        say(meets(limit * 0.999, limit), f"block_goal_gate_{q}_inside", f"{limit * 0.999:.4f} refused against {limit}")


def token(text, line_start, key):
    """The key=value word of the first line of text starting with line_start."""
    line = next(ln for ln in text.splitlines() if ln.startswith(line_start))
    return next(x for x in line.split() if x.startswith(key + "="))


def damaged_inputs():
    ef = damage.expect_fail
    for tag, path in (("timing", TIMING), ("kit", KIT)):
        if not os.path.exists(path):
            say(False, f"input cases on {tag}", f"{path}: missing")
            return
    t, k = open(TIMING).read(), open(KIT).read()
    w = lambda name, text: damage.write(WORK, name, text)  # noqa: E731
    ef("input_block_goals_timing_removed", judge, damage.missing(WORK, "timing.txt"), KIT, expect="timing.txt missing")
    ef("input_block_goals_kit_removed", judge, TIMING, damage.missing(WORK, "blocks_kit.txt"), expect="blocks_kit.txt missing")
    ef("input_block_goals_timing_truncated", judge, w("timing_truncated.txt", damage.truncated(t)), KIT,
       expect="0 lines for cmp64_tree")
    ef("input_block_goals_kit_block_deleted", judge, TIMING, w("kit_deleted.txt", damage.lines_deleted(k, "^cmp64_mod-kit ")),
       expect="0 lines for cmp64_mod-kit")
    ef("input_block_goals_timing_key_changed", judge,
       w("timing_key.txt", damage.word_changed(t, r"^cmp64_tree corner=typ ", "corner=typ", "corner=tpy")), KIT,
       expect="0 lines for cmp64_tree corner=typ")
    v = token(t, "cmp64_mod corner=typ ", "t_A_LT_B_ns")
    ef("input_block_goals_timing_value_changed", judge,
       w("timing_value.txt", damage.word_changed(t, r"^cmp64_mod corner=typ ", v, "t_A_LT_B_ns=0.9.1")), KIT,
       expect="t_A_LT_B_ns=0.9.1 for cmp64_mod is not a number")
    ef("input_block_goals_kit_key_changed", judge, TIMING,
       w("kit_key.txt", damage.word_changed(k, r"^cmp64_tree-kit corner=typ ",
                                            token(k, "cmp64_tree-kit corner=typ ", "power_uW"), "power=0")),
       expect="no power_uW for cmp64_tree-kit")
    ef("input_block_goals_kit_value_zero", judge, TIMING,
       w("kit_zero.txt", damage.word_changed(k, r"^cmp64_tree-kit corner=typ ",
                                             token(k, "cmp64_tree-kit corner=typ ", "area_um2"), "area_um2=0")),
       expect="area_um2=0 for cmp64_tree-kit is not positive")
    ef("input_block_goals_timing_line_twice", judge,
       w("timing_twice.txt", t + next(ln for ln in t.splitlines(keepends=True) if ln.startswith("cmp64_tree corner=typ "))),
       KIT, expect="2 lines for cmp64_tree")


if __name__ == "__main__":
    gate_checks()
    judge(TIMING, KIT)
    damaged_inputs()
