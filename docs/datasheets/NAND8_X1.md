# NAND8_X1

Function: `Y = !(A & B & C & D & E & F & G & H)`

Area: 46.7712 um2 (13.92 um x 3.36 um, site yarq8t). Schematic: `cells/NAND8_X1.cdl`; recipe: `cells/NAND8_X1.stick`.

![NAND8_X1 layout](img/NAND8_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 3.090 | 3.035 |
| B | 3.306 | 3.284 |
| C | 3.041 | 2.984 |
| D | 3.355 | 3.326 |
| E | 3.029 | 2.971 |
| F | 3.360 | 3.333 |
| G | 3.108 | 3.052 |
| H | 3.287 | 3.260 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| Y | 0.277 | 88 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW), 256 input states: mean 406.0, min 306.6 (!A&B&!C&D&!E&F&!G&H), max 739.2 (A&B&C&D&E&F&G&H); every state in the Liberty.

Delay A -> Y (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 86.25 / 143.5 | 194.0 / 306.5 | 384.8 / 587.3 | 914.7 / 1368 |
| 0.3294 | 172.8 / 224.1 | 280.6 / 387.2 | 471.5 / 668.3 | 1001 / 1449 |
| 2.5074 | 324.2 / 426.3 | 433.6 / 591.2 | 624.3 / 872.4 | 1154 / 1653 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 248.6 / 355.2; slow_1p08V_125C 368.6 / 556.9; fast_1p32V_m40C 166.8 / 241.9

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->Y negative_unate, B->Y negative_unate, C->Y negative_unate, D->Y negative_unate, E->Y negative_unate, F->Y negative_unate, G->Y negative_unate, H->Y negative_unate.
