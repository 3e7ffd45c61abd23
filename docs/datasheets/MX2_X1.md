# MX2_X1

Function: `X = (A0 & !S) | (A1 & S)`

Area: 22.5792 um2 (6.72 um x 3.36 um, site yarq8t). Schematic: `cells/MX2_X1.cdl`; recipe: `cells/MX2_X1.stick`.

![MX2_X1 layout](img/MX2_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A0 | 9.650 | 9.630 |
| A1 | 9.955 | 9.934 |
| S | 5.505 | 5.458 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| X | 0.3 | 95 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A0&!A1&!S: 179.0, !A0&!A1&S: 170.4, !A0&A1&!S: 178.2, !A0&A1&S: 145.7, A0&!A1&!S: 129.9, A0&!A1&S: 170.2, A0&A1&!S: 129.0, A0&A1&S: 145.5

Delay A0 -> X (positive_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 62.81 / 65.14 | 169.8 / 152.1 | 360.4 / 303.7 | 890.0 / 725.3 |
| 0.3294 | 162.5 / 157.8 | 272.1 / 249.2 | 462.5 / 400.9 | 992.6 / 821.8 |
| 2.5074 | 350.0 / 310.5 | 507.1 / 449.2 | 699.3 / 605.5 | 1229 / 1029 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 231.9 / 211.1; slow_1p08V_125C 336.7 / 313.0; fast_1p32V_m40C 158.0 / 146.1

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A0->X positive_unate, A1->X positive_unate, S->X non_unate.
