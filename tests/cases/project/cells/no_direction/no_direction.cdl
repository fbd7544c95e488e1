* no_direction: port A is missing from the *.PININFO line
.SUBCKT no_direction A VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
