# FILL4

Filler: rails, NWell and pSD only (no logic).

Area: 6.4512 um2 (1.92 um x 3.36 um, site yarq8t). Schematic: `cells/FILL4.cdl`; recipe: `cells/FILL4.stick`.

![FILL4 layout](img/FILL4.png)

Leakage at typ_1p20V_25C (pW): 0

