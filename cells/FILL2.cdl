* FILL2: rails only, no devices
.SUBCKT FILL2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
