# Open goals

Figures not yet met. `make test` (and so CI) prints this list; no release is cut while it holds a row.
Each row: the goal, where its figure is measured, the issue that owns it.

| goal | where it is measured | owner |
|---|---|---|
| O21AI_X1 no wider than the kit's o21ai_1 (2.88 um against 2.40: one site) | README cell table, width ratio | issue 15 |
| A22OI_X1 no wider than the kit's a22oi_1 (3.84 um against 2.88: two sites; the 3.36 um arrangement stalls block routing) | README cell table, width ratio | issue 15 |
| characterisation CPU per cell and corner at half the base or less, every Liberty number within the regeneration tolerance (`make bench-char`: ratio 1.02) | README, bench-char; docs/characterisation.md, "Profile" | issue 16 |
| the kit's density rules met by each routed block after the kit's filler (filler.py inside an EdgeSeal ring at the die; global minimums Activ 35 %, GatPoly 15 %, Metal1-5 35 %, TopMetal1/2 25 %). Measured, Activ / GatPoly / M1 / M2 / M3 / M4 %: cmp64_tree 19.31 / 8.13 / 19.70 / 13.79 / 11.96 / 26.09; cmp64_mod 19.65 / 8.23 / 19.94 / 13.30 / 12.38 / 25.16; alu32 21.37 / 8.64 / 20.01 / 15.70 / 15.97 / 26.97; cells_all 14.87 / 7.28 / 16.24 / 18.58 / 19.15 / 25.79, plus Metal5 33.33 and TopMetal1 22.14. The rows are full and the filler's 3.4 um Activ square does not fit a 3.36 um row, so fill lands only in the die margin; the rules are whole-chip minimums and need a chip-level arrangement. Not a gate: tests/suites/75_signoff.py prints the figures as NOTE lines | build/reports/signoff/BLOCK.txt (`density_filled`; fresh clone of a10532f, `.ci/run`), docs/signoff.md, "Density" | issue 7 |
