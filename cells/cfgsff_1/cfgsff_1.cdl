* cfgsff_1: configuration chain flip-flop, hand-written schematic
.SUBCKT cfgsff_1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
* clock inverters
MN0 cn CLK VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0 cn CLK VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN1 cp cn VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP1 cp cn VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
* master: input gate open while CLK is low, inverter, clocked feedback while CLK is high
MN2 D cn m1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP2 D cp m1 VDD sg13_lv_pmos m=1 w=0.52u l=0.13u ng=1
MN3 m2 m1 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP3 m2 m1 VDD VDD sg13_lv_pmos m=1 w=0.52u l=0.13u ng=1
MN4 m1 cp n1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN5 n1 m2 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP4 m1 cn p1 VDD sg13_lv_pmos m=1 w=0.52u l=0.13u ng=1
MP5 p1 m2 VDD VDD sg13_lv_pmos m=1 w=0.52u l=0.13u ng=1
* slave: gate open while CLK is high, inverter, clocked feedback while CLK is low
MN6 m2 cp s1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP6 m2 cn s1 VDD sg13_lv_pmos m=1 w=0.52u l=0.13u ng=1
MN7 s2 s1 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP7 s2 s1 VDD VDD sg13_lv_pmos m=1 w=0.52u l=0.13u ng=1
MN8 s1 cn n2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN9 n2 s2 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP8 s1 cp p2 VDD sg13_lv_pmos m=1 w=0.52u l=0.13u ng=1
MP9 p2 s2 VDD VDD sg13_lv_pmos m=1 w=0.52u l=0.13u ng=1
* output inverter
MN10 Q s1 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP10 Q s1 VDD VDD sg13_lv_pmos m=1 w=0.52u l=0.13u ng=1
.ENDS
