* bad_pininfo: VSS has a dash in place of the colon
.SUBCKT bad_pininfo VDD VSS
*.PININFO VDD:B VSS-B
.ENDS
