# QA deck v1 on the kit's sg13g2_stdcell (findings of the kit, not pass marks for it)

Summary of both decks on the kit, and `make kit-qa`: docs/kit-qa.md. This file keeps v1's details.

Run: `scripts/qa_v1.py kit` (writes build/reports/qa_v1_kit.txt and build/qa/kit/*.lyrdb): all 84 cells
of `libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds`, 3-4 s in all.

Kit template given to the deck with `-rd`, taken from the kit's own files, not typed in:
site 480 x 3780 (LEF `SITE CoreSite`), tracks y = k·420 / x = k·480 (tech LEF Metal1/Metal2 PITCH,
OFFSET 0), and from the cells (value most cells use): rail width 440 (all 84 cells), NWell lower edge
1750 (72 cells; others 1595-1740), NWell 240 beyond the side boundary (80 cells), pSD over NWell from
1760 (72 cells), pSD 70 beyond the side boundary (75 cells; also 65/80/100/160).
Other numbers (grid 5, m1 space 180, TAP pitch) are ours; tap_distance does not apply (no arrays in
the file; the kit's cells carry their own taps).

These findings are a listing the tests hold the deck to: tests/suites/40_qa_v1.py runs the deck on the
kit and fails unless its items per rule and per cell equal `tests/cases/pt_qa_v1_kit.txt` (a change of
the deck or the kit shows there first; rewrite it with `python3 tests/suites/40_qa_v1.py kit-listing`
and say here why). The counts of that listing:

| rule | cells with findings | items |
|---|---|---|
| boundary | 0 | 0 |
| rail_width | 0 | 0 |
| pin_on_track | 74 | 248 |
| well_edges | 27 | 232 |
| pin_label | 0 | 0 |
| offgrid | 0 | 0 |
| tap_distance | 0 | 0 |
| edge_margin_active | 84 | 367 |
| edge_margin_poly | 0 | 0 |
| edge_margin_cont | 84 | 1910 |
| edge_margin_metal1 | 1 | 2 |
| edge_margin_metal2 | 0 | 0 |
| edge_margin_via | 0 | 0 |
| edge_margin_well | 84 | 252 |

The edge_margin rules came after the findings below were written (docs/qa-v1.md says what they find on
the kit), and well_edges then counted 231 items in 26 cells.

Findings:
- pin_on_track: 248 of the kit's 282 signal pins are not centred on a 480 x 420 crossing. 279 of them
  contain a crossing somewhere, but only 23 have their centre line on a vertical 480 track (e.g.
  sg13g2_inv_1: A 310..625 x 1520..1850, centre (467.5, 1685); Y 855..1085, centre x 970). The kit
  draws pins as wide pads around the access point, not on a track grid; a router reaches them by
  off-grid access, our cells by on-grid crossings.
- well_edges: 26 cells. 17 have NWell side edges off the 240 offset (nor2b_1/2, o21ai_1, dlhq_1,
  slgcp_1 reach 250-300 beyond the boundary on one or both sides; the rest step inside the cell); in 14 sequential/complex cells
  (dfrbp*, sdfrbp*, dlhq/dlhrq/dllr, lgcp, slgcp, mux4) NWell and pSD step down in the middle of the
  cell (lower edges 1595-1680 instead of 1750/1760), so the NWell is not one full-width band. 25 cells
  have a pSD side edge at another offset than 70 beyond the boundary (e.g. sg13g2_decap_4: 160).
- Clean in the kit: boundaries (whole sites, one row), rails exactly 440 at every edge, every pin
  labelled on 8/25 and no shared labels, everything on the 5 nm grid.
