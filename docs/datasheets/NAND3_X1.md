# NAND3_X1

Function: `Y = !(A & B & C)`

Area: 9.6768 um2 (2.88 um x 3.36 um, site yarq8t). Schematic: `cells/NAND3_X1.cdl`; recipe: `cells/NAND3_X1.stick`.

![NAND3_X1 layout](img/NAND3_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 3.081 | 3.042 |
| B | 3.142 | 3.110 |
| C | 3.248 | 3.246 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| Y | 0.186 | 59 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A&!B&!C: 57.73, !A&!B&C: 40.80, !A&B&!C: 37.30, !A&B&C: 34.92, A&!B&!C: 41.12, A&!B&C: 35.27, A&B&!C: 37.48, A&B&C: 162.1

Delay A -> Y (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 29.02 / 53.66 | 136.2 / 280.7 | 327.0 / 690.6 | 856.1 / 1831 |
| 0.3294 | 103.0 / 122.7 | 271.2 / 375.5 | 462.3 / 786.4 | 992.5 / 1927 |
| 2.5074 | 205.0 / 270.0 | 708.2 / 827.5 | 1183 / 1388 | 1936 / 2576 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 203.6 / 329.8; slow_1p08V_125C 279.9 / 517.7; fast_1p32V_m40C 152.1 / 234.6

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->Y negative_unate, B->Y negative_unate, C->Y negative_unate.
