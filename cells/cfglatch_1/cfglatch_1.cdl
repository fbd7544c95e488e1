* cfglatch_1: configuration latch, hand-written schematic
.SUBCKT cfglatch_1 D WE CLR Q QN VDD VSS
*.PININFO D:I WE:I CLR:I Q:O QN:O VDD:B VSS:B
* write strobe inverter
MN0 wen WE VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0 wen WE VDD VDD sg13_lv_pmos m=1 w=0.52u l=0.13u ng=1
* input transmission gate, open while WE is high
MN1 D WE store VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP1 D wen store VDD sg13_lv_pmos m=1 w=0.52u l=0.13u ng=1
* clocked NOR of sb and CLR driving store while WE is low
MN2 store wen n1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN3 n1 CLR VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 n1 sb VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP2 store WE p1 VDD sg13_lv_pmos m=1 w=0.52u l=0.13u ng=1
MP3 p1 CLR p2 VDD sg13_lv_pmos m=1 w=0.52u l=0.13u ng=1
MP4 p2 sb VDD VDD sg13_lv_pmos m=1 w=0.52u l=0.13u ng=1
* loop inverter
MN5 sb store VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP5 sb store VDD VDD sg13_lv_pmos m=1 w=0.52u l=0.13u ng=1
* output inverters
MN6 QN store VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP6 QN store VDD VDD sg13_lv_pmos m=1 w=0.52u l=0.13u ng=1
MN7 Q QN VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP7 Q QN VDD VDD sg13_lv_pmos m=1 w=0.52u l=0.13u ng=1
.ENDS
