# TAP

Well and substrate tap (no logic).

Area: 3.2256 um2 (0.96 um x 3.36 um, site yarq8t). Schematic: `cells/TAP.cdl`; recipe: `cells/TAP.stick`.

![TAP layout](img/TAP.png)

Leakage at typ_1p20V_25C (pW): 0

