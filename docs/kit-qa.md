# QA decks v1 and v2 on the kit's sg13g2_stdcell (report only, no pass mark)

`make kit-qa` only reports. tests/suites/40_qa_v1.py runs v1 on the kit itself and compares its findings
with the committed listing tests/cases/pt_qa_v1_kit.txt (docs/kit-qa-v1.md).

    make kit-qa     # mk/kitqa.mk: scripts/qa_v1.py kit and scripts/qa_v2.py kit, about 6.5 s (2 jobs; each 5-6.5 s)

Writes build/reports/qa_v1_kit.txt, build/reports/qa_v2_kit.txt (per rule: cells, items, kinds, examples,
not evaluated; then per cell), build/qa/kit/sg13g2_stdcell_qa_v1.lyrdb, build/kitqa/sg13g2_stdcell_qa_v2.lyrdb.
Inputs are the kit's own files, read at run time (none copied here): all 84 cells of
`libs.ref/sg13g2_stdcell/{lef,gds}`, the 1.2 V Liberty corners (typ_1p20V_25C, slow_1p08V_125C,
fast_1p32V_m40C) and `verilog/sg13g2_stdcell.v` + `sg13g2_udp.v`. v2's layers come from the kit's
`libs.tech/klayout/tech/sg13g2.map` (pin 8/2 and 10/2, labels 8/25 and 10/25, drawing 8/0 and 10/0,
DIEAREA 189/4) and its tech LEF (Via1 `TYPE CUT`); v1's template from its LEF and cells (docs/kit-qa-v1.md).

## v1 (template rules; details and examples: docs/kit-qa-v1.md)
| rule | cells | items |
|---|---|---|
| pin_on_track | 74 | 248: pins are pads around an off-grid access point, not centred on 480 x 420 crossings (inv_1 A centre 467.5, 1685) |
| well_edges | 27 | 232: NWell/pSD steps in sequential cells (dfrbp*, dlhq_1 ...), side offsets other than 240/70 (nor2b_1, decap_4) |
| edge_margin_active, edge_margin_cont, edge_margin_well | 84 each | 367, 1910, 252: the kit's own template (tie Activ and contacts under the rails, other transistor heights, other well and implant edges; docs/qa-v1.md) |
| edge_margin_metal1 | 1 | 2: nor3_2 has a Metal1 strap 5 nm beyond its right edge |
| boundary, rail_width, pin_label, offgrid, tap_distance, edge_margin_poly, edge_margin_metal2, edge_margin_via | 0 | 0 |

## v2 (views against each other)
Compared: 84 macros, 1317 LEF pin rectangles, 451 GDS pin shapes; per corner 283 ports, 60 output
functions (452 input vectors), 193 delay arcs and 72 timing checks found in both views.
Counts under two rule texts of lef_pin_on_gds / lef_obs: *strict* = commit 077727b (a LEF pin lies on
the 8/2 pin marking; all other Metal1 under OBS), *conductor* = the rule being introduced beside this work
(a LEF pin may cover the drawn Metal1 holding its pin shapes; LEF PIN metal needs no OBS).

