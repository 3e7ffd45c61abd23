# CMPENC_X1

Function: `G = !A & B`

Function: `EQ = !(A ^ B)`

Area: 19.3536 um2 (5.76 um x 3.36 um, site yarq8t). Schematic: `cells/CMPENC_X1.cdl`; recipe: `cells/CMPENC_X1.stick`.

![CMPENC_X1 layout](img/CMPENC_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 5.276 | 5.350 |
| B | 3.188 | 3.161 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| G | 0.1906 | 61 |
| EQ | 0.1946 | 62 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A&!B: 233.0, !A&B: 244.1, A&!B: 188.9, A&B: 172.0

Delay A -> G (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 57.25 / 28.34 | 278.8 / 113.2 | 675.4 / 264.7 | 1777 / 685.6 |
| 0.3294 | 126.5 / 110.5 | 376.7 / 254.2 | 774.3 / 406.6 | 1877 / 827.4 |
| 2.5074 | 268.2 / 266.4 | 823.9 / 720.1 | 1403 / 1143 | 2570 / 1804 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 328.2 / 183.9; slow_1p08V_125C 490.6 / 256.0; fast_1p32V_m40C 220.2 / 144.9

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->G negative_unate, B->G positive_unate, A->EQ non_unate, B->EQ non_unate.
