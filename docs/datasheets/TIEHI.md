# TIEHI

Function: `HI = 1`

Area: 4.8384 um2 (1.44 um x 3.36 um, site yarq8t). Schematic: `cells/TIEHI.cdl`; recipe: `cells/TIEHI.stick`.

![TIEHI layout](img/TIEHI.png)

Leakage at typ_1p20V_25C (pW): 15.62

