# NAND2_X1

Function: `Y = !(A & B)`

Area: 6.4512 um2 (1.92 um x 3.36 um, site yarq8t). Schematic: `cells/NAND2_X1.cdl`; recipe: `cells/NAND2_X1.stick`.

![NAND2_X1 layout](img/NAND2_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 3.091 | 3.061 |
| B | 3.209 | 3.209 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| Y | 0.2733 | 87 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A&!B: 41.12, !A&B: 35.27, A&!B: 37.48, A&B: 108.1

Delay A -> Y (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 23.83 / 31.33 | 130.0 / 187.0 | 320.6 / 467.6 | 850.8 / 1248 |
| 0.3294 | 83.33 / 92.34 | 264.8 / 301.1 | 455.5 / 582.6 | 985.5 / 1364 |
| 2.5074 | 154.6 / 217.8 | 688.2 / 776.9 | 1171 / 1274 | 1929 / 2168 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 197.3 / 244.4; slow_1p08V_125C 270.2 / 367.7; fast_1p32V_m40C 148.2 / 179.9

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->Y negative_unate, B->Y negative_unate.
