# NAND2_X2

Function: `Y = !(A & B)`

Area: 9.6768 um2 (2.88 um x 3.36 um, site yarq8t). Schematic: `cells/NAND2_X2.cdl`; recipe: `cells/NAND2_X2.stick`.

![NAND2_X2 layout](img/NAND2_X2.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 6.542 | 6.482 |
| B | 6.177 | 6.176 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| Y | 0.3 | 95 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A&!B: 82.24, !A&B: 70.54, A&!B: 74.96, A&B: 216.1

Delay A -> Y (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 21.99 / 28.75 | 75.82 / 107.3 | 171.2 / 247.7 | 436.0 / 638.3 |
| 0.3294 | 76.22 / 84.56 | 196.9 / 215.9 | 306.3 / 362.2 | 571.5 / 753.3 |
| 2.5074 | 136.0 / 196.7 | 475.3 / 559.5 | 816.9 / 907.4 | 1380 / 1501 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 142.9 / 164.2; slow_1p08V_125C 184.9 / 234.6; fast_1p32V_m40C 108.2 / 123.7

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->Y negative_unate, B->Y negative_unate.
