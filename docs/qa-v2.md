# QA deck v2 (decks/qa_v2.py)

KLayout Python script that checks the library views against each other: the LEF abstract against the
cells' GDS, and the Liberty files against the Verilog models. It reads the views itself (LEF 5.8, Liberty,
Verilog), so it does not depend on the tools that wrote them.

    klayout -b -r decks/qa_v2.py -rd report=OUT.lyrdb \
        [-rd lef=lib/yarq.lef -rd gds_dir=build/gds] \
        [-rd liberty=lib/yarq_typ_1p20V_25C.lib,lib/yarq_slow_1p08V_125C.lib,lib/yarq_fast_1p32V_m40C.lib -rd verilog=lib/yarq.v] \
        [-rd m2_tracks=480:0 -rd m1_tracks=420:0] [-rd cells=CELL,...] [-rd summary=OUT.txt]

On the library: `make build/reports/qa_v2.txt` (mk/qa2.mk, part of `make`), which runs
`scripts/qa_v2.py lib`: every cell of cells/*.stick, all three Liberty corners. The report has one line a
cell (`CELL qa2=<items> <rule:count>...`), a `TOTAL` line and a `CHECKED` line counting what was compared
(macros, LEF pin rectangles, GDS pin shapes, ports, functions, input vectors, arcs found in both views),
and a `NOT_EVALUATED cell rule why` line for each thing the deck met but did not evaluate (a sequential
function; the tests hold our library to none). Items land in build/reports/qa_v2.lyrdb under the rule's
name, in the cell they were found in. A missing input (a view, a GDS) stops the deck or make with one line
naming the file; so does a deck run that exits 0 but writes no report, or does not print its last line
(`QA2 total`: it did not run to its end) or a readable `QA2 checked` line (scripts/qa_v2.py parse_output).

GDS conventions (tech/yarq.tech): Metal1 8/0, Metal1 pin 8/2, Metal1 text 8/25, Metal2 10/0, prBoundary
189/4, 1 nm units. A *GDS pin* is one polygon of the merged 8/2 shapes; its net is the 8/25 text inside it.
LEF geometry is placed into GDS coordinates by the macro's `FOREIGN cell x y` offset; the macro box is
`SIZE` at `-ORIGIN`.

| rule | text |
|---|---|
| lef_pin_on_gds | every LEF PIN rectangle lies on the GDS Metal1 (8/0) of its net, i.e. the pieces holding its pin shapes (8/2) labelled (8/25) with that name; a pin rectangle on another layer, a pin without PORT geometry, a pin defined twice are items |
| gds_pin_in_lef | every labelled GDS pin shape is covered by the LEF PIN of its net; a GDS pin without label or with labels of two nets, and a library cell with no MACRO, are items |
| lef_size | MACRO SIZE at its ORIGIN (and FOREIGN offset) equals the cell's one prBoundary box; a MACRO without GDS, defined twice, or FOREIGN naming another cell are items |
| lef_obs | OBS Metal1 covers all GDS Metal1 (8/0) that is neither a pin shape (8/2) nor under a LEF PIN rectangle; OBS Metal2 covers all Metal2 (10/0), the router's in-cell layer; OBS Via1 every Via1 cut (19/0) |
| lef_pin_access | every signal PIN (USE not POWER/GROUND) has an access point for a block router (below); a pin without one, or without PORT Metal1, is an item (one a pin) |
| lib_v_pins | Liberty and Verilog have the same cells, the same pins and the same directions (Liberty pg_pins are power pins, not logic ports); a Verilog statement the reader does not understand is an item here |
| lib_v_function | each Liberty output `function` equals the Verilog model's output over all input vectors (inputs = input/inout pins of either view); an output the model drives but Liberty gives no function is an item |
| lib_v_arcs | each specify path (`=>`, `*>`, lists, `if`/`ifnone` conditions) has a Liberty timing arc (`related_pin` -> pin) and each arc a specify path |

### lef_pin_access (LEF only; why: OpenROAD's DRT-0073 on pins that in-cell Metal2 had closed in, docs/blocks.md)
An access point is a crossing of a vertical Metal2 track (x = 0 + k*0.48 um) and a horizontal Metal1 track
(y = 0 + k*0.42 um, tech/yarq.tech), counted from the placed macro's lower left (LEF + ORIGIN), that lies on
the pin's PORT Metal1 and where (numbers in the deck's one table, kit rule names beside them):
- **Via1 and Metal1**: a 0.19 um Via1 (V1.a) with 0.01 um Metal1 enclosure (V1.c) and 0.05 um endcaps on one
  opposite pair (V1.c1): a 0.29 x 0.21 or 0.21 x 0.29 pad (the kit's Via1_XX/YY). It lies inside the PORT
  Metal1, or the part of it outside the PORT keeps 0.18 um (M1.b, euclidean) from OBS Metal1 and from the
  other pins' Metal1. (Inside-only is not the rule: our pins are 0.16 um Metal1 (M1.a), narrower than the
  0.19 um cut; read that way 76 of 80 pins were items. The deck counts crossings with the pad wholly
  inside as `access_via_in_port`: 8 of 276.)
- **Metal2 pad**: 0.20 um wide on the track (M2.a; 0.19 + 2 x 0.005, M2.c), grown to 0.144 um2 (M2.d) =
  0.72 um along the track, either holding the via with 0.05 um endcaps along the track (M2.c1; the kit's
  Via1_XY_s) or beside a turned 0.29 x 0.20 pad (M2.c1 across the track, the kit's Via1_XX/YX), at any
  position along the track (a router leaves the via up or down; every position is tried exactly), keeps
  0.21 um (M2.b, euclidean) from every OBS Metal2 and every other pin's Metal2 of the macro; the pin's own
  PORT Metal2 is its net. M1.e/M2.e (0.22/0.24 um) need a parallel run > 1 um, longer than either pad.
- **Via1 space**: the via keeps 0.22 um (V1.b, euclidean) from every cut of the cell's own (OBS Via1).
- **On Metal2**: a pin whose PORT holds Metal2 (in-cell Metal2 joined through Via1) and has no such crossing
  is reached on that Metal2 itself where a vertical Metal2 track meets it at a Metal1 track's height and the
  Metal2 pad above keeps M2.b (`access_points_m2`; 9 on the library, for A21OI_X2 A2, CMPENC_X1 A,
  XNOR2_X2 A, whose track crossings are all within V1.b of their own off-grid cuts).

Why V1.b (issue 15): views/lef.py wrote no Via1, so the block router placed its Via1 on A21OI_X2's pin A2 at
(3.36, 1.68) in the cell, 5 nm from the cell's own cut at x 3.07-3.26: the kit DRC found V1.b twice in the
routed alu32. The LEF now lists every Via1 cut under OBS (a router keeps V1.b only from cuts it sees);
alu32 then routed with DRC 0.
The deck types no layer or track of ours: `scripts/qa_v2.py` passes them from tech/yarq.tech (`-rd pin_layers,
obs_layers, boundary, join, m2_tracks, m1_tracks`; the deck stops with one line when one is missing).
Another library passes its grid with `-rd m2_tracks=PITCH:OFFSET -rd m1_tracks=PITCH:OFFSET` (nm);
`scripts/qa_v2.py kit` reads the kit's from its tech LEF (Metal2/Metal1 PITCH and OFFSET). Only the placed
(N) orientation is checked; our grid has offset 0 and the cell sizes are multiples of the pitches, so
flipped rows put the same crossings on tracks. Cost: 0.2 s on the library (80 pins, 276 crossings).

Readers:
- LEF: MACRO, SIZE, ORIGIN, FOREIGN, PIN (DIRECTION, USE, PORT with LAYER/RECT/POLYGON), OBS.
- Liberty: groups and attributes, `\` line continuations, comments; `cell`, `pin`, `pg_pin`, `timing`
  (`related_pin` may list several pins). Function operators with Liberty precedence: `'` and `!`, then `^`,
  then `&` `*` and juxtaposition, then `+` `|`; constants 0 and 1. `bus` pins stop the deck (not used here).
- Verilog: `module` with ANSI or plain port lists, instances of other modules of the file (named or positional connections), `input`/`output`/`inout`, `wire`, `supply0/1`, `assign`
  (`! ~ & | ^ ~^ ^~ ~& ~| == != && || ?:`, `1'b0/1'b1`), gate primitives `and or nand nor xor xnor buf not`
  with optional instance name and delay, internal nets evaluated through any depth (loops and undriven nets
  are items), `specify` blocks; compiler directives are ignored.

## Tests (tests/suites/45_qa_v2.py)

- 28 cases (32 files) in tests/cases/qa_v2/: for each of the 8 rules a clean case (`<rule>_ok`) and one or more
  violating ones (`<rule>_bad[_what]`, 20 in all). The clean case must give no item at all and must have
  compared something (lef_pin_access_ok: an access point for every pin); a violating case items under its
  rule and under no other; a case with a `# expect: rule=N "text" ...` line must give exactly N items
  under that rule, each quoted text in one of them (the lef_pin_access cases have one); an `expect:` line
  it cannot read fails the case.
  - LEF rules: a `.lef` per case, checked against the cells of its MACROs, described in `<cell>.layout`
    (boxes and texts; the suite writes their GDS). QAC, four sites: rails, pin A (two squares on a strap),
    pin B (one square), pin Y (two squares on a strap), an internal wire, a wire joined to the rail, a
    Metal2 wire; every pin centre on a track crossing with room for a block router's via (A, Y and B
    0.32 um apart, the internal wires 0.32 um right of Y), each PORT the pin's whole Metal1 piece.
    QAO: two sites, one pin square between the Metal1 tracks. The `lef_size_ok` abstract is drawn 0.48 um
    left of the GDS and brought back by `ORIGIN 0.48 0` and `FOREIGN QAC -0.48 0`.
  - Liberty rules: cells QENC (the comparator encoder), QMRG (merge), QTIE, QTAP. A violating case holds
    only the view it changes; the other comes from `<rule>_ok`. The clean cases use three notations on each
    side (Liberty `!A & B`, `A' B`, `G1 + EQ1 * G0`; Verilog assigns, gate primitives with internal wires,
    `?:`, specify paths with `if`, `ifnone`, `*>` and lists).

  | case | what is wrong |
  |---|---|
  | lef_pin_on_gds_bad | pin A's rectangle reaches 40 nm beyond its pin square |
  | lef_pin_on_gds_bad_net | pin A also claims Y's upper pin square |
  | gds_pin_in_lef_bad | PIN B left out |
  | gds_pin_in_lef_bad_shape | pin Y lists its strap and one of its two pin squares |
  | lef_size_bad | SIZE one site too wide |
  | lef_size_bad_origin | ORIGIN 0.48 0 without the matching FOREIGN |
  | lef_obs_bad | OBS Metal1 over the lone internal wire left out |
  | lef_obs_bad_m2 | OBS Metal2 left out |
  | lef_pin_access_bad | OBS Metal2 over pin A's span: the via fits, no Metal2 pad keeps M2.b (1 item, PIN A) |
  | lef_pin_access_bad_m1 | OBS Metal1 0.18 um right of pin B's square: the via's Metal1 pad would come 0.155 um from it (1 item, PIN B) |
  | lef_pin_access_bad_offgrid | cell QAO: pin A's square between two Metal1 tracks (1 item, PIN A, no crossing) |
  | lef_obs_bad_via1 | OBS Via1 over the in-cell cut left out (1 item) |
  | lef_pin_access_bad_v1 | an OBS Via1 cut 0.13 um right of pin B's only crossing (1 item, PIN B, V1.b) |
  | lef_pin_access_ok_m2 | cell QAM: pin A's one crossing within V1.b of its own cut, reached on its PORT Metal2 (0 items) |
  | lef_pin_access_bad_m2 | the same with OBS Metal2 0.26 um apart above and below the track: no Metal2 pad fits (1 item, PIN A) |
  | lib_v_pins_bad | an extra Liberty input C |
  | lib_v_pins_bad_dir | pin A inout in Liberty, input in Verilog |
  | lib_v_pins_bad_cell | a module missing from the Verilog |
  | lib_v_function_bad | A and B swapped in QENC's G function |
  | lib_v_function_bad_const | QTIE's function 0, model 1 |
  | lib_v_function_bad_missing | an output with no function |
  | lib_v_arcs_bad | specify paths B => EQ missing |
  | lib_v_arcs_bad_spec | an extra specify path G0 => EQ |
  | lib_v_arcs_bad_lib | a Liberty arc G0 -> G missing |

- The real library (lib/yarq.lef with build/gds, the three lib/yarq_*.lib with lib/yarq.v): no item for any
  cell of cells/*.stick and nothing left unevaluated; the deck must have compared every macro, every recipe
  output's function in each corner, and some arcs and pin rectangles (a clean result from an empty
  comparison fails). A missing lib/ file or GDS is a FAIL naming it.
- Planted faults on copies of the real views (build/qa2/tests/faults/). Caught means the deck ran to its end
  and its items under the fault's rule in CMPENC_X1 name the fault, with no item in any other cell:
  CMPENC_X1's LEF pin A moved one site (0.48 um) (lef_pin_on_gds: `PIN A rectangle ... outside the GDS
  conductor of pin A`); its OBS block dropped (lef_obs: Metal1 `neither a pin shape nor under OBS Metal1`);
  its SIZE one site wider (lef_size: the new SIZE against the prBoundary); an OBS Metal2 rectangle over pin
  B's Metal1 bounding box added to its OBS (exactly one lef_pin_access item, `PIN B: ... Metal2 pad ...
  (M2.b)`; pin A, used before, is reached on its own PORT Metal2 and its item named V1.b at its crossings,
  not the Metal2 that was closed); A and B swapped in its Liberty functions and in the logic of its Verilog
  model (lib_v_function: `... differs from the Verilog model`); one of its Liberty timing arcs removed
  (lib_v_arcs: the specify path of that arc's related pin `has no Liberty timing arc`).
- A missing LEF stops the deck with a line naming the file; build/reports/qa_v2.txt has a `CELL qa2=0` line
  for every cell, `TOTAL qa2=0 ... cells=N` over all of them, a CHECKED line that compared every macro,
  functions, arcs and pin rectangles, and no NOT_EVALUATED line or line it cannot read.
- Removed and garbled inputs (`input_qa_v2_*`, tests/lib/damage.py): each judge of the suite takes what it
  reads (a deck report, the deck's printed lines, make's report) as parameters and is run again on damaged
  copies in build/qa2/tests/damaged, each of which must fail naming the damage: a case's report removed,
  truncated, without its items, with the pin of its expected item renamed, its `expect:` count no number; a case's deck output without
  its `QA2 total` line, without or with a garbled `QA2 checked` line; the library's report removed and
  truncated, its deck output cut in half, with its macro count changed and with a `not_evaluated` line;
  the pin-access fault's report removed, without its items, with M2.b changed to M1.b in its item; make's
  report removed, truncated, without CMPENC_X1's line, with `TOTAL qa2=3`, without its CHECKED line, with a
  NOT_EVALUATED line; lib/yarq.lef removed; the missing-input message without the file's name. None of
  them runs the deck again.

## 8-bit comparator in Icarus (tests/cases/cmp8, tests/suites/60_cmp8_icarus.py)

`cmp8.v` is the paper's G/EQ tree, structural, from the cells' Verilog models in lib/yarq.v: eight
CMPENC_X1 (G = !A & B, EQ = !(A ^ B)), merges CMPMRG_X1 (G = G1 | EQ1 & G0, EQ = EQ1 & EQ0) of bits
(1,0) (3,2) (5,4) (7,6), then [3:0] [7:4], then [7:0]; A_LT_B = G, A_EQU_B = EQ, A_GT_B = NOR2_X1(G, EQ).
`tb_cmp8.v` runs all 65536 (A, B) pairs against A<B, A==B, A>B (`!==`, so X or Z is a mismatch), prints
`CMP8 checked=65536 mismatches=N` and ends in `$fatal` on any mismatch. Compiled with
`iverilog -g2012 -gspecify` (the models' specify delays active, 5 ns a vector). The suite fails when
lib/yarq.v or one of the three modules is missing, and plants A and B swapped at instance enc3 in a copy
of the netlist (build/cmp8/cmp8_swapped.v), which must fail (2048 mismatches with correct models).

## Timing

Each deck run costs about 1.5 s of KLayout start-up; the checks themselves take under 0.1 s on the case
files and about 1 s on a 20-cell library (LEF vs GDS, three Liberty corners against the models);
lef_pin_access 0.2 s of that on the 25-cell library, 0.23 s on the kit's 84 cells. Suite 45 (28 cases,
library, 7 faults, 25 damaged inputs): 185 s user + 14 s system CPU, 201 s wall, pinned to one core beside
other jobs (the damaged inputs add no deck run; the suite without them took 179 + 13 s the same way). Suite 60: about 1 s (0.4 s a simulation).

## First run on the views (before lib/ was committed)

Run on views written by views/lef.py, views/verilog.py and char/liberty.py into build/ from the 20 cells
built at the time (one Liberty corner, from an older characterisation JSON): lef_pin_on_gds,
gds_pin_in_lef, lef_size clean for all 20 macros (161 pin rectangles against 161 GDS pin shapes); 15
functions and 25 arcs agree between Liberty and Verilog. Findings: lef_obs on AND3_X1, AND4_X1,
CMPMRG_X1, CMPMRGN_X1, XNOR2_X1 -- their in-cell Metal2 (router layer) has no OBS Metal2 in the LEF, so a
router could short to it; lib_v_pins on AND3_X1 and CMPMRG_X1 (missing from that older JSON's Liberty).

## lef_pin_access on the library (first run)

25 cells, 80 signal pins, 276 track crossings on their Metal1, 209 access points; one item:
**XNOR2_X1 PIN Y** (x = 3.36, crossings y = 1.26, 1.68, 2.10). At 1.26 the via fits but the Metal2 pad
does not: OBS Metal2 (2.93-3.13, 0.695-0.985) is 0.13 um to the side, so the pad's lower end must stay
0.165 um above 0.985 (euclidean M2.b), i.e. at 1.15; with its endcap it reaches 1.115 (the turned pad comes
0.195 um from that corner). At 1.68 the via's Metal1 pad overhangs Y's 0.16 um strap by 25 nm and comes
0.175 um from OBS Metal1 at x 3.64 (M1.b 0.18); at 2.10 0.175 um from VDD's Metal1 strap at x 3.64. The
generator reserves the cut and the Metal2 of a pin's access crossing but not its Metal1 pad (gen/route/
router.cpp, "Metal1 on other tracks keeps its spacing from the pad anyway"): on this template a strap 0.20
um from its neighbour leaves 0.175 um beside the pad. Fixed in the generator: the whole access stack,
Metal1 pad included, is now reserved (and, being room and not metal, left out of the minimum-area count:
counting it let a 0.080 um2 Metal1 island through in XNOR2_X2, which the kit DRC caught as M1.d). Six cells
re-routed at the same widths (AND3_X1, AND8_X1, CMPENC_X1, CMPMRG_X1, XNOR2_X1, XNOR2_X2); the library now
gives 0 items: 80 pins, 273 crossings, 206 access points, 8 with the via wholly inside the PORT.
