# CMPENC_X1

Function: `G = !A & B`

Function: `EQ = !(A ^ B)`

Area: 24.192 um2 (7.2 um x 3.36 um, site yarq8t). Schematic: `cells/CMPENC_X1.cdl`; recipe: `cells/CMPENC_X1.stick`.

![CMPENC_X1 layout](img/CMPENC_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 8.137 | 8.060 |
| B | 9.074 | 9.088 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| G | 0.1937 | 62 |
| EQ | 0.1918 | 61 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A&!B: 218.2, !A&B: 315.2, A&!B: 236.5, A&B: 271.9

Delay A -> G (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 32.79 / 19.10 | 253.6 / 103.3 | 650.1 / 254.6 | 1752 / 676.2 |
| 0.3294 | 89.94 / 71.59 | 367.2 / 242.8 | 763.1 / 396.6 | 1866 / 818.3 |
| 2.5074 | 190.2 / 139.9 | 865.3 / 677.4 | 1515 / 1119 | 2681 / 1792 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 309.2 / 174.0; slow_1p08V_125C 453.9 / 239.6; fast_1p32V_m40C 213.9 / 137.9

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->G negative_unate, B->G positive_unate, A->EQ non_unate, B->EQ non_unate.
