#!/usr/bin/env python3
"""The block goals of issue 14, held once met (docs/open-goals.md lists those not met). Prints PASS/FAIL.

For cmp64_tree and cmp64_mod at typ, ours (build/reports/blocks/timing.txt, `make`) over the kit's
(flow/kit/blocks_kit.txt, `make kit-blocks`), as docs/blocks-kit.md writes them (scripts/figures.py):
core area <= 0.90, power <= 1.00, t_A_LT_B and t_A_EQU_B <= 0.85.
- block_goal_<block>_<quantity>: the ratio within its limit.
- block_goal_gate_<quantity>_{past,inside}: the gate itself on a ratio 0.1 % past the limit (must fail)
  and 0.1 % inside it (must pass).
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import figures  # noqa: E402
import yarqkit as yk  # noqa: E402

say = yk.say
BLOCKS = ("cmp64_tree", "cmp64_mod")
# quantity: (report key, largest ratio ours / kit)
GOALS = {"core_area": ("area_um2", 0.90), "power": ("power_uW", 1.00),
         "t_A_LT_B": ("t_A_LT_B_ns", 0.85), "t_A_EQU_B": ("t_A_EQU_B_ns", 0.85)}


def meets(ratio, limit):
    return 0 < ratio <= limit


def main():
    S = figures.Sources()
    for q, (key, limit) in GOALS.items():
        ok_past = not meets(limit * 1.001, limit)
        ok_inside = meets(limit * 0.999, limit)
        say(ok_past, f"block_goal_gate_{q}_past", f"{limit * 1.001:.4f} accepted against {limit}")
        say(ok_inside, f"block_goal_gate_{q}_inside", f"{limit * 0.999:.4f} refused against {limit}")
        for b in BLOCKS:
            name = f"block_goal_{b}_{q}"
            try:
                ours, kit = float(S.timing(b, "typ", key)), float(S.kit(b, "typ", key))
            except (figures.SourceError, ValueError) as e:
                say(False, name, str(e))
                continue
            r = ours / kit
            say(meets(r, limit), name, f"{ours} / {kit} = {r:.4f}, goal <= {limit}")


if __name__ == "__main__":
    main()
