* TAP: well and substrate ties only, no devices
.SUBCKT TAP VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
