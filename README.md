# Yarq

Yarq is two things that prove each other, for the IHP SG13G2 open kit (`$PDK_ROOT/ihp-sg13g2`):

1. **Rule and QA decks** in KLayout's DRC script language that go beyond the kit's run scripts
   (`decks/`: QA v1 rails, pin grid, wells, taps, labels, grid; QA v2 LEF-vs-GDS and Liberty-vs-Verilog;
   top-level labels of routed blocks).
2. **A dense comparator-cell library we generate ourselves**: a C++17 generator (`gen/`: symbolic stick
   recipes, an A* router on poly/Metal1/Metal2 tracks, our own GDSII writer) on our own 3.36 um site,
   with hand-written schematics, and views (LEF, Liberty from our ngspice runs, Verilog, CDL).

## Two commands
```
make        # builds the generator, generates every cell, runs the kit's DRC/LVS and our decks,
            # characterises, writes the views, places and routes the blocks and signs them off
make test   # all of the above, then every test; ends with 'N passed, N failed'
```
Both run as many jobs as `nproc` gives (the cores this process may use; `JOBS=N` overrides), each
ngspice run single-threaded; long steps print `k/N cells` (or chunks) progress lines.
CI runs `.ci/run`: it installs what `make test` uses on every run (apt-get: build tools, z3, klayout,
iverilog; pip: the Python modules), stops with one line naming any EDA tool, the kit or
OpenROAD-flow-scripts that the image lacks, then runs `make test`.
They need only the tools on this machine kind (KLayout 0.30, the kit, Magic 8.3, ngspice 45, Icarus,
OpenSTA, cmake/g++ 12); apt and pip give the rest. Parasitics come from Magic 8.3 rather than
klayout-pex (named in the request, installable from PyPI) because Magic is on the machine, works offline
and names the extracted nets by our labels (docs/characterisation.md).
`make test` runs the four block flows (OpenROAD-flow-scripts from `$FLOW_HOME`) and every check, but
simulates for the Liberty only the cell-corners whose inputs changed: characterisation is keyed by its
inputs (docs/characterisation.md, "Keyed characterisation"). Every cell group of
`lib/yarq_<corner>.lib` records the digests of what its numbers are made from (extracted netlist, pins
and functions, area, corner, kit model files, `.spiceinit` and OSDI files, the ngspice version, every
setting of `char/settings.py`, the characteriser's source files) and of its own text; `make` re-runs
exactly the cell-corners whose key is missing or differs and keeps the committed groups of the rest byte
for byte (`python3 char/keys.py dry-run` lists them and why). CI still rebuilds, re-extracts and re-keys
every cell at every corner and fails on any stale or edited group, re-simulates every arc at three table
points per corner with the independent bench and one arc a cell at typ against its table.
**When a full run is due**: a change of the characteriser's source, of any setting, of a kit model file,
`.spiceinit` or ngspice changes every key, so `make` then re-characterises everything (the same as
`make recharacterise`, which re-runs every cell-corner from nothing). On a fresh clone of 2b4e257 with an
empty HOME, `make recharacterise` (generator, cells, extraction, three corners, functional checks, views)
took **14 min 44 s on eight cores** (nothing else running; characterisation 261 + 259 + 272 s) and
**59 min 24 s on two** (`taskset -c 4,5`, beside the two CI runs below; 1180 + 1076 + 1100 s); both wrote
files byte for byte equal to the committed ones (`scripts/lib_regen.py lib build/views`: 46 813 numbers a
corner, largest deviation 0.000 %). Commit the new files with `make lib`; CI then finds every key current.
A landing whose Liberty is stale still fails CI, after CI has re-characterised what is stale (a full run
costs about the base CI time below). Last full run: the characteriser of 38e6ffa (stricter ngspice error
check: every key changed), `taskset -c 4-7 make recharacterise YARQ_JOBS=4` in a working tree with other
jobs on the machine, **29 min 27 s** (typ 775 s, slow 508 s, fast 480 s); every number equal to the
committed one (46 813 a corner, largest deviation 0.000 %), only the key comments changed.
**CI time.** `.ci/run` on fresh clones with an empty HOME, each pinned to two cores of this 8-core machine
and run side by side with the base commit of this change (7dc7564, which characterised every cell-corner on
every run). Pair 2, the fairer one (each run had one or two 2-core neighbours throughout): fe4db77 (the
keys, the functional check with a 1 ns largest step, suites launched longest first) on `taskset -c 2,3`
**49 min 52 s** (792 passed, 0 failed; suites 709 s) against 7dc7564 on `taskset -c 4,5` **96 min 16 s**
(767 passed, 0 failed): **ratio 0.518**. Pair 1: 2b4e257 (the keys alone) on `taskset -c 2,3` **67 min 0 s**
(790 passed, 0 failed) against 7dc7564 on `taskset -c 0,1` **116 min 43 s**, ratio 0.574, with the 2-core
`make recharacterise` above beside both; the base also had heavier neighbours after the new run ended, so
this ratio flatters. The base's last run alone on two cores (1fdde9e) took 55 min 21 s. The last 2-core
run, f8622c5 (every gate with its removed and garbled inputs), alone on `taskset -c 0,1`: **53 min 39 s**
(1282 passed, 0 failed; suites 977 s, the longest 55_verify 765 s); on eight cores a fresh clone of
a10532f took 16 min 39 s (1280 passed, 0 failed; suites 294 s).
`make bench-char` runs the characteriser of commit 8554d7e (the one before issue 16's work, checked out
with `git worktree`) and the current one side by side on INV_X1, NAND2_X1, XOR2_X1, CMPMRG_X1 and AND8_X1
at typ, and prints their CPU ratio and every Liberty number of the two compared at the regeneration
tolerance. Last run (one ngspice each, two cores): CPU 343.6 s base, 335.5 s current, ratio 1.02; every
number equal but leakage (within 0.113 %, now from a DC operating point). Where the CPU goes:
docs/characterisation.md, "Profile".

## Template (docs/template.md, numbers from tech/yarq.tech)
Site `yarq8t`: **3.36 um high** (8 Metal1 tracks on 0.42; 0.889 x the kit's 3.78), **0.48 um wide**;
Metal1 rails **0.28 um**; pins on Metal1 track crossings (0.42 horizontal x 0.48 vertical);
NWell/pSD from edge to edge, lower edge at 1.47 um; tapless cells with a `TAP` cell at most **36 um** apart.
Every offset abutment relies on (wells, implants, rails, poly/metal/active margins to each edge) and the
kit rule it protects is in docs/template.md, and QA deck v1 holds every cell to it (`edge_margin_*`).

**Abutment, proven (docs/abutment.md)**: `make` builds an all-pairs array - every ordered pair of cells
(TAP, FILL, TIE and logic) side by side in every orientation pair a placer makes (R0/MY in a normal row,
MX/R180 in a flipped row), and every pair across both shared rails at every site offset where their
boundaries overlap - and the kit's full DRC (`--no_density`) must report 0 on it; the kit's LVS matches two
rows holding every cell in all four orientations; planted faults (an implant edge pulled in, a poly bar
that is clean alone but fails across the rail) must fail.

## Cells (area and typical delay vs the kit's nearest cell; docs/compare.md)
<!-- area-table: made by scripts/area_table.py, checked by tests -->
| cell | W um | H um | area um2 | kit cell | kit W x H | kit area | area ratio | width ratio | delay ps ours / kit (ratio) |
|---|---|---|---|---|---|---|---|---|---|
| A21OI_X1 | 2.40 | 3.36 | 8.064 | sg13g2_a21oi_1 | 2.40 x 3.78 | 9.072 | 0.8889 | 1.000 | 287.0 / 289.0 (0.9932) |
| A21OI_X2 | 3.84 | 3.36 | 12.902 | sg13g2_a21oi_2 | 3.84 x 3.78 | 14.515 | 0.8889 | 1.000 | 186.8 / 186.6 (1.001) |
| A21O_X1 | 3.36 | 3.36 | 11.29 | sg13g2_a21o_1 | 3.36 x 3.78 | 12.701 | 0.8889 | 1.000 | 233.8 / 244.6 (0.9560) |
| A221OI_X1 | 3.84 | 3.36 | 12.902 | sg13g2_a221oi_1 | 3.84 x 3.78 | 14.515 | 0.8889 | 1.000 | 372.6 / 382.7 (0.9736) |
| A22OI_X1 | 3.84 | 3.36 | 12.902 | sg13g2_a22oi_1 | 2.88 x 3.78 | 10.886 | 1.185 | 1.333 | 297.4 / 304.0 (0.9782) |
| AND2_X1 | 2.88 | 3.36 | 9.677 | sg13g2_and2_1 | 2.40 x 3.78 | 9.072 | 1.067 | 1.200 | 206.2 / 215.9 (0.9550) |
| AND3_X1 | 3.36 | 3.36 | 11.29 | sg13g2_and3_1 | 3.36 x 3.78 | 12.701 | 0.8889 | 1.000 | 234.4 / 233.9 (1.002) |
| AND4_X1 | 4.80 | 3.36 | 16.128 | sg13g2_and4_1 | 3.84 x 3.78 | 14.515 | 1.111 | 1.250 | 278.3 / 253.2 (1.099) |
| AND5_X1 | 6.24 | 3.36 | 20.966 | - | - | - | - | - | - |
| AND8_X1 | 14.88 | 3.36 | 49.997 | - | - | - | - | - | - |
| BUF_X1 | 2.40 | 3.36 | 8.064 | sg13g2_buf_1 | 1.92 x 3.78 | 7.258 | 1.111 | 1.250 | 196.0 / 201.1 (0.9747) |
| BUF_X2 | 2.88 | 3.36 | 9.677 | sg13g2_buf_2 | 2.40 x 3.78 | 9.072 | 1.067 | 1.200 | 159.2 / 165.5 (0.9616) |
| BUF_X4 | 3.84 | 3.36 | 12.902 | sg13g2_buf_4 | 3.84 x 3.78 | 14.515 | 0.8889 | 1.000 | 160.8 / 150.8 (1.066) |
| BUF_X8 | 6.24 | 3.36 | 20.966 | sg13g2_buf_8 | 6.24 x 3.78 | 23.587 | 0.8889 | 1.000 | 141.0 / 125.3 (1.125) |
| CMPENCN_X1 | 5.28 | 3.36 | 17.741 | sg13g2_xor2_1 | 3.84 x 3.78 | 14.515 | 1.222 | 1.375 | 334.0 / 306.2 (1.091) |
| CMPENC_X1 | 5.76 | 3.36 | 19.354 | sg13g2_xnor2_1 | 3.84 x 3.78 | 14.515 | 1.333 | 1.500 | 296.5 / 309.6 (0.9578) |
| CMPMRGN_X1 | 4.32 | 3.36 | 14.515 | sg13g2_a21oi_1 | 2.40 x 3.78 | 9.072 | 1.600 | 1.800 | 248.5 / 249.0 (0.9979) |
| CMPMRGP_X1 | 4.32 | 3.36 | 14.515 | sg13g2_o21ai_1 | 2.40 x 3.78 | 9.072 | 1.600 | 1.800 | 224.6 / 239.5 (0.9379) |
| CMPMRGP_X2 | 5.28 | 3.36 | 17.741 | sg13g2_nor2_2 | 2.88 x 3.78 | 10.886 | 1.630 | 1.833 | 163.4 / 164.7 (0.9921) |
| CMPMRG_X1 | 6.24 | 3.36 | 20.966 | sg13g2_a21o_1 | 3.36 x 3.78 | 12.701 | 1.651 | 1.857 | 225.6 / 230.9 (0.9771) |
| FILL1 | 0.48 | 3.36 | 1.613 | sg13g2_fill_1 | 0.48 x 3.78 | 1.814 | 0.8889 | 1.000 | - |
| FILL2 | 0.96 | 3.36 | 3.226 | sg13g2_fill_2 | 0.96 x 3.78 | 3.629 | 0.8889 | 1.000 | - |
| FILL4 | 1.92 | 3.36 | 6.451 | sg13g2_fill_4 | 1.92 x 3.78 | 7.258 | 0.8889 | 1.000 | - |
| INV_X1 | 1.44 | 3.36 | 4.838 | sg13g2_inv_1 | 1.44 x 3.78 | 5.443 | 0.8889 | 1.000 | 182.6 / 183.1 (0.9975) |
| INV_X2 | 1.92 | 3.36 | 6.451 | sg13g2_inv_2 | 1.92 x 3.78 | 7.258 | 0.8889 | 1.000 | 131.8 / 131.9 (0.9989) |
| INV_X4 | 2.88 | 3.36 | 9.677 | sg13g2_inv_4 | 2.88 x 3.78 | 10.886 | 0.8889 | 1.000 | 98.69 / 98.14 (1.006) |
| INV_X8 | 4.80 | 3.36 | 16.128 | sg13g2_inv_8 | 4.80 x 3.78 | 18.144 | 0.8889 | 1.000 | 74.96 / 73.70 (1.017) |
| MX2_X1 | 6.72 | 3.36 | 22.579 | sg13g2_mux2_1 | 4.80 x 3.78 | 18.144 | 1.244 | 1.400 | 221.5 / 253.3 (0.8744) |
| NAND2_X1 | 1.92 | 3.36 | 6.451 | sg13g2_nand2_1 | 1.92 x 3.78 | 7.258 | 0.8889 | 1.000 | 220.8 / 221.2 (0.9983) |
| NAND2_X2 | 2.88 | 3.36 | 9.677 | sg13g2_nand2_2 | 2.88 x 3.78 | 10.886 | 0.8889 | 1.000 | 153.6 / 152.6 (1.006) |
| NAND3_X1 | 2.88 | 3.36 | 9.677 | sg13g2_nand3_1 | 2.40 x 3.78 | 9.072 | 1.067 | 1.200 | 266.7 / 262.3 (1.017) |
| NAND8_X1 | 13.92 | 3.36 | 46.771 | - | - | - | - | - | - |
| NOR2_X1 | 1.92 | 3.36 | 6.451 | sg13g2_nor2_1 | 1.92 x 3.78 | 7.258 | 0.8889 | 1.000 | 242.3 / 247.0 (0.9808) |
| NOR2_X2 | 2.88 | 3.36 | 9.677 | sg13g2_nor2_2 | 2.88 x 3.78 | 10.886 | 0.8889 | 1.000 | 163.6 / 164.7 (0.9930) |
| O21AI_X1 | 2.88 | 3.36 | 9.677 | sg13g2_o21ai_1 | 2.40 x 3.78 | 9.072 | 1.067 | 1.200 | 290.3 / 322.8 (0.8994) |
| O21AI_X2 | 3.84 | 3.36 | 12.902 | sg13g2_o21ai_1 | 2.40 x 3.78 | 9.072 | 1.422 | 1.600 | 190.1 / 322.8 (0.5889) |
| TAP | 0.96 | 3.36 | 3.226 | - | - | - | - | - | - |
| TIEHI | 1.44 | 3.36 | 4.838 | sg13g2_tiehi | 1.92 x 3.78 | 7.258 | 0.6667 | 0.7500 | - |
| TIELO | 1.44 | 3.36 | 4.838 | sg13g2_tielo | 1.92 x 3.78 | 7.258 | 0.6667 | 0.7500 | - |
| XNOR2_X1 | 4.32 | 3.36 | 14.515 | sg13g2_xnor2_1 | 3.84 x 3.78 | 14.515 | 1.000 | 1.125 | 298.7 / 309.6 (0.9651) |
| XNOR2_X2 | 7.20 | 3.36 | 24.192 | sg13g2_xnor2_1 | 3.84 x 3.78 | 14.515 | 1.667 | 1.875 | 234.5 / 309.6 (0.7577) |
| XOR2_X1 | 4.32 | 3.36 | 14.515 | sg13g2_xor2_1 | 3.84 x 3.78 | 14.515 | 1.000 | 1.125 | 296.8 / 306.2 (0.9694) |
<!-- /area-table -->

Three cells lose width to the kit (AND2_X1, BUF_X2, NAND3_X1: 2.88 vs 2.40 um): on our lower row the band
between the actives holds two poly-contact rows only, and each contact must sit 0.34 um from any
P-to-N Metal1 strap, so three gate contacts beside two straps need one more site. BUF_X1 (the blocks'
port buffer, the kit's buf_1 transistor sizes) is 2.40 um against buf_1's 1.92 for the same reason.
The comparator cells use Metal2 inside (the recipe says `route metal2`) and are wider than one kit cell:
CMPENC_X1 is 12 T of static complementary CMOS: Bn = !B, G = NOR2(A, Bn), EQ = AOI21(A, Bn, G) (an XNOR
is not unate, so one input inverter is the least any such gate needs, and G shares it; the paper's 9 T
encoder is pass-transistor logic), 5.76 um (was 16 T and 7.20 um; compared with sg13g2_xnor2_1 alone, so
its area ratio over-states the loss: against xnor2_1 + nor2b_1 it is 0.82). CMPENCN_X1 is its inverted-output
twin for a tree whose first merge level is CMPMRGP_X1: An = !A, GN = NAND2(An, B), EQN = OAI21(An, B, GN),
12 T, 5.28 um. CMPMRGP_X2 drives the byte EQ of cmp64_mod (up to eight AND inputs): EQ as two NOR2
fingers (NOR2_X2's layout), G the X1 OAI21 (it feeds one gate), 14 T, 5.28 um; a two-finger OAI21 for G
as well did not route in any arrangement tried. CMPMRG_X1 holds an AOI21, a NAND2 and two inverters (14 T, vs sg13g2_a21o_1
which has one output), XNOR2_X2 is the X1 core plus a two-finger buffer. In-cell Metal2 must leave every
pin one crossing with room for a block router's Via1 and Metal2 stub (found when the blocks were routed,
docs/blocks.md): AND3_X1, CMPMRGN_X1 and XNOR2_X2 paid one site each for it.
MX2_X1 (the request's next-release transmission-gate mux, X = S ? A1 : A0) is 10 T: a select inverter,
two transmission gates onto one node and two restoring inverters. Its transmission gates use split gates
(`g SN S` in the recipe: the NMOS and PMOS halves of one poly column cut between the two contact rows,
driven by opposite nets). The crossing of S and SN between the two gates costs width: 6.72 um against the
kit's 4.80 (the narrowest recipe the router completes, from a search over gap placements). It is 0.87x the
kit's delay but its data inputs see the transmission gate's diffusion (Cin 2.7x the kit's buffered inputs).
NAND2_X2 and NOR2_X2 are two-finger drives (two series stacks mirrored about the shared output,
Metal2 inside): 2.88 um wide like the kit's nand2_2/nor2_2, 0.89x their area at the same delay.
INV_X8 and BUF_X8 have the kit's widths (4.80, 6.24); BUF_X8's input stage has two fingers where the
kit's has three (a third routes only one site wider), so it is 1.13x the kit's delay at 39 fF with 0.62x its Cin.
XOR2_X1 is the dual of XNOR2_X1 (NOR2 into an AOI21, 10 T): the kit's area, 0.97x its delay.
CMPMRGP_X1 is the merge stage in the other polarity, inverted inputs to true outputs (OAI21 + NOR2, 10 T,
the width of CMPMRGN_X1): with CMPMRGN_X1 it makes the paper's alternating tree with no inverter between
levels: cmp64_tree is built that way (docs/blocks.md).
NAND8_X1 is the paper's 28 T NAND8 (four NAND2, two NOR2, NAND2); AND8_X1 adds the output inverter (30 T).
The AND-OR-invert family (issue 15): A21OI_X1, A21O_X1, A221OI_X1 and A21OI_X2 have the kit's widths
(2.40, 3.36, 3.84, 3.84 um); O21AI_X2 is 3.84 um (the kit has no o21ai_2). A221OI_X1 needs two runs (the
PMOS Euler paths put C1 at an end, the NMOS ones never), the X2 cells share the output column between the
B1 fingers; A221OI_X1 keeps its in-cell Metal2 vertical (`route metal2 vertical`), which let alu32 route.
O21AI_X1 is one site wider than o21ai_1 (2.88 um) and A22OI_X1 two sites wider than a22oi_1 (3.84 um): in
every arrangement tried the router needs the extra tracks for the gate contacts of a 3- or 4-input cell
with Metal2 inside; a 3.36 um A22OI_X1 (its A stack around the B stack, joined in Metal2) passed the kit's
DRC and LVS but stalled alu32's detailed route at its pins (docs/open-goals.md).
Delay, power and leakage per cell, and why a cell loses where it does: docs/compare.md.

## Limits (what a cell can drive)
Every input pin takes input ramps up to `max_transition` 2.5074 ns (the last slew index of the tables).
Each output's `max_capacitance` is the load at which its output transition reaches those 2.5074 ns at the
slow corner (slow_1p08V_125C) with the slowest input ramp, capped at 0.3 pF (the last load index); it is
the same number in all three Liberty files. Loaded up to it, a cell drives its fanout inside the fanout's
tables at every corner; beyond it the cell stops being usable at the slow corner, and OpenROAD's
repair_design splits the net or upsizes. `tests/suites/52_limits.py` checks every output at every corner
(docs/characterisation.md, "Limits"). The X1 cells with a series stack or an X1 output inverter stop
near 0.19 pF, about 60 X1 inverter inputs; the table (from `lib/yarq_slow_1p08V_125C.lib`, made by
`scripts/limits_table.py`):

<!-- limits-table: made by scripts/limits_table.py, checked by tests -->
| cell | output: max_capacitance pF (INV_X1 inputs) |
|---|---|
| A21OI_X1 | Y: 0.1927 (61) |
| A21OI_X2 | Y: 0.3 (95) |
| A21O_X1 | X: 0.3 (95) |
| A221OI_X1 | Y: 0.1243 (40) |
| A22OI_X1 | Y: 0.1908 (61) |
| AND2_X1 | X: 0.3 (95) |
| AND3_X1 | X: 0.3 (95) |
| AND4_X1 | X: 0.197 (63) |
| AND5_X1 | X: 0.1972 (63) |
| AND8_X1 | X: 0.3 (95) |
| BUF_X1 | X: 0.3 (95) |
| BUF_X2 | X: 0.3 (95) |
| BUF_X4 | X: 0.3 (95) |
| BUF_X8 | X: 0.3 (95) |
| CMPENCN_X1 | GN: 0.269 (86), EQN: 0.192 (61) |
| CMPENC_X1 | G: 0.1906 (61), EQ: 0.1946 (62) |
| CMPMRGN_X1 | GN: 0.1918 (61), EQN: 0.2734 (87) |
| CMPMRGP_X1 | G: 0.1912 (61), EQ: 0.1934 (62) |
| CMPMRGP_X2 | G: 0.1912 (61), EQ: 0.3 (95) |
| CMPMRG_X1 | G: 0.3 (95), EQ: 0.3 (95) |
| INV_X1 | Y: 0.3 (95) |
| INV_X2 | Y: 0.3 (95) |
| INV_X4 | Y: 0.3 (95) |
| INV_X8 | Y: 0.3 (95) |
| MX2_X1 | X: 0.3 (95) |
| NAND2_X1 | Y: 0.2733 (87) |
| NAND2_X2 | Y: 0.3 (95) |
| NAND3_X1 | Y: 0.186 (59) |
| NAND8_X1 | Y: 0.277 (88) |
| NOR2_X1 | Y: 0.1935 (62) |
| NOR2_X2 | Y: 0.3 (95) |
| O21AI_X1 | Y: 0.1914 (61) |
| O21AI_X2 | Y: 0.3 (95) |
| XNOR2_X1 | Y: 0.1921 (61) |
| XNOR2_X2 | Y: 0.3 (95) |
| XOR2_X1 | Y: 0.1934 (62) |
<!-- /limits-table -->

## Blocks (docs/blocks.md)
`make blocks`: both 64-bit comparators of the paper (`cmp64_tree`: G/EQ tree of CMPENC_X1/CMPMRG_X1;
`cmp64_mod`: 8-bit trees, then NAND8 (Y0), AND8/AND5/AND4/AND3/AND2 and an OR), `alu32` (a 32-bit ALU slice in
plain RTL that Yosys/ABC map onto our Liberty) and `cells_all` (every cell),
placed and routed with OpenROAD-flow-scripts on our platform `flow/platform/` (site yarq8t, TAP columns
every 28.8 um, Metal1 followpins 0.28 um, Metal4 straps on the TAP columns).
Figures made by scripts/figures.py from build/reports (`make`) and flow/kit/blocks_kit.txt (`make kit-blocks`):
<!-- figures:readme-blocks made by scripts/figures.py, checked by tests/suites/36_figures.py -->
Each routed GDS: kit DRC (--no_density) 0 items on every block, kit LVS match on every block,
Icarus equivalence with the reference. After OpenRCX extraction, typ: t_A_LT_B 0.833 / 0.901 ns,
t_A_EQU_B 0.804 / 0.801 ns (tree / modified); ngspice / STA on the extracted critical paths 0.918 to 0.975;
the same RTL on the kit's cells 1.144 / 1.125 and 1.068 / 1.087 ns (docs/blocks-kit.md, `make kit-blocks`, not in CI).
alu32 (our RTL, mapped by ABC on both libraries): t_Y 2.111 ns against the kit's 2.377 ns, core area
0.9656 x the kit's, 244 of its 783 logic cells from the AND-OR-invert family.
`make signoff` (docs/signoff.md): the kit's antenna check gives 0 items on every block and our top-level
label deck (decks/toplabels.drc) 0 items on every block. The kit's density rules are not met: even after the kit's
filler inside a seal-ring frame every block stays below the global minimums (an open goal,
docs/open-goals.md; figures per layer in docs/signoff.md, "Density").
<!-- /figures:readme-blocks -->

## Views and reports
`lib/`: yarq.lef, yarq_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib, yarq.v (with specify), yarq.cdl.
`docs/`: template.md, compare.md (ours vs the kit's cells, after extraction), transistor-counts.md,
characterisation.md, qa-v1.md / qa-v2.md (our decks), kit-qa.md (our decks on sg13g2_stdcell, `make kit-qa`),
blocks.md, blocks-kit.md, signoff.md, datasheets/, verify.md, abutment.md; open-goals.md lists the figures
not yet met (`make test` prints it at the end).

How far to trust the Liberty (docs/verify.md): an independent bench (`tests/verify/`, `make verify`, in
`make test`) that shares no code with the characteriser re-simulates every arc and side state of the
committed files at the first, middle and last table point of every corner, with their pin capacitances,
leakage per state, internal energy, timing senses, limits and corner order; the files agree with it
within one stated tolerance per quantity (a few percent; docs/verify.md gives each and why), and planted
faults (a doubled table, rise/fall swapped, a flipped sense, a halved capacitance, a wrong limit, the
best side state instead of the worst, a wrong time unit, a delay just past the tolerance) are caught.
The block power figures are checked the same way (docs/blocks.md, "Power two ways", `make`): OpenSTA on our
Liberty against ngspice on the same netlist of extracted cells under the same toggles, within 10 %; that
check found internal energy counted twice for edges that switch both outputs of a multi-output cell.

## Layout
`gen/` generator (C++17, one CMakeLists.txt), `cells/` one stick recipe and one hand-written CDL per cell,
`tech/yarq.tech` template and rules, `char/` extraction, characterisation and the Liberty writer
(`settings.py` every setting that shapes a number, `keys.py` the keys), `views/` the other views,
`decks/` our KLayout decks, `scripts/` kit runners and assembly, `flow/` OpenROAD platform and blocks,
`tests/` suites (`suites/`, run by `run_all.sh`), cases, the independent bench (`verify/`), planted bugs
as patches (`patches/`, each applied by its test to a shadow copy, never to the tree) and the shared test
code (`lib/`: damaged inputs, patched copies), `docs/` template and reports. Generated GDS and reports
live in `build/` (not committed).

**Checks that cannot pass by accident.** A check that cannot run fails: a kit DRC or LVS run without
its report, verdict or end line raises (scripts/yarqkit.py `KitRunError`) and never counts as clean or
as a caught fault; a planted fault counts only when the checker ran to its end and named it (the rule,
the mismatch, the net). Every gate has cases that remove or garble its input (`input_<gate>_<how>`
lines, tests/lib/damage.py) and must fail; a suite that prints no PASS or FAIL line, crashes or lacks its
tool is a FAIL in the totals (tests/suites/05_harness.py runs the runner on made-up suites). No time
limit decides a result: the kit DRC runs once, flat and single-threaded (deterministic, and faster: on one
core beside other work, alu32's final.gds 89 s flat against 137 s deep, the cells' one-run layout 33 s
against 94 s, the same 862 rules and 0 items), and times are reported, never judged.
