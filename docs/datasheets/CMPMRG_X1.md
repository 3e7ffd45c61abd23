# CMPMRG_X1

Function: `G = G1 | (EQ1 & G0)`

Function: `EQ = EQ1 & EQ0`

Area: 20.9664 um2 (6.24 um x 3.36 um, site yarq8t). Schematic: `cells/CMPMRG_X1.cdl`; recipe: `cells/CMPMRG_X1.stick`.

![CMPMRG_X1 layout](img/CMPMRG_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| G1 | 3.246 | 3.218 |
| EQ1 | 6.070 | 5.954 |
| G0 | 3.147 | 3.124 |
| EQ0 | 3.239 | 3.214 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| G | 0.3 | 95 |
| EQ | 0.3 | 95 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !G1&!EQ1&!G0&!EQ0: 276.8, !G1&!EQ1&!G0&EQ0: 270.9, !G1&!EQ1&G0&!EQ0: 270.9, !G1&!EQ1&G0&EQ0: 265.1, !G1&EQ1&!G0&!EQ0: 269.5, !G1&EQ1&!G0&EQ0: 299.0, !G1&EQ1&G0&!EQ0: 242.2, !G1&EQ1&G0&EQ0: 271.8, G1&!EQ1&!G0&!EQ0: 247.8, G1&!EQ1&!G0&EQ0: 241.9, G1&!EQ1&G0&!EQ0: 229.5, G1&!EQ1&G0&EQ0: 223.6, G1&EQ1&!G0&!EQ0: 225.8, G1&EQ1&!G0&EQ0: 255.4, G1&EQ1&G0&!EQ0: 175.6, G1&EQ1&G0&EQ0: 205.2

Delay G1 -> G (positive_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 47.38 / 84.49 | 155.7 / 183.0 | 346.2 / 335.3 | 875.5 / 757.1 |
| 0.3294 | 134.6 / 175.3 | 250.2 / 279.7 | 440.7 / 432.5 | 970.5 / 854.0 |
| 2.5074 | 292.4 / 371.5 | 466.4 / 519.8 | 659.2 / 678.4 | 1190 / 1103 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 213.6 / 237.7; slow_1p08V_125C 311.2 / 351.3; fast_1p32V_m40C 147.0 / 166.5

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: G1->G positive_unate, EQ1->G positive_unate, G0->G positive_unate, EQ1->EQ positive_unate, EQ0->EQ positive_unate.
