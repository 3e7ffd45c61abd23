# Block sign-off (issue 7): density, antenna, top-level labels

    make signoff                          # every flow/blocks/<b>.mk; needs build/flow/<b>/final.gds (make blocks)
    /opt/eda/bin/python3 scripts/signoff.py BLOCK            # one block -> build/reports/signoff/BLOCK.txt
    klayout -b -r decks/toplabels.drc -rd input=X.gds -rd report=OUT.lyrdb -rd ports="A[0]:Metal3 VDD:Metal5 ..."
    /opt/eda/bin/python3 tests/suites/75_signoff.py          # PASS/FAIL lines

Per block (scripts/signoff.py): kit `run_drc.py --density_only --density_thr=2`, kit `run_drc.py --antenna_only`
(the kit's antenna deck), `decks/toplabels.drc` with the ports of the DEF PINS section. `make signoff` prints the
reports and fails while any count is not 0. Kit DRC `--no_density` and LVS stay in scripts/check_block.py.

toplabels.drc rules (top cell's own shapes/texts only; pin `n/2` and text `n/25` read from ORFS's kit platform
`sg13g2.map`): **port_label** each port has exactly one label with its name on the text purpose of its pin layer;
**label_on_pin** each label lies on (or on the edge of) a pin shape of its layer; **label_no_port** no label
that is not a port or a supply; **supply_label** VDD and VSS labelled. Cases: tests/cases/toplabels/*.txt
(recipes, made into GDS by make_cases.py), a clean and a violating one per rule; planted faults on a copy of
cmp64_tree (A[0] moved 2 um off its pin, B[9] removed) and an antenna fault (400x40 um Metal3 plate on cells_all's input a).

## Results (flow with `USE_FILL = 1`, kit platform fill.json; check_block.py still DRC 0, LVS match on all three)

| block | die um | density items (rules) | antenna | labels (ports) |
|---|---|---|---|---|
| cmp64_tree | 92.8 x 92.8 | 7 (AFil.g GFil.g M1.j..M5.j) | 0 | 0 (133) |
| cmp64_mod | 94.2 x 94.2 | 7 (AFil.g GFil.g M1.j..M5.j) | 0 | 0 (133) |
| cells_all | 67.2 x 47.0 | 8 (same + TM1.c) | 0 | 0 (34) |

Global densities in % (min: Activ 35, GatPoly 15, Metal1-5 35, TopMetal1/2 25); before fill in brackets:

| block | Activ | GatPoly | M1 | M2 | M3 | M4 | M5 | TM1 | TM2 |
|---|---|---|---|---|---|---|---|---|---|
| cmp64_tree | 20.6 | 7.7 | 16.8 | 9.3 (8.6) | 10.1 (6.3) | 22.4 (3.2) | 32.0 (7.8) | 34.8 (0) | 34.8 (0) |
| cmp64_mod | 20.4 | 7.7 | 16.6 | 10.1 (8.6) | 10.7 (6.3) | 22.3 (2.9) | 31.1 (7.7) | 37.2 (0) | 33.8 (0) |
| cells_all | 5.0 | 1.8 | 8.2 | 13.6 (2.8) | 16.5 (3.2) | 24.1 (1.9) | 25.5 (5.6) | 22.1 (0) | 25.3 (0) |

**Density stays open.** Fill fixed TopMetal1/2 on the cmp64 blocks. The rest fails because
these are the kit's *global* (whole-chip) rules, divided here by the block's die area:
- Activ/GatPoly: ORFS fills metals only (fill.json has Metal1..TopMetal2; the flow logs `Skipping layer GatPoly`).
  The kit's Activ/GatPoly filler (`tech/scripts/filler.py`, `sg13g2_filler_ActGatP.lym`) fills inside the EdgeSeal
  (seal ring) only: on a block it adds nothing (tried on a copy of cmp64_tree: densities unchanged). It is a chip step.
- Metal1: zero fill shapes fit (`FIN-0004 Total fills: 0`): rows are fully covered by cells and fillers, and a 2x5 um
  fill needs 1.0 um to any non-fill shape. The cells' own Metal1 is about 17 % of the cmp64 dies.
- Metal2-5: fill.json's 5x2 / 2x5 um shapes, 1.2 um apart and 1.0 um from every route, reach at most ~50 % in
  empty area and nothing near routing; 9-32 % is what fits. cells_all's die is too small for TopMetal1 at 25 %.
No 800 um window rule fires (the dies are smaller than one window). Passing needs chip-level fill (seal ring +
kit filler) or a finer FILL_CONFIG in flow/platform — neither is in this change.

## Times (`taskset -c 0,1`, machine shared with other flows)

`make signoff`, all three blocks (make -j2): 31-39 s. Per block: density 4.5-8.5 s, antenna 7.3-10.7 s, labels
2.5-3.9 s (mostly KLayout start-up). tests/suites/75_signoff.py: 69 s (reports reused; 10 cases, 3 label runs on
cmp64_tree copies, one antenna run). Flow with fill: cmp64_tree 97 s, cmp64_mod 102 s, cells_all 76 s (NUM_CORES=2).
