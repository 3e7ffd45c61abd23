# AND8_X1

Function: `X = (A & B & C & D & E & F & G & H)`

Area: 49.9968 um2 (14.88 um x 3.36 um, site yarq8t). Schematic: `cells/AND8_X1.cdl`; recipe: `cells/AND8_X1.stick`.

![AND8_X1 layout](img/AND8_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 3.075 | 3.019 |
| B | 3.256 | 3.231 |
| C | 3.026 | 2.968 |
| D | 3.329 | 3.304 |
| E | 3.052 | 2.995 |
| F | 3.338 | 3.314 |
| G | 3.126 | 3.070 |
| H | 3.279 | 3.250 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| X | 0.3 | 95 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW), 256 input states: mean 484.4, min 385.1 (!A&B&!C&D&!E&F&!G&H), max 776.7 (A&B&C&D&E&F&G&H); every state in the Liberty.

Delay A -> X (positive_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 176.4 / 112.1 | 287.1 / 200.2 | 477.5 / 352.0 | 1007 / 773.3 |
| 0.3294 | 256.5 / 198.2 | 367.3 / 286.4 | 557.4 / 438.1 | 1088 / 859.4 |
| 2.5074 | 457.7 / 348.8 | 568.6 / 437.7 | 759.3 / 589.6 | 1289 / 1011 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 335.6 / 254.8; slow_1p08V_125C 514.9 / 387.4; fast_1p32V_m40C 222.7 / 173.7

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->X positive_unate, B->X positive_unate, C->X positive_unate, D->X positive_unate, E->X positive_unate, F->X positive_unate, G->X positive_unate, H->X positive_unate.
