* inv_1: inverter, hand-written schematic
.SUBCKT inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.68u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.10u l=0.13u ng=1
.ENDS
