* tap_1: NWell tie to VDD and substrate tie to VSS
.SUBCKT tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
