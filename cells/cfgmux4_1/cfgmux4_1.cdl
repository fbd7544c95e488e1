* cfgmux4_1: configuration multiplexer, hand-written schematic
.SUBCKT cfgmux4_1 A0 A1 A2 A3 S0 S1 S2 S3 S0N S1N S2N S3N Y VDD VSS
*.PININFO A0:I A1:I A2:I A3:I S0:I S1:I S2:I S3:I S0N:I S1N:I S2N:I S3N:I Y:O VDD:B VSS:B
* transmission gates, one per input, onto the shared node m
MN0 A0 S0 m VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MP0 A0 S0N m VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN1 A1 S1 m VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MP1 A1 S1N m VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN2 A2 S2 m VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MP2 A2 S2N m VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN3 A3 S3 m VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MP3 A3 S3N m VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
* pull-down of m while no select is asserted, in drawn order
MN4 m S0N n1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN5 n1 S1N n2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN6 n2 S3N n3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN7 n3 S2N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
* two inverters from m to Y
MN8 mb m VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MP8 mb m VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN9 Y mb VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MP9 Y mb VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
.ENDS
