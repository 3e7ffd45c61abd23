# Open goals

Figures not yet met. `make test` (and so CI) prints this list; no release is cut while it holds a row.
Each row: the goal, where its figure is measured, the issue that owns it.

| goal | where it is measured | owner |
|---|---|---|
| O21AI_X1 no wider than the kit's o21ai_1 (2.88 um against 2.40: one site) | README cell table, width ratio | issue 15 |
| A22OI_X1 no wider than the kit's a22oi_1 (3.84 um against 2.88: two sites; the 3.36 um arrangement stalls block routing) | README cell table, width ratio | issue 15 |
| characterisation CPU per cell and corner at half the base or less, every Liberty number within the regeneration tolerance (`make bench-char`: ratio 1.02) | README, bench-char; docs/characterisation.md, "Profile" | issue 16 |
