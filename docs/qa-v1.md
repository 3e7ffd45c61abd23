# QA deck v1 (decks/qa_v1.drc)

KLayout DRC script (Ruby) for the Yarq template rules the kit's DRC does not check. Template numbers are
read from `tech/yarq.tech` (the generator's table); any key can be overridden with `-rd KEY=VALUE`.

    klayout -b -r decks/qa_v1.drc -rd input=X.gds [-rd topcell=TOP] -rd report=OUT.lyrdb [-rd KEY=VALUE ...]

Without `topcell` every cell of the file is checked. A *std cell* (own prBoundary) gets boundary,
rail_width, pin_on_track, well_edges, pin_label and offgrid; an *array* (instances, no own prBoundary:
a row, the abutment array, a block) gets rail_width over every placed cell's boundary, tap_distance and
offgrid (shapes and placements). Items land under the rule's name, in the cell they were found in.

| rule | text |
|---|---|
| boundary | prBoundary 189/4 exists, one box, width a whole number of `site_width_nm`, height `row_height_nm` |
| rail_width | VSS/VDD Metal1 rails exactly `rail_width_nm` wide, centred on the bottom/top boundary, along the whole cell; cross-section at each cell edge exactly the rail (no narrowing or widening at abutment); no gap between placed cells in a row |
| pin_on_track | each non-rail Metal1 pin (8/2) a rectangle whose centre line holds a crossing of y = k·`m1_track_pitch_nm` and x = k·`m2_track_pitch_nm` (a square pin: centred on the crossing) |
| well_edges | NWell and the pSD touching it span the cell: side edges on the left/right boundary at the template offset (0; `nwell_side_offset_nm`/`psd_side_offset_nm` for other templates), lower edges at `nwell_bottom_nm` / `psd_bottom_nm` |
| pin_label | each pin shape holds an 8/25 text; each 8/25 text is on a pin shape; no two distinct nets (traced through Metal1/2, Via1, Cont, GatPoly, S/D) share a label, rails excepted |
| offgrid | every vertex on every layer, and every placement, on `grid_nm` (5 nm) |
| tap_distance | in an array, no placed cell farther than `tap_max_pitch_nm`/2 (18 um) from a TAP in its own row; TAPs identified by cell name (`-rd tap_cells`, default `TAP`), boundary to boundary |

## Tests (tests/suites/40_qa_v1.py)

- 15 case recipes in tests/cases/, built by `build/gen/yarqgen`: a clean and a violating one per rule
  (`<rule>_ok.stick`, `<rule>_bad.stick`) plus `well_edges_bad_psd` (pSD half of well_edges). The clean
  case must give no item at all; the violating case items under its rule and under no other.
  tap_distance cases are fillers of 75 sites (36.0 um, exactly at the limit) and 76 sites, checked as
  TAP | cell | TAP.
- Every real cell (cells/*.stick, picked up by glob) and the library abutment array: no item.
- Planted faults on copies of real cells/arrays: a pin moved 5 nm off track; the VSS rail narrowed by
  40 nm over the last 240 nm at one edge (alone, and in a row); a TAP replaced by FILL in a 4-period
  long array whose TAPs sit at the maximum pitch (clean before, tap_distance only after); two pin nets
  given one label; a one-site gap in a row; a row placed 2 nm off grid.
- The deck runs on the kit's sg13g2_stdcell (report only: docs/kit-qa-v1.md).
- Speed: each line of build/reports/qa_v1.txt must be faster than the kit DRC time of the same input.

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
3-4 s. `make` writes build/reports/qa_v1.txt (per cell `qa=<items> qa_s=<t>`, and the array).
