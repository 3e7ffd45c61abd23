# AND5_X1

Function: `X = A & B & C & D & E`

Area: 20.97 um2 (6.24 um x 3.36 um, site yarq8t). Schematic: `cells/AND5_X1.cdl`; recipe: `cells/AND5_X1.stick`.

![AND5_X1 layout](img/AND5_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 3.06 | 2.99 |
| B | 3.15 | 3.1 |
| C | 3.14 | 3.11 |
| D | 3.11 | 3.05 |
| E | 3.21 | 3.18 |

Leakage at typ_1p20V_25C (pW), 32 input states: mean 179, min 132 (!A&B&C&!D&E), max 345 (A&B&C&D&E); every state in the Liberty.

Delay A -> X (positive_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 125 / 67.1 | 350 / 156 | 747 / 308 | 1850 / 730 |
| 0.3294 | 207 / 165 | 433 / 258 | 830 / 411 | 1930 / 832 |
| 2.507 | 427 / 339 | 678 / 468 | 1080 / 624 | 2180 / 1050 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 397 / 217; slow_1p08V_125C 611 / 320; fast_1p32V_m40C 261 / 152

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->X positive_unate, B->X positive_unate, C->X positive_unate, D->X positive_unate, E->X positive_unate.
