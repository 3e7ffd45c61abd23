# TIELO

Function: `LO = 0`

Area: 4.8384 um2 (1.44 um x 3.36 um, site yarq8t). Schematic: `cells/TIELO.cdl`; recipe: `cells/TIELO.stick`.

![TIELO layout](img/TIELO.png)

Leakage at typ_1p20V_25C (pW): 20.47

