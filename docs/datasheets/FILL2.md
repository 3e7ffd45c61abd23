# FILL2

Filler: rails, NWell and pSD only (no logic).

Area: 3.2256 um2 (0.96 um x 3.36 um, site yarq8t). Schematic: `cells/FILL2.cdl`; recipe: `cells/FILL2.stick`.

![FILL2 layout](img/FILL2.png)

Leakage at typ_1p20V_25C (pW): 0

