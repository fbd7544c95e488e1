* buf_1: routing buffer, hand-written schematic
.SUBCKT buf_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 mb A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0 mb A VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN1 Y mb VSS VSS sg13_lv_nmos m=1 w=0.68u l=0.13u ng=1
MP1 Y mb VDD VDD sg13_lv_pmos m=1 w=1.10u l=0.13u ng=1
.ENDS
