* FILL1: rails only, no devices
.SUBCKT FILL1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
