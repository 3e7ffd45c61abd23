# CMPMRGP_X2

Function: `G = !(GN1 & (EQN1 | GN0))`

Function: `EQ = !(EQN1 | EQN0)`

Area: 17.7408 um2 (5.28 um x 3.36 um, site yarq8t). Schematic: `cells/CMPMRGP_X2.cdl`; recipe: `cells/CMPMRGP_X2.stick`.

![CMPMRGP_X2 layout](img/CMPMRGP_X2.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| GN1 | 3.056 | 3.053 |
| EQN1 | 8.933 | 8.900 |
| GN0 | 3.138 | 3.100 |
| EQN0 | 6.166 | 6.164 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| G | 0.1912 | 61 |
| EQ | 0.3 | 95 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !GN1&!EQN1&!GN0&!EQN0: 211.9, !GN1&!EQN1&!GN0&EQN0: 206.6, !GN1&!EQN1&GN0&!EQN0: 205.7, !GN1&!EQN1&GN0&EQN0: 200.5, !GN1&EQN1&!GN0&!EQN0: 146.3, !GN1&EQN1&!GN0&EQN0: 83.67, !GN1&EQN1&GN0&!EQN0: 128.0, !GN1&EQN1&GN0&EQN0: 65.37, GN1&!EQN1&!GN0&!EQN0: 220.0, GN1&!EQN1&!GN0&EQN0: 214.7, GN1&!EQN1&GN0&!EQN0: 276.3, GN1&!EQN1&GN0&EQN0: 271.0, GN1&EQN1&!GN0&!EQN0: 189.8, GN1&EQN1&!GN0&EQN0: 127.2, GN1&EQN1&GN0&!EQN0: 158.5, GN1&EQN1&GN0&EQN0: 95.86

Delay GN1 -> G (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 23.46 / 35.03 | 129.5 / 191.7 | 320.2 / 472.3 | 849.7 / 1252 |
| 0.3294 | 79.79 / 110.8 | 264.0 / 315.9 | 455.1 / 596.2 | 984.9 / 1376 |
| 2.5074 | 142.1 / 272.2 | 685.0 / 825.7 | 1170 / 1360 | 1929 / 2261 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 196.7 / 253.1; slow_1p08V_125C 269.3 / 376.7; fast_1p32V_m40C 147.8 / 191.1

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: GN1->G negative_unate, EQN1->G negative_unate, GN0->G negative_unate, EQN1->EQ negative_unate, EQN0->EQ negative_unate.
