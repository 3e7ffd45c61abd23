# NOR2_X1

Function: `Y = !(A | B)`

Area: 6.4512 um2 (1.92 um x 3.36 um, site yarq8t). Schematic: `cells/NOR2_X1.cdl`; recipe: `cells/NOR2_X1.stick`.

![NOR2_X1 layout](img/NOR2_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 3.055 | 3.055 |
| B | 3.201 | 3.202 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| Y | 0.1935 | 62 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A&!B: 74.96, !A&B: 72.33, A&!B: 45.26, A&B: 13.94

Delay A -> Y (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 38.22 / 21.23 | 258.0 / 105.9 | 654.5 / 257.3 | 1758 / 678.4 |
| 0.3294 | 91.34 / 85.16 | 356.7 / 246.0 | 753.5 / 399.2 | 1857 / 820.1 |
| 2.5074 | 178.7 / 193.4 | 788.9 / 693.0 | 1378 / 1127 | 2550 / 1796 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 307.9 / 176.7; slow_1p08V_125C 459.4 / 244.1; fast_1p32V_m40C 207.1 / 139.8

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->Y negative_unate, B->Y negative_unate.
