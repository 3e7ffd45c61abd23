# CMPENCN_X1

Function: `GN = A | !B`

Function: `EQN = A ^ B`

Area: 17.7408 um2 (5.28 um x 3.36 um, site yarq8t). Schematic: `cells/CMPENCN_X1.cdl`; recipe: `cells/CMPENCN_X1.stick`.

![CMPENCN_X1 layout](img/CMPENCN_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 3.330 | 3.302 |
| B | 5.202 | 5.233 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| GN | 0.269 | 86 |
| EQN | 0.192 | 61 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A&!B: 246.7, !A&B: 231.2, A&!B: 165.2, A&B: 240.2

Delay A -> GN (positive_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 63.20 / 81.06 | 169.9 / 237.9 | 360.4 / 518.7 | 889.5 / 1299 |
| 0.3294 | 158.3 / 170.8 | 266.5 / 329.8 | 456.9 / 611.1 | 986.1 / 1392 |
| 2.5074 | 360.2 / 335.5 | 498.5 / 515.6 | 690.6 / 799.1 | 1220 / 1581 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 229.0 / 294.8; slow_1p08V_125C 332.8 / 452.6; fast_1p32V_m40C 158.3 / 206.0

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->GN positive_unate, B->GN negative_unate, A->EQN non_unate, B->EQN non_unate.
