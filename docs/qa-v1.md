# QA deck v1 (decks/qa_v1.drc)

KLayout DRC script (Ruby) for the Yarq template rules the kit's DRC does not check. Template numbers are
read from `tech/yarq.tech` (the generator's table); any key can be overridden with `-rd KEY=VALUE`.

    klayout -b -r decks/qa_v1.drc -rd input=X.gds [-rd topcell=TOP] -rd report=OUT.lyrdb [-rd KEY=VALUE ...]

Without `topcell` every cell of the file is checked. A *std cell* (own prBoundary) gets boundary,
rail_width, pin_on_track, well_edges, pin_label, offgrid and the seven edge_margin rules; an *array*
(instances, no own prBoundary: a row, the abutment array, a block) gets rail_width over every placed cell's
boundary, tap_distance and offgrid (shapes and placements). Items land under the rule's name, in the cell
they were found in.

| rule | text |
|---|---|
| boundary | prBoundary 189/4 exists, one box, width a whole number of `site_width_nm`, height `row_height_nm` |
| rail_width | VSS/VDD Metal1 rails exactly `rail_width_nm` wide, centred on the bottom/top boundary, along the whole cell; cross-section at each cell edge exactly the rail (no narrowing or widening at abutment); no gap between placed cells in a row |
| pin_on_track | each non-rail Metal1 pin (8/2) a rectangle whose centre line holds a crossing of y = k·`m1_track_pitch_nm` and x = k·`m2_track_pitch_nm` (a square pin: centred on the crossing) |
| well_edges | NWell and the pSD touching it span the cell: side edges on the left/right boundary at the template offset (0; `nwell_side_offset_nm`/`psd_side_offset_nm` for other templates), lower edges at `nwell_bottom_nm` / `psd_bottom_nm` |
| pin_label | each pin shape holds an 8/25 text; each 8/25 text is on a pin shape; no two distinct nets (traced through Metal1/2, Via1, Cont, GatPoly, S/D) share a label, rails excepted |
| offgrid | every vertex on every layer, and every placement, on `grid_nm` (5 nm) |
| tap_distance | in an array, no placed cell farther than `tap_max_pitch_nm`/2 (18 um) from a TAP in its own row; TAPs identified by cell name (`-rd tap_cells`, default `TAP`), boundary to boundary |
| edge_margin_active | Activ >= `side_margin_active_nm` from the left/right edges and >= `act_space_nm`/2 from the bottom/top edges; Activ under GatPoly (transistors) >= `n_active_min_bottom_nm` from the bottom and >= `row_height_nm` - `p_active_max_top_nm` from the top edge |
| edge_margin_poly | GatPoly >= `poly_space_nm`/2 from every edge |
| edge_margin_cont | Cont >= `cont_space_nm`/2 from every edge |
| edge_margin_metal1 | Metal1 outside the rail bands (straps hanging from a rail included) >= `m1_space_nm`/2 from the left/right edges; Metal1 not joined to a rail >= `rail_width_nm`/2 + `m1_space_nm` from the bottom/top edges; no Metal1 beyond a side edge or a rail's outer edge (a rail too wide along the whole cell is rail_width's item only) |
| edge_margin_metal2 | Metal2 >= `m2_space_nm`/2 from every edge |
| edge_margin_via | Via1 >= `via1_space_nm`/2 from every edge |
| edge_margin_well | NWell's upper edge at `row_height_nm` + `nwell_top_ext_nm`, the PMOS pSD's (pSD touching NWell) at `row_height_nm` + `psd_top_ext_nm`; a tie implant (pSD off NWell) with each side edge on the boundary (`psd_side_offset_nm`) or >= `psd_space_nm` inside it, and >= `psd_space_nm`/2 from the bottom/top edges |

The edge_margin rules hold each cell to the margins of docs/template.md "Abutment margins", which say for
each layer and edge which kit rule the margin keeps between any two abutting cells (beside each other in
R0/MY, or across a rail in the mirrored row at any site offset). Distances run inward from the prBoundary,
per merged polygon; each item names the layer, the edge, the distance, the margin and the kit rule.
Half-spacing margins round up to whole nm. NWell's and the PMOS pSD's side and lower edges stay well_edges'.

## Tests (tests/suites/40_qa_v1.py)

Every deck run is read by `scripts/qa_v1.py per_cell`, which fails, naming the file, on a report that is
missing, does not parse as a whole (a run cut short), lacks one of the fourteen rule categories (the deck
declares each, with or without items) or its items section, or holds an item whose rule or cell it
cannot read: a broken run never reads as a clean one.

