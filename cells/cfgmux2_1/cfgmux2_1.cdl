* cfgmux2_1: configuration multiplexer with a buffered output, hand-written schematic
.SUBCKT cfgmux2_1 A0 A1 S SN Y VDD VSS
*.PININFO A0:I A1:I S:I SN:I Y:O VDD:B VSS:B
* transmission gates onto the shared node m, A1 while S is high, A0 while SN is high
MN0 A0 SN m VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0 A0 S m VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN1 A1 S m VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP1 A1 SN m VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
* two inverters from m to Y
MN2 mb m VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MP2 mb m VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN3 Y mb VSS VSS sg13_lv_nmos m=1 w=0.68u l=0.13u ng=1
MP3 Y mb VDD VDD sg13_lv_pmos m=1 w=1.10u l=0.13u ng=1
.ENDS
