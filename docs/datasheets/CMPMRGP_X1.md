# CMPMRGP_X1

Function: `G = !(GN1 & (EQN1 | GN0))`

Function: `EQ = !(EQN1 | EQN0)`

Area: 14.5152 um2 (4.32 um x 3.36 um, site yarq8t). Schematic: `cells/CMPMRGP_X1.cdl`; recipe: `cells/CMPMRGP_X1.stick`.

![CMPMRGP_X1 layout](img/CMPMRGP_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| GN1 | 3.040 | 3.037 |
| EQN1 | 5.595 | 5.564 |
| GN0 | 3.119 | 3.081 |
| EQN0 | 3.160 | 3.161 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| G | 0.1912 | 61 |
| EQ | 0.1934 | 62 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !GN1&!EQN1&!GN0&!EQN0: 136.9, !GN1&!EQN1&!GN0&EQN0: 134.3, !GN1&!EQN1&GN0&!EQN0: 130.7, !GN1&!EQN1&GN0&EQN0: 128.1, !GN1&EQN1&!GN0&!EQN0: 101.0, !GN1&EQN1&!GN0&EQN0: 69.73, !GN1&EQN1&GN0&!EQN0: 82.74, !GN1&EQN1&GN0&EQN0: 51.43, GN1&!EQN1&!GN0&!EQN0: 145.0, GN1&!EQN1&!GN0&EQN0: 142.4, GN1&!EQN1&GN0&!EQN0: 201.3, GN1&!EQN1&GN0&EQN0: 198.7, GN1&EQN1&!GN0&!EQN0: 144.6, GN1&EQN1&!GN0&EQN0: 113.2, GN1&EQN1&GN0&!EQN0: 113.2, GN1&EQN1&GN0&EQN0: 81.92

Delay GN1 -> G (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 23.24 / 34.70 | 129.4 / 191.4 | 319.9 / 472.0 | 849.5 / 1252 |
| 0.3294 | 79.01 / 110.1 | 263.7 / 315.6 | 454.9 / 595.9 | 984.6 / 1376 |
| 2.5074 | 140.3 / 270.6 | 684.3 / 825.2 | 1169 / 1360 | 1929 / 2260 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 196.5 / 252.8; slow_1p08V_125C 268.9 / 376.1; fast_1p32V_m40C 147.7 / 190.9

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: GN1->G negative_unate, EQN1->G negative_unate, GN0->G negative_unate, EQN1->EQ negative_unate, EQN0->EQ negative_unate.
