# AND2_X1

Function: `X = A & B`

Area: 9.6768 um2 (2.88 um x 3.36 um, site yarq8t). Schematic: `cells/AND2_X1.cdl`; recipe: `cells/AND2_X1.stick`.

![AND2_X1 layout](img/AND2_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 3.161 | 3.101 |
| B | 3.182 | 3.155 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| X | 0.3 | 95 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A&!B: 119.6, !A&B: 113.8, A&!B: 116.0, A&B: 145.5

Delay A -> X (positive_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 61.15 / 48.79 | 170.8 / 136.4 | 361.3 / 288.1 | 891.3 / 709.3 |
| 0.3294 | 140.0 / 130.2 | 254.4 / 223.7 | 445.1 / 375.7 | 974.3 / 797.1 |
| 2.5074 | 320.6 / 255.7 | 478.3 / 388.6 | 672.5 / 544.1 | 1203 / 967.9 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 220.8 / 191.5; slow_1p08V_125C 327.0 / 284.9; fast_1p32V_m40C 150.3 / 132.8

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->X positive_unate, B->X positive_unate.