| rule | strict: cells / items | conductor: cells / items | what |
|---|---|---|---|
| lef_pin_on_gds | 80 / 891 | 1 / 2 | strict: 282 of 451 pins (158 of 168 power, 124 of 283 signal) are drawn wider in LEF than their 8/2 marking, every rectangle on drawn Metal1 of the net: a21o_1 X (0.205,0.885;1.225,1.145) 0.27 um2 outside; a21oi_1 VSS strap (1.855,-0.22;2.115,1.32). Both: sdfbbp_1 PIN D has a Metal1 rectangle (1.68,1.62;2.05,2.055) but the GDS marks D only on Metal2 (10/2); since the Metal2 port is compared layer by layer (0e82088) its Metal2 rectangle (1.645,1.58;2.205,1.86) is a second item (no 10/2 shape labelled D there) |
| gds_pin_in_lef | 0 | 0 | every labelled 8/2 and 10/2 shape is inside its LEF PIN |
| lef_size | 0 | 0 | SIZE/ORIGIN/FOREIGN equal the 189/4 box in all 84 |
| lef_obs | 80 / 678 | 0 | strict: all 678 are Metal1 under a LEF PIN rectangle but not marked 8/2 (same metal as above, e.g. a21o_1 (1.455,0.22;1.715,0.965)); none is bare |
| lef_pin_access | - | 8 / 13 | see below |
| lib_v_pins | 0 | 0 | same cells, pins, directions in all three corners |
| lib_v_function | 0 | 0 | including 6 three-state cells (ebufn/einvn, Z compared) and mux2/mux4 through the UDP tables |
| lib_v_arcs | 0 | 0 | specify paths (also `(posedge A => (X : A))`) = delay arcs; `$setuphold/$recrem/$width` = setup/hold, recovery/removal, min_pulse_width arcs |

Not evaluated (counted, not items): **lib_v_function 23 outputs in 16 cells** -- sequential: Q/Q_N of
the ff cells (dfrbp*, dfrbpq*, sdfrbp*, sdfrbpq*, sdfbbp_1) and latches (dlhq_1, dlhr_1, dlhrq_1, dllr_1,
dllrq_1) read the state IQ/IQN; GCLK of lgcp_1/slgcp_1 is a statetable `state_function`; their models
go through sequential UDPs (ihp_dff_r, ihp_latch ...). Their pins and arcs are compared. **lef_pin_on_gds 1**:
sdfbbp_1 PIN D's Via1 rectangle (a cut layer has no pin purpose in the GDS). sighold (one inout) has no
output to compare. A planted swap of A0/A1 in a copy of the mux2 model and a removed `$recrem` were
reported (lib_v_function, lib_v_arcs), so the clean Liberty/Verilog result is not an empty comparison.

### lef_pin_access (findings, no pass mark)
Grid from the kit's tech LEF (`sg13g2_tech.lef`: Metal2 PITCH 0.48 OFFSET 0, Metal1 PITCH 0.42 OFFSET 0;
`scripts/qa_v2.py kit` passes `-rd m2_tracks=480:0 -rd m1_tracks=420:0`). 283 signal pins, 795 track
crossings on their Metal1, 651 access points (417 with the via's Metal1 pad wholly inside the PORT: the
kit's pins are pads, not 0.16 um straps). **13 pins in 8 cells have none** (0.23 s):
- 11: a crossing lies on the pin but the via's Metal1 pad (either way) leaves the PORT and comes within
  M1.b of another net: a21o_1 A2 (2.76,0.405;3.11,0.965: at (2.88, 0.84) the 0.29 um pad reaches 0.02 um
  above the pin, 0.16 um below VSS at y 1.145; turned, 0.16 um from the VSS strap at x 2.575), a21o_2 A1,
  a221oi_1 A2, dlhrq_1 GATE and RESET_B, mux4_1 S1, or4_1 C, or4_2 C, sdfbbp_1 RESET_B, SET_B, D;
- 2: no crossing on the pin at all: sdfbbp_1 SCE (1.05,1.75;1.435,2.295) and SCD (0.51,1.355;0.84,2.325).
No kit pin failed on Metal2 (the kit cells have little in-cell Metal2). These pins are pads placed
around off-grid access points (v1's pin_on_track, 248 items), and OpenROAD reaches them off the tracks.
With the track grid of the flow's kit platform instead (`$FLOW_HOME/platforms/ihp-sg13g2/make_tracks.tcl`:
Metal2 x pitch 0.42, Metal1 y pitch 0.48, which differs from the tech LEF) 153 pins in 72 cells have none,
yet the flow routes the kit's cells: the rule measures a library's promise of on-track pins (ours), not
routability by DRT, which also uses off-track access points.