- 32 case recipes in tests/cases/, built by `build/gen/yarqgen`: a clean and a violating one per rule
  (`<rule>_ok.stick`, `<rule>_bad.stick`) plus `well_edges_bad_psd` (pSD half of well_edges),
  `edge_margin_active_bad_nmos` / `_bad_tie` (transistor Activ 0.28 um above the bottom edge; a TAP's N+ tie
  60 nm below the top edge) and `edge_margin_well_bad_psd` / `_bad_tie` (PMOS pSD ending on the top edge; a
  TAP's tie implant 130 nm above the bottom edge). The clean case must give no item at all; the violating
  case items under its rule and under no other.
- The edge_margin violating recipes override one or two tech keys with `set` (each recipe's comment says what it draws):
  `side_margin_active_nm 60` (a TIEHI body 2 sites wide, Activ 75 nm from both side edges),
  `poly_endcap_nm 200` (PMOS endcap 80 nm below the top edge), `m1_endcap_nm 80` (output straps 300 nm from
  the bottom/top edges), `via1_m2_endcap_nm 660` (a NOR2_X2 body whose Metal2 pad comes 85 nm from the
  bottom edge), `nwell_top_ext_nm 200`, and for Cont a TAP with `cont_active_encl_nm -200` and
  `m1_endcap_nm -40` (tie contacts spread 60 nm from the side edges while Activ and straps keep theirs).
- Hand-made violating cases (tests/suites/40_qa_v1.py HANDMADE; a copy of the clean case's generated cell
  with one shape added): the generator cannot put Via1 near an edge without breaking another margin first
  (a cut sits inside its Metal1 pad, which keeps M1.b from the rails, on a column or track >= 0.33 um from
  the side edges), so `edge_margin_via_bad` is edge_margin_via_ok's NOR2_X2 body plus a lone 0.19 um Via1
  cut 50 nm from the left edge. Two more cover side edges the router never approaches:
  `edge_margin_metal1_bad_side` (a Metal1 strap hanging from the VSS rail 40 nm from the right edge) and
  `edge_margin_poly_bad_side` (a GatPoly bar 40 nm from the left edge). Each must give items under its
  rule only.
- docs/template.md "Abutment margins": each figure written `value = formula` equals its formula of
  tech/yarq.tech keys, and the table names each edge_margin rule of the deck and no other.
  tap_distance cases are fillers of 75 sites (36.0 um, exactly at the limit) and 76 sites, checked as
  TAP | cell | TAP.
- Every real cell (cells/*.stick, picked up by glob) and the library abutment array: no item.
- Planted faults on copies of real cells/arrays, made by the suite (`fault_copy` and the row and array
  builders; the product script plants nothing): a pin moved 5 nm off track; the VSS rail narrowed by
  40 nm over the last 240 nm at one edge (alone, and in a row); a TAP replaced by FILL in a 4-period
  long array whose TAPs sit at the maximum pitch (clean before, tap_distance only after); two pin nets
  given one label; a one-site gap in a row; a row placed 2 nm off grid. Each must give items under its
  rule.
- The deck on the kit's sg13g2_stdcell (details: docs/kit-qa-v1.md): the run must end with a whole
  report, and its findings (items per rule and per cell) must equal the committed listing
  `tests/cases/pt_qa_v1_kit.txt` (3011 items; `python3 tests/suites/40_qa_v1.py kit-listing` writes it;
  a change of the deck or the kit shows there first and is reviewed there).
  The edge_margin rules find the kit's own template there (84 cells): its tie Activ and contacts lie
  under the rails, shared by the two rows, its transistors sit at other heights and some Activ 0.11 to
  0.175 um from a side edge (edge_margin_active, edge_margin_cont); its NWell / pSD upper edges and
  substrate-tie implants sit elsewhere (edge_margin_well); nor3_2 has a Metal1 strap 5 nm beyond its right
  edge (edge_margin_metal1).
- The ALLCELLS line of build/reports/qa_v1.txt must parse and show no item. The deck's time on that
  layout and the kit DRC's are printed beside it, not judged (no check depends on a clock).
- Damaged inputs: each check above also runs on removed and garbled copies of its input (docs/template.md
  missing, its margins section deleted, a figure changed; a case's, the library array's, a fault's and the
  kit run's report missing, cut short, a category or the items deleted, an item's rule renamed; the kit
  listing missing, a line deleted, a cell changed; make's report missing, cut, its ALLCELLS line garbled)
  and must fail on each (`input_qa_v1_*`).

C++ additions used by the cases (gen/stick): `nudge_label NET DX DY` moves a pin's label but not the pin;
every pin square now carries its own label (before: one label per net), which pin_label requires.

## Timing (scripts/qa_v1.py timing; both decks one after the other on the same GDS, 8-core machine under load)

| input | qa_v1.drc s | kit run_drc.py --no_density s |
|---|---|---|
| TAP\|AND2_X1\|TAP | 2.1 | 12.3 |
| TAP\|BUF_X2\|TAP | 1.6 | 10.5 |
| TAP\|BUF_X4\|TAP | 1.8 | 9.8 |
| TAP\|FILL1\|TAP | 2.0 | 11.4 |
| TAP\|FILL2\|TAP | 2.4 | 12.1 |
| TAP\|FILL4\|TAP | 1.6 | 11.0 |
| TAP\|INV_X1\|TAP | 1.6 | 12.5 |
| TAP\|INV_X2\|TAP | 1.9 | 12.4 |
| TAP\|INV_X4\|TAP | 1.9 | 12.0 |
| TAP\|NAND2_X1\|TAP | 1.6 | 10.8 |
| TAP\|NAND3_X1\|TAP | 1.8 | 11.1 |
| TAP\|NOR2_X1\|TAP | 1.9 | 11.0 |
| TAP\|TAP\|TAP | 1.9 | 10.7 |
| TAP\|TIEHI\|TAP | 1.5 | 10.4 |
| TAP\|TIELO\|TAP | 1.5 | 10.1 |
| ARRAY (15 cells, every ordered pair abutting, 2 rows, 888 placements, 856 x 7 um) | 2.0 | 19.8 |

About 1.7 s of each deck run is KLayout's own start-up (`klayout -b -r` of an empty script); the
checks themselves take 0.01-0.3 s (the deck prints `time_s`). The whole kit library (84 cells) takes
3-4 s. `make` writes build/reports/qa_v1.txt from one deck run on the layout in which the kit's DRC checks
every cell's TAP | CELL | TAP in a single run (a line per cell `qa=<items>`, its own items and its frame's;
issue 16: one run instead of one a cell, 4-8 s against 42 x 4.5 s), the array, and an ALLCELLS line
with that run's time (the layout: scripts/check_cells_drc.py, one group a row; tests/suites/40_qa_v1.py prints the
two times on that same input and wants the deck's line clean: with several groups a row the rail_width
rule rightly saw each gap between them as a broken rail).
