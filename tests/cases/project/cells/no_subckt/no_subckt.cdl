* no_subckt: the .SUBCKT line names another cell
.SUBCKT no_subckt_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
