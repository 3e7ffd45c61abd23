# XNOR2_X1

Function: `Y = !(A ^ B)`

Area: 14.5152 um2 (4.32 um x 3.36 um, site yarq8t). Schematic: `cells/XNOR2_X1.cdl`; recipe: `cells/XNOR2_X1.stick`.

![XNOR2_X1 layout](img/XNOR2_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 5.738 | 5.651 |
| B | 4.929 | 4.968 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| Y | 0.1921 | 61 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A&!B: 111.2, !A&B: 186.1, A&!B: 161.3, A&B: 145.5

Delay A -> Y (non_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 68.80 / 62.65 | 271.8 / 220.6 | 668.2 / 501.4 | 1771 / 1282 |
| 0.3294 | 151.2 / 147.9 | 371.0 / 313.4 | 768.4 / 595.1 | 1872 / 1376 |
| 2.5074 | 346.0 / 288.3 | 813.9 / 795.6 | 1396 / 1288 | 2564 / 2179 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 322.2 / 275.3; slow_1p08V_125C 481.5 / 423.0; fast_1p32V_m40C 215.9 / 191.5

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->Y non_unate, B->Y non_unate.
