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
| active to side edge | >= 0.18 | Act.b 0.21 between abutting cells, and pSD.d 0.18 to a TAP's edge-to-edge tie implant |
| wires to side edge | >= 0.09 (poly and Metal1) | half of Gat.b / M1.b |
| devices | sg13_lv_nmos / sg13_lv_pmos, L 0.13, 1.2 V; X1 = 0.74 / 1.12 | the kit's X1 widths |

## Tap policy
Logic cells are tapless. `TAP` (2 sites, 0.96) holds a P+ substrate tie on VSS (0.25..0.55, pSD edge to edge)
and an N+ well tie on VDD (2.84..3.14, in NWell). LU.a/LU.b allow 20 um from any N+/P+ active to its tie,
so ties may be 40 um apart; we state a maximum TAP pitch of **36 um** (`tap_max_pitch_nm`), leaving 2 um of
margin for the tie's own inset and the cell's width. A cell tested alone is placed TAP | cell | TAP.

## Generator rules drawn from the kit (tech/yarq.tech)
Contact-to-gate pitch 0.255 (Cnt.a/2 + Cnt.f + Gat.a/2), uncontacted gate pitch 0.48 (poly pad + Gat.b),
diffusion break 0.51 (Act.b + two Cnt.c), S/D end extension 0.23 (Act.c), Metal1 min area 0.09 (M1.d).

## Split gates
A gate column may carry two nets (`g NNET PNET`): the poly is cut between the two contact rows, the NMOS
half contacted on the row at 1.26 and the PMOS half on the row at 1.74; the two 0.30 pads keep Gat.b 0.18.
Transmission gates (MX2_X1) use it: one column holds the NMOS on SN and the PMOS on S.
