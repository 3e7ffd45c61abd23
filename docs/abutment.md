# Abutment: every cell beside and across the rail from every cell

Two checks in `make` (`mk/abut.mk`): the kit's **DRC on an all-pairs array** (`scripts/abut_array.py`,
`scripts/check_abut.py`, report `build/reports/abut.txt`, judged by `tests/suites/26_abut.py`) and the
kit's **LVS on two abutment rows** (below). The margins each abutment relies on, and the QA v1 rules that
hold every cell to them: docs/template.md, "Abutment margins".

## The all-pairs array (kit DRC)
- **Side by side**: a placer puts a cell as R0 or MY in a normal row and as MX or R180 in a flipped row.
  For each row kind an Eulerian circuit over the 84 nodes (cell, orientation) of the 42 cells (TAP, FILL,
  TIE and logic alike) makes every ordered pair of nodes, a node with itself included, abut exactly once:
  4 x 42^2 = 7056 adjacencies per row kind, 14112 in all ((R0,R0), (MY,R0), (R0,MY), (MY,MY) in a normal
  row, the same four with MX/R180 in a flipped row). The circuit is cut into rows of 500 sites (240 um);
  a TAP goes in wherever the next cell would put two TAPs more than `tap_max_pitch_nm` (36 um) apart, the
  limit the library states (a 30 um pitch could not hold AND8_X1 | AND8_X1, 29.76 um between TAPs); a
  pair broken by such a TAP or by a row end is placed again at the end of the rows of its kind.
