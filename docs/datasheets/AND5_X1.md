# AND5_X1

Function: `X = A & B & C & D & E`

Area: 20.9664 um2 (6.24 um x 3.36 um, site yarq8t). Schematic: `cells/AND5_X1.cdl`; recipe: `cells/AND5_X1.stick`.

![AND5_X1 layout](img/AND5_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 3.056 | 2.991 |
| B | 3.154 | 3.096 |
| C | 3.137 | 3.112 |
| D | 3.108 | 3.050 |
| E | 3.212 | 3.184 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| X | 0.1972 | 63 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW), 32 input states: mean 178.8, min 132.4 (!A&B&C&!D&E), max 345.1 (A&B&C&D&E); every state in the Liberty.

Delay A -> X (positive_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 125.4 / 67.11 | 350.1 / 156.3 | 746.6 / 308.5 | 1850 / 730.3 |
| 0.3294 | 206.7 / 165.2 | 432.5 / 258.2 | 829.6 / 410.7 | 1932 / 832.3 |
| 2.5074 | 427.2 / 338.9 | 677.9 / 467.4 | 1076 / 623.7 | 2178 / 1048 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 396.9 / 217.3; slow_1p08V_125C 611.2 / 319.8; fast_1p32V_m40C 261.0 / 152.4

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->X positive_unate, B->X positive_unate, C->X positive_unate, D->X positive_unate, E->X positive_unate.
