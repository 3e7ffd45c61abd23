# Yarq row template `yarq8t`

Every number below is read by the generator, the decks and the scripts from one file,
`tech/yarq.tech`; this page explains them. Units: um (the file holds nm).

| item | value | why |
|---|---|---|
| SITE name | `yarq8t` | CLASS CORE, SYMMETRY Y |
| row height | **3.36** | 8 Metal1 tracks of 0.42; also 7 Metal2 pitches of 0.48, so tracks line up in every row; 0.889 x the kit's 3.78 |
| site width | **0.48** | one Metal2 pitch (vertical tracks at x = k * 0.48) |
| Metal1 rails | **0.28** wide, centred on the bottom (VSS) and top (VDD) edge | below M1.e's 0.30 "wide" limit, so 0.18 spacing holds next to them; the PDN followpin width |
| pin tracks | Metal1 pin squares (0.16 x 0.16, Metal1 8/2) centred on crossings of y = k * 0.42 (k = 1..7) and x = k * 0.48 | a router drops a Via1 on any pin square |
| NMOS active | top edge at 1.04, grows down to at most 0.30 (Wn <= 0.74) | poly-contact row at 1.26 keeps Cnt.e 0.14 |
| PMOS active | bottom edge at 1.96, grows up to at most 3.09 (Wp <= 1.13) | poly-contact row at 1.74 keeps Cnt.e; Gat.c endcaps of mirrored rows keep Gat.b |
| poly-contact rows | 1.26 (track 3) and 1.74 | the two 0.30 poly pads keep Gat.b 0.18 between them, so two gates can be contacted in one column |
| NWell | x: cell edge to cell edge (offset 0); y: 1.47 to 3.36 + 0.31 | NW.c/NW.d 0.31 from both actives; mirrored rows share it |
| pSD | x: cell edge to cell edge (offset 0); y: 1.47 to 3.36 + 0.03 | pSD.i 0.30 around PMOS gates of 1.12; mirrored rows share it |
| active to side edge | >= 0.18 | Act.b 0.21 between abutting cells, and pSD.d 0.18 to a TAP's edge-to-edge tie implant (all edge margins: [Abutment margins](#abutment-margins)) |
| wires to side edge | >= 0.09 (poly and Metal1) | half of Gat.b / M1.b |
| devices | sg13_lv_nmos / sg13_lv_pmos, L 0.13, 1.2 V; X1 = 0.74 / 1.12 | the kit's X1 widths |

## Abutment margins
Every cell abuts every other cell: beside it in its row, in R0 or MY, and across either rail in the mirrored
row (MX or R180) at any site offset, so that NMOS halves face each other across VSS and PMOS halves across VDD.
No cell knows its neighbour, so each layer keeps from each edge of the cell a margin such that any two cells
that both keep it meet the kit's rules between them. Distances are measured inward from the prBoundary
(a shape beyond the boundary has a negative distance). Each figure below is written `value = formula` of
tech/yarq.tech keys (um; the file holds nm) and tests/suites/40_qa_v1.py holds each to its formula; QA deck
v1 checks each margin under the rule named in the last column (docs/qa-v1.md).

