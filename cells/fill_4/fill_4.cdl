* fill_4: rails and wells only
.SUBCKT fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
