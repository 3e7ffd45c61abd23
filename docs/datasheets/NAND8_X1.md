# NAND8_X1

Function: `Y = !(A & B & C & D & E & F & G & H)`

Area: 46.77 um2 (13.92 um x 3.36 um, site yarq8t). Schematic: `cells/NAND8_X1.cdl`; recipe: `cells/NAND8_X1.stick`.

![NAND8_X1 layout](img/NAND8_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 3.09 | 3.03 |
| B | 3.31 | 3.28 |
| C | 3.04 | 2.98 |
| D | 3.35 | 3.33 |
| E | 3.03 | 2.97 |
| F | 3.36 | 3.33 |
| G | 3.11 | 3.05 |
| H | 3.29 | 3.26 |

Leakage at typ_1p20V_25C (pW), 256 input states: mean 406, min 307 (!A&B&!C&D&!E&F&!G&H), max 739 (A&B&C&D&E&F&G&H); every state in the Liberty.

Delay A -> Y (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 86.3 / 144 | 194 / 307 | 385 / 587 | 915 / 1370 |
| 0.3294 | 173 / 224 | 281 / 387 | 471 / 668 | 1000 / 1450 |
| 2.507 | 324 / 426 | 434 / 591 | 624 / 872 | 1150 / 1650 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 249 / 355; slow_1p08V_125C 369 / 557; fast_1p32V_m40C 167 / 242

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->Y negative_unate, B->Y negative_unate, C->Y negative_unate, D->Y negative_unate, E->Y negative_unate, F->Y negative_unate, G->Y negative_unate, H->Y negative_unate.
