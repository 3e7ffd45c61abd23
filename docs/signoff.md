# Block sign-off: antenna, top-level labels (gates); density (measured, an open goal)

    make signoff                          # every flow/blocks/<b>.mk; needs build/flow/<b>/final.gds (make blocks)
    /opt/eda/bin/python3 scripts/signoff.py BLOCK            # one block -> build/reports/signoff/BLOCK.txt
    klayout -b -r decks/toplabels.drc -rd input=X.gds -rd report=OUT.lyrdb -rd ports="A[0]:Metal3 VDD:Metal5 ..."
    /opt/eda/bin/python3 tests/suites/75_signoff.py          # PASS/FAIL lines, density as NOTE lines

Per block (scripts/signoff.py): kit `run_drc.py --antenna_only` (the kit's antenna deck), `decks/toplabels.drc`
with the ports of the DEF PINS section, and kit `run_drc.py --density_only --density_thr=2` twice: on the block
as routed and on a filled copy (below). `make signoff` prints the reports and fails on a missing or unparsed
antenna or labels line and while any antenna or label count is not 0; the density lines are printed as NOTE
lines and judge nothing. Kit DRC `--no_density` and LVS stay in scripts/check_block.py.

A kit run that cannot be judged stops scripts/signoff.py with one line naming the run and what is missing,
and no report is written: no .lyrdb, a .lyrdb that does not load or names no rule, no
`Completed running <Antenna|Density> checks.` line in the kit's log, an exit status that disagrees with the
report (run_drc.py exits 1 both for violations and for errors, so exit 0 must come with no item and exit 1
with items), a density layer without its figure, a filler run that exits non-zero, skips a fill step or adds
no fill shape, a label deck without its `TOPLABELS` summary line or with a key missing from it.

toplabels.drc rules (top cell's own shapes/texts only; pin `n/2` and text `n/25` read from ORFS's kit platform
`sg13g2.map`): **port_label** each port has exactly one label with its name on the text purpose of its pin layer;
**label_on_pin** each label lies on (or on the edge of) a pin shape of its layer; **label_no_port** no label
that is not a port or a supply; **supply_label** VDD and VSS labelled. Cases: tests/cases/toplabels/*.txt
(recipes, made into GDS by make_cases.py), a clean and a violating one per rule; planted faults on a copy of
cmp64_tree (A[0] moved 2 um off its pin, B[9] removed) and an antenna fault (400x40 um Metal3 plate on
cells_all's input a, which must be reported under Ant.b_Metal3 and the cumulative rules above it only).
tests/suites/75_signoff.py also gives every check a removed or garbled copy of its input (the report with a
line deleted or a word changed, the kit's .lyrdb truncated or without its rules, its log cut, a wrong exit
status, the density log without a layer, the kit's DRC script, filler or KLayout missing, the DEF without
PINS, a label recipe removed or garbled), each of which must fail.

## Density

The kit's density deck checks global minimums over the whole chip area (Activ 35 %, GatPoly 15 %,
Metal1-5 35 %, TopMetal1/2 25 %; maximums 55-70 %) and 800 um windows (larger than any of our dies, so no
window rule fires). Two runs per block, both in build/reports/signoff/<b>.txt:
- `density`: the routed block (ORFS fill on Metal2-TopMetal2, flow/platform `USE_FILL = 1`), over its die.
- `density_filled`: the block as a chip would run the kit's filler. A copy of final.gds gets an EdgeSeal
  ring (39/0) drawn around the die, whose hole is the only place the kit's fill scripts fill, and a
  prBoundary (189/0) at the die, which the density deck takes as the chip area; then
  `klayout -n sg13g2 -zz -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/scripts/filler.py -rd output_file=...`
  (Activ/GatPoly, Metal1-5 and TopMetal1/2 fill, as the script's docstring runs it), then the density deck on
  the filled copy. The seal ring's own structure is not drawn (it would add its metal to a die this small).

Global density in % after the kit's filler (build/reports/signoff/<b>.txt, `density_filled`; the routed
block in brackets); **bold** is below the kit's minimum. Run: a fresh clone of a10532f, `.ci/run` (make
test) on eight cores; the same figures as the working-tree run they were first read from:

| block | fill shapes | Activ (35) | GatPoly (15) | M1 (35) | M2 (35) | M3 (35) | M4 (35) | M5 (35) | TM1 (25) | TM2 (25) |
|---|---|---|---|---|---|---|---|---|---|---|
| cmp64_tree | 511 | **19.31** (17.91) | **8.13** (7.29) | **19.70** (16.30) | **13.79** (10.24) | **11.96** (9.38) | **26.09** (22.20) | 35.91 (**30.89**) | 33.89 (33.89) | 38.41 (33.89) |
| cmp64_mod | 436 | **19.65** (18.29) | **8.23** (7.40) | **19.94** (16.60) | **13.30** (10.58) | **12.38** (10.58) | **25.16** (21.19) | 36.48 (**32.45**) | 33.22 (33.22) | 37.65 (33.22) |
| alu32 | 644 | **21.37** (20.37) | **8.64** (8.03) | **20.01** (17.73) | **15.70** (13.52) | **15.97** (13.51) | **26.97** (24.12) | 37.47 (**34.66**) | 37.51 (37.51) | 40.52 (37.51) |
| cells_all | 361 | **14.87** (8.29) | **7.28** (3.30) | **16.24** (9.90) | **18.58** (10.39) | **19.15** (11.47) | **25.79** (18.26) | **33.33** (25.49) | **22.14** (22.14) | 30.05 (25.31) |

Kit density items after fill: AFil.g, GFil.g, M1.j-M4.j on the cmp64 blocks and alu32 (M5.j as well before
fill), and AFil.g, GFil.g, M1.j-M5.j, TM1.c on cells_all.

**Why no block meets them, and why density is not a gate.** The rows are full: cells, TAP and FILL cells
cover every site, and the kit's Activ fill square (3.4 x 3.4 um, 1.1 um from GatPoly and Cont, 1.0 um from
any NWell edge, 0.42 um from Activ) does not fit in a 3.36 um row, so the filler places Activ and GatPoly
fill only in the margin between the core and the die edge (8 squares each on cmp64_tree). Metal1 inside the
rows is the cells' own; Metal1-5 fill keeps 0.42 um from every drawn shape and fill of its layer. On these
dies (full rows, a narrow margin) no block reaches the minimums of Activ, GatPoly and Metal1-4 after the
filler (nor cells_all those of Metal5 and TopMetal1). A chip meets global minimums over its whole area, with
fill around its blocks; a block made larger only to hold fill would be a weaker design. So the density
figures are printed as NOTE lines (tests/suites/75_signoff.py, `make signoff`) and the goal stands in
docs/open-goals.md until a chip-level arrangement (the blocks placed with the seal ring and fill around
them) is part of the flow.

## Times (`taskset -c 6`, one core, machine shared with other work)

scripts/signoff.py per block, CPU: cmp64_tree 33.6 s, cmp64_mod 42.7 s, alu32 53.0 s, cells_all 36.7 s; of
which the kit's filler 6.9-12.7 s and the density deck on the filled copy 6.1-10.0 s a block (about 65 s for the
four blocks together, measured on separate runs of the two steps). tests/suites/75_signoff.py: 58-75 s CPU over
four runs (65 s before the removed and garbled inputs were added): reports reused; 10 label cases, 3 label runs
on cmp64_tree copies, one antenna run; the 33 removed or garbled inputs are judged on copies of the reports and
logs, and the only tools they start are the ones that must fail (the kit's DRC script and the filler missing).