- **Across the rail**: rows are stacked normal, flipped, normal, ... (rows 2k/2k+1 share VDD, 2k+1/2k+2
  share VSS). A triple (upper cell, lower cell, site offset of the upper boundary's left edge from the
  lower one's) counts when the two boundaries overlap in x; wanted: every pair of the 42 cells at every
  offset where they overlap, 27972 triples per rail, for the VDD and the VSS rail apart. After the
  side-by-side rows, rows of one lower cell repeated are built, each with a greedy row above it that
  places the cells covering the most missing triples per site (fillers in between), lower cells with the
  most missing triples first, until none is missing. Coverage is counted again from the finished
  placements (`abut_array.coverage`), and the build stops if anything is missing.
- **Size**: 1115 rows (338 side by side), 72 008 placements, 240.96 x 3746.40 um.
- **DRC**: the kit's full deck with `--no_density`, in chunks of consecutive rows of at most 8000
  placements (the next chunk starts again at the previous chunk's last row, so every side-by-side pair and
  every shared rail lies wholly in one chunk), each with `yarqkit.run_drc_split`: run_drc.py's main tables
  in flat mode (`--run_mode=flat --disable_extra_rules`), then the sg13g2_maximal deck through
  run_drc.py's own `run_check()` and switches in deep mode - together the rules run_drc.py runs by
  default, each part in the mode that is fast on an array (flat main 53 s against 247 s deep on an
  11 500-placement array, deep maximal 57 s against over 6 minutes flat). 10 chunks; on two cores of this
  machine (two chunks at a time, beside other work) the chunks' runs took 2154 s in all and the whole
  script 21 min (about 3 of them building the array). Result: **0**. No time limit decides it.
- **Report** (`build/reports/abut.txt`): the line `ABUT drc=<n> <rule:count..> cells=<k> rows=.. chunks=<N>
  side_pairs=.. rail_triples_vdd=.. rail_triples_vss=.. drc_cpu_s=.. wall_s=..`, then one line per chunk,
  `chunk ABUT_<i> rows=<a>-<b> instances=.. drc=<n> <rule:count..> cpu_s=..`, then the placements under the
  first violations. Each part of a chunk's run counts only when it ended with a verdict its report bears
  out (`yarqkit.drc_report_counts`: the log's exit status, the deck's end line, run_drc.py's verdict and
  end line for the main part, and every number the log gives, such as the sg13g2_maximal deck's
  per-rule counts, equal to the report's); otherwise the run raises `yarqkit.KitRunError`, the chunk's
  line says `drc=failed ... error: <the run folder and what is missing>`, the first line `drc=failed`, and
  `scripts/check_abut.py` exits 1 after writing the report. `tests/suites/26_abut.py` passes only a report
  whose first line gives drc=0, full coverage and cells= the number of cells, with exactly `chunks=<N>`
  chunk lines that follow each other over every row and add up to drc=; it also fails, as it should, on
  damaged copies of the report (removed, cut short, a chunk line deleted, a number changed to a word, a
  field deleted) and of the planted runs' files (report removed or cut short, run_drc.py's end line deleted).
- **What it found first**: pSD.a (pSD width 0.31) at 88 places, every one where two TAPs sat diagonally
  across a shared VDD rail: every other cell's pSD reaches 0.03 um (`psd_top_ext_nm`) beyond its top edge,
  the TAP's did not (its top holds the N+ well tie), so the overhangs of the two rows met at a single
  corner. Fixed in the TAP (`gen/stick/compile.cpp`, `tech/yarq.tech`): its N+ tie moved 0.10 um down
  (2.74..3.04) and a pSD band now runs edge to edge from 3.07 um to 0.03 um beyond its top edge, like every
  cell's pSD. The TAP keeps kit DRC 0 between cells, its structural LVS, and the latch-up rules.
- **Planted faults** (`tests/suites/26_abut.py`, small arrays with the same placements, each checked by
  one run of `yarqkit.run_drc`: flat, one thread, no time limit): a NAND2_X1 whose pSD stops 0.10 um short
  of its left edge fails beside its neighbours in R0 and MY (pSD.b, pSD.c); a FILL4 with a poly bar
  0.06 um below its top edge is clean between two TAPs and fails under its mirror across the shared VDD
  rail (Gat.b). A planted run that does not end with a verdict fails its case; it never counts as clean
  or as caught.

## Kit LVS on abutment rows

`scripts/abut_lvs.py` (run by `make` through `mk/abut.mk`, judged by `tests/suites/27_abut_lvs.py`) puts
every cell in every orientation a placer uses into two abutting rows and runs the kit's LVS
(`run_lvs.py --run_mode=deep`) on them. Result: `build/reports/abut_lvs.txt`, one line.

### What the rows hold
- **Row 0** (normal, y 0..3.36 um): every cell of `cells/*.stick` (42 with TAP, FILL1/2/4, TIEHI/TIELO) as
  R0 and then as MY, cells in name order.
- **Row 1** (flipped, y 3.36..6.72 um, sharing row 0's VDD rail): every cell as MX and then as R180, in
  reverse name order, so the cells meeting across the VDD rail are not the pairs that meet side by side.
- Orientations are the transformations of `abut_array.placement` (boundary lower-left at the placed x, y).
- **TAPs**: each row starts and ends with a TAP (R0 in row 0, MX in row 1); one is put in whenever the next
  cell would put the outer edges of two consecutive TAPs more than `tap_max_pitch_nm` (36 um,
  `tech/yarq.tech`) apart. The TAPs of the list itself (TAP as R0/MY and MX/R180) count as TAPs.
- The layout is a GDS of references to `build/gds/<CELL>.gds` (top cell `ABUT_LVS`) plus top-level
  Metal1 labels (8/25): `<instance>_<pin>` on one of each placed cell's own labels of that pin, and
  VDD/VSS on the three rails at the first TAP (see "Why labels" below).

| | value |
|---|---|
| size (boundaries) | 351.36 x 6.72 um (both rows 351.36 um) |
| instances | 192: 96 a row = 2 x 42 cells + 12 inserted TAPs |
| TAPs | 28 (14 a row); widest TAP gap 35.52 um (both rows) |
| devices | 1280 extracted = 1280 in the netlist (4 x the 320 of the library) |
| top-level instances with devices | 152 = 152 (TAP and FILL have none and drop out on both sides) |
| kit LVS, deep, undamaged rows | **match** (the whole script, one LVS run: 28 s on two cores beside other runs) |

### How the netlist is made
`build/abut_lvs/ABUT_LVS.cdl` is written from the placement list and the hand-written `cells/<CELL>.cdl`,
never from the layout:
- Each cell's subcircuit gets two body pins (VNW, VPW) carrying its device bulks (`check_block.body_pins`,
  the same transformation block LVS uses): our cells are tapless, so in a hierarchical extraction a cell's
  NWell and substrate are pins of the cell, reached through the abutting TAPs.
- The top circuit `ABUT_LVS` (no ports) has one instance per placed cell, TAPs and fillers included
  (`N000..` row 0, `F000..` row 1). Every signal pin is a net of its own named `<instance>_<pin>`; the
  rail pins are on VDD and VSS, the body pins on VDD (VNW) and VSS (VPW). VDD and VSS are one net each for
  both rows: the rows share the VDD rail, and the two VSS rails (y 0 and 6.72) meet through the substrate,
  which the TAPs tie (the kit's deck makes the whole substrate one net).

What a match shows: every cell extracts as its schematic in all four orientations; no abutment (side by
side, or across the VDD rail) shorts or opens a net, a rail or a well; every NWell and the substrate
under every tapless cell reach a TAP tie of the right rail.

### Why labels
Without the top-level labels the same rows do **not** match (the suite's planted case `unlabelled`:
`mismatch:compare`, every logic cell and the top fail; the database names each missing pin, "No
equivalent pin A1 from reference netlist found in netlist"). In deep mode KLayout makes a
circuit pin only for a net that something outside the cell touches; the rows route nothing to the
signal pins, so the extracted `INV_X1` has pins for its rails and bodies only, while the schematic
`INV_X1` has A and Y too: every logic cell fails on "pin mismatch" (schematic pin without a layout pin).
Rails, bodies, devices and orientations were not the cause. A top-level label on a pin is what a router's
pin or wire would be: it connects from outside and turns the cell's net into a pin, and names the top net.

### Planted faults
`tests/suites/27_abut_lvs.py` makes each damaged copy of make's netlist or layout in its own work folder
(build/test_abut_lvs/faults; the product script plants nothing) and runs the kit's LVS (deep) on it. A
fault is caught only when the run ended with the kit's verdict "Netlists don't match" and the LVS
database (`abut_lvs.mismatches`: its error entries, then the nets, pins, devices and subcircuits of each
circuit pair not matching) names a mismatch of the fault's own nets or instance; a run without a verdict
(`KitRunError`) fails the check, never counts as caught. Names from the last run (42 cells):

| fault | result | named |
|---|---|---|
| `swap_cells`: the NAND2_X1 and the NOR2_X1 placed R0 exchange cells in the netlist | mismatch:ports | Port mismatch 'N064_A' vs. 'N074_A' |
| `swap_pins`: pins A and B of the CMPENC_X1 placed MX (G = !A & B) exchanged in the netlist | mismatch:ports | Port mismatch 'F058_A' vs. 'F058_B' |
| `replace`: the NAND2_X1 placed R0 written as a NOR2_X1 | mismatch:compare | net N064_A / - |
| `short`: input A of the CMPENC_X1 placed R0 on VSS in the netlist | mismatch:compare | net N035_A / - |
| `m1_short`: layout copy with a Metal1 bar from input A of the NAND3_X1 placed MY to VSS | mismatch:compare | net - / N070_A |
| `unlabelled`: layout copy without the top-level labels | mismatch:compare | No equivalent pin A1 ... |

Each check of the suite also runs on removed and garbled copies of its input (the report missing, cut,
a word or key changed; the layout missing, cut, an instance or an inner TAP deleted; make's netlist
missing or edited; a fault run's database missing or cut, its log without the verdict line or with the
verdict's word changed) and must fail on each.

`mismatch:compare`: a circuit pair does not match. `mismatch:ports`: every circuit pairs up, but the
kit's strict port check (`flag_missing_ports`) fails. With every signal pin on a net of its own, a swap of
two instances' cells or of two pins of one instance leaves the netlist isomorphic to the right one
(KLayout pairs layout net `N044_A` with schematic net `N054_A`, `F050_A` with `F050_B`); only the names
tell them apart, and the kit's port check, which `yarqkit.run_lvs` reads, is what rejects them.
