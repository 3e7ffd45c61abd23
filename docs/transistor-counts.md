# Transistor counts

Recomputed from the kit LVS extraction of TAP|cell|TAP (scripts/tcount.py, which prints this table),
against the hand-written schematic (ng x m of each device) and, for the decomposed wide ANDs, the paper's
figures. KLayout merges parallel fingers into one device with their summed width, so an extracted device
counts as its width over the finger width of its type that divides it (the recipe's `run wn= wp=` lines).
A device line that cannot be read that way, a missing netlist and a netlist without devices are errors,
never a count. tests/suites/22_tcount.py holds every count and this table to scripts/tcount.py, and
judges damaged copies of AND8_X1's netlist, schematic and recipe and of this file, each of which must fail.

| cell | paper | CDL | extracted |
|---|---|---|---|
| A21OI_X1 | - | 6 | 6 |
| A21OI_X2 | - | 12 | 12 |
| A21O_X1 | - | 8 | 8 |
| A221OI_X1 | - | 10 | 10 |
| A22OI_X1 | - | 8 | 8 |
| AND2_X1 | - | 6 | 6 |
| AND3_X1 | 8 | 8 | 8 |
| AND4_X1 | 12 | 12 | 12 |
| AND5_X1 | 14 | 14 | 14 |
| AND8_X1 | 30 | 30 | 30 |
| BUF_X1 | - | 4 | 4 |
| BUF_X2 | - | 6 | 6 |
| BUF_X4 | - | 10 | 10 |
| BUF_X8 | - | 20 | 20 |
| CMPENCN_X1 | - | 12 | 12 |
| CMPENC_X1 | - | 12 | 12 |
| CMPMRGN_X1 | - | 10 | 10 |
| CMPMRGP_X1 | - | 10 | 10 |
| CMPMRGP_X2 | - | 14 | 14 |
| CMPMRG_X1 | - | 14 | 14 |
| INV_X1 | - | 2 | 2 |
| INV_X2 | - | 4 | 4 |
| INV_X4 | - | 8 | 8 |
| INV_X8 | - | 16 | 16 |
| MX2_X1 | - | 10 | 10 |
| NAND2_X1 | - | 4 | 4 |
| NAND2_X2 | - | 8 | 8 |
| NAND3_X1 | - | 6 | 6 |
| NAND8_X1 | 28 | 28 | 28 |
| NOR2_X1 | - | 4 | 4 |
| NOR2_X2 | - | 8 | 8 |
| O21AI_X1 | - | 6 | 6 |
| O21AI_X2 | - | 12 | 12 |
| TIEHI | - | 2 | 2 |
| TIELO | - | 2 | 2 |
| XNOR2_X1 | - | 10 | 10 |
| XNOR2_X2 | - | 16 | 16 |
| XOR2_X1 | - | 10 | 10 |
