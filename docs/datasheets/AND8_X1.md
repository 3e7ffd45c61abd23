# AND8_X1

Function: `X = (A & B & C & D & E & F & G & H)`

Area: 50 um2 (14.88 um x 3.36 um, site yarq8t). Schematic: `cells/AND8_X1.cdl`; recipe: `cells/AND8_X1.stick`.

![AND8_X1 layout](img/AND8_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 3.07 | 3.02 |
| B | 3.26 | 3.23 |
| C | 3.03 | 2.97 |
| D | 3.33 | 3.3 |
| E | 3.05 | 2.99 |
| F | 3.34 | 3.31 |
| G | 3.13 | 3.07 |
| H | 3.28 | 3.25 |

Leakage at typ_1p20V_25C (pW), 256 input states: mean 484, min 385 (!A&B&!C&D&!E&F&!G&H), max 777 (A&B&C&D&E&F&G&H); every state in the Liberty.

Delay A -> X (positive_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 176 / 112 | 287 / 200 | 477 / 352 | 1010 / 773 |
| 0.3294 | 257 / 198 | 367 / 286 | 557 / 438 | 1090 / 859 |
| 2.507 | 458 / 349 | 569 / 438 | 759 / 590 | 1290 / 1010 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 336 / 255; slow_1p08V_125C 515 / 387; fast_1p32V_m40C 223 / 174

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->X positive_unate, B->X positive_unate, C->X positive_unate, D->X positive_unate, E->X positive_unate, F->X positive_unate, G->X positive_unate, H->X positive_unate.
