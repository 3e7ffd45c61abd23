# FILL1

Filler: rails, NWell and pSD only (no logic).

Area: 1.6128 um2 (0.48 um x 3.36 um, site yarq8t). Schematic: `cells/FILL1.cdl`; recipe: `cells/FILL1.stick`.

![FILL1 layout](img/FILL1.png)

Leakage at typ_1p20V_25C (pW): 0

