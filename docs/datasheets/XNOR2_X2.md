# XNOR2_X2

Function: `Y = !(A ^ B)`

Area: 24.192 um2 (7.2 um x 3.36 um, site yarq8t). Schematic: `cells/XNOR2_X2.cdl`; recipe: `cells/XNOR2_X2.stick`.

![XNOR2_X2 layout](img/XNOR2_X2.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 5.720 | 5.618 |
| B | 4.912 | 4.934 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| Y | 0.3 | 95 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A&!B: 264.6, !A&B: 380.6, A&!B: 355.8, A&B: 299.0

Delay A -> Y (non_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 127.3 / 129.7 | 183.8 / 179.2 | 279.2 / 255.7 | 544.2 / 466.6 |
| 0.3294 | 213.6 / 218.6 | 270.1 / 268.3 | 365.7 / 344.7 | 630.6 / 555.6 |
| 2.5074 | 433.9 / 419.8 | 490.7 / 475.4 | 586.4 / 552.1 | 851.0 / 762.5 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 234.7 / 234.4; slow_1p08V_125C 350.9 / 350.0; fast_1p32V_m40C 160.6 / 161.1

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->Y non_unate, B->Y non_unate.
