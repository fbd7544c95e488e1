* toolong_1 of the Magic session tests
.SUBCKT toolong_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP Y A VDD VDD sg13_lv_pmos W=0.5u L=5u
.ENDS