<!-- abutment-margins -->
| layer | left / right edge | bottom (VSS) / top (VDD) edge | kit rule it protects | QA rule |
|---|---|---|---|---|
| Metal1 rails | run through both side edges; cross-section there exactly 0.28 = `rail_width_nm` | centred on the edge line, 0.14 = `rail_width_nm / 2` on either side: the mirrored row's rail is the same shape | abutting rails merge into one line with no notch (M1.b); 0.28 < 0.30 keeps M1.e's wide-line spacing away | rail_width |
| Metal1, other (straps, wires, pins, Via1 pads) | >= 0.09 = `m1_space_nm / 2`, straps hanging from a rail included | not joined to a rail: >= 0.32 = `rail_width_nm / 2 + m1_space_nm`; nothing beyond a side edge or a rail's outer edge | M1.b 0.18 = `m1_space_nm` with the neighbour's Metal1 beside; across a rail, M1.b from the rail both rows share | edge_margin_metal1 |
| Metal2 (cells with `route metal2`) | >= 0.105 = `m2_space_nm / 2` | >= 0.105 = `m2_space_nm / 2` | M2.b 0.21 = `m2_space_nm` with the neighbour's Metal2 | edge_margin_metal2 |
| Via1 (cells with `route metal2`) | >= 0.11 = `via1_space_nm / 2` | >= 0.11 = `via1_space_nm / 2` | V1.b 0.22 = `via1_space_nm` with the neighbour's Via1 | edge_margin_via |
| Cont | >= 0.09 = `cont_space_nm / 2` | >= 0.09 = `cont_space_nm / 2` | Cnt.b 0.18 = `cont_space_nm`; at a side edge also Cnt.g1 0.09, a contact on N+ from the neighbour's pSD drawn to its edge | edge_margin_cont |
| GatPoly | >= 0.09 = `poly_space_nm / 2` | >= 0.09 = `poly_space_nm / 2` | Gat.b 0.18 = `poly_space_nm` with the neighbour's poly; Gat.d 0.07 = `poly_active_space_nm` to the neighbour's Activ follows | edge_margin_poly |
| Activ | >= 0.18 = `side_margin_active_nm` | >= 0.105 = `act_space_nm / 2` | Act.b 0.21 = `act_space_nm`; beside a TAP, whose tie implant runs to its side edges, N+ Activ keeps pSD.d 0.18; across VDD, an N+ tie keeps pSD.d1 0.03 from the row's pSD that reaches 0.03 = `psd_top_ext_nm` across | edge_margin_active |
| Activ under GatPoly (transistors) | as Activ; with Act.c 0.23 = `sd_ext_nm` an NFET gate lies >= 0.41 = `side_margin_active_nm + sd_ext_nm` from the edge | bottom >= 0.30 = `n_active_min_bottom_nm`; top >= 0.27 = `row_height_nm - p_active_max_top_nm` | beside a TAP: pSD.j 0.30 from its tie implant on the shared edge; bottom: pSD.j 0.30 from a tie implant of the row below, even one drawn to the shared edge; top: the PFET gates keep pSD.i 0.30 inside their own pSD, which ends 0.03 = `psd_top_ext_nm` across; both: Gat.c endcaps of 0.18 = `poly_endcap_nm` end 0.12 = `n_active_min_bottom_nm - poly_endcap_nm` and 0.09 = `row_height_nm - p_active_max_top_nm - poly_endcap_nm` from the edge, the GatPoly margin | edge_margin_active |
| NWell | on the edge: 0 = `nwell_side_offset_nm` | lower edge at 1.47 = `nwell_bottom_nm`; upper edge 0.31 = `nwell_top_ext_nm` beyond the top edge | abutting wells merge, no gap or notch (NW.b 0.62); across VDD the two rows' wells overlap by 0.62 = `2 * nwell_top_ext_nm` | well_edges (sides, lower edge), edge_margin_well (upper edge) |
| pSD over the PMOS (touching NWell) | on the edge: 0 = `psd_side_offset_nm` | lower edge at 1.47 = `psd_bottom_nm`; upper edge 0.03 = `psd_top_ext_nm` beyond the top edge | abutting implants merge (pSD.b 0.31 = `psd_space_nm`); pSD.i 0.30 around PFET gates up to the template's widest PMOS; the row across keeps its N+ pSD.d1 0.03 from it (Activ margin) | well_edges (sides, lower edge), edge_margin_well (upper edge) |
| pSD of a tie (off NWell: TAP) | on the edge (0 = `psd_side_offset_nm`) or >= 0.31 = `psd_space_nm` from it | >= 0.155 = `psd_space_nm / 2` | pSD.b 0.31 = `psd_space_nm` with the neighbour's implant, which may lie on the shared side edge or 0.155 across the rail; pSD.d and pSD.j with the neighbour's N+ Activ and NFET gates (their margins above) | edge_margin_well |
| nSD | not drawn: N+ is Activ outside pSD | not drawn | | |
<!-- /abutment-margins -->

What the cells draw: NMOS Activ grows down from 1.04 = `n_active_top_nm` to at most
0.30 = `n_active_min_bottom_nm` above the bottom edge, PMOS Activ up to at most
0.27 = `row_height_nm - p_active_max_top_nm` below the top edge (the generator refuses a wider `run`); every
Activ keeps 0.18 = `side_margin_active_nm` from the side edges; the router checks every poly, Metal1, Metal2
and Via1 piece against the side edges at half its spacing and against the rails at M1.b. The TAP's ties sit
0.255 = `tap_tie_inset_nm` from its side edges, 0.25 = `tap_ptie_bottom_nm` and
0.32 = `row_height_nm - tap_ntie_top_nm` from its bottom and top edges; its tie implant runs edge to edge,
0.22 = `tap_ptie_bottom_nm - tap_psd_encl_nm` above the bottom edge. Above its N+ well tie the TAP draws pSD
edge to edge from 3.07 = `tap_top_psd_bottom_nm` to 0.03 = `psd_top_ext_nm` beyond its top edge (0.32 tall,
pSD.a 0.31; 0.03 = `tap_top_psd_bottom_nm - tap_ntie_top_nm` from the N+ tie, pSD.d1 0.03), like every
other cell's pSD: without it, a cell's pSD overhang above the shared VDD rail and the overhang of a
cell in the row across met at a single corner where TAPs sat diagonally to both, a neck that fails pSD.a
(found by the all-pairs array, docs/abutment.md). Every cell in cells/ keeps every margin
(the `qa_v1 cell` lines of tests/suites/40_qa_v1.py).

## Tap policy
Logic cells are tapless. `TAP` (2 sites, 0.96) holds a P+ substrate tie on VSS (0.25..0.55, pSD edge to edge)
and an N+ well tie on VDD (2.74..3.04, in NWell, under a pSD band 3.07..3.39 like the other cells' pSD). LU.a/LU.b allow 20 um from any N+/P+ active to its tie,
so ties may be 40 um apart; we state a maximum TAP pitch of **36 um** (`tap_max_pitch_nm`), leaving 2 um of
margin for the tie's own inset and the cell's width. A cell tested alone is placed TAP | cell | TAP.

## Generator rules drawn from the kit (tech/yarq.tech)
Contact-to-gate pitch 0.255 (Cnt.a/2 + Cnt.f + Gat.a/2), uncontacted gate pitch 0.48 (poly pad + Gat.b),
diffusion break 0.51 (Act.b + two Cnt.c), S/D end extension 0.23 (Act.c), Metal1 min area 0.09 (M1.d).

## Split gates
A gate column may carry two nets (`g NNET PNET`): the poly is cut between the two contact rows, the NMOS
half contacted on the row at 1.26 and the PMOS half on the row at 1.74; the two 0.30 pads keep Gat.b 0.18.
Transmission gates (MX2_X1) use it: one column holds the NMOS on SN and the PMOS on S.
