# Open goals

Figures not yet met. `make test` (and so CI) prints this list; no release is cut while it holds a row.
Each row: the goal, where its figure is measured, the issue that owns it.

| goal | where it is measured | owner |
|---|---|---|
| cmp64_tree and cmp64_mod core area <= 0.90x the same RTL on the kit's cells (typ) | docs/blocks-kit.md, core um2 ratio | issue 14 |
| cmp64_tree and cmp64_mod power <= 1.00x the kit's at the stated activity (typ) | docs/blocks-kit.md, power ratio | issue 14 |
| cmp64_tree and cmp64_mod t_A_LT_B and t_A_EQU_B <= 0.85x the kit's (typ) | docs/blocks-kit.md, delay ratios | issue 14 |
