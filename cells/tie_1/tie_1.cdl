* tie_1: constant high and low, hand-written schematic
.SUBCKT tie_1 HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
* cross-coupled pair that settles with hi_gate high and lo_gate low
MN0 lo_gate hi_gate VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0 hi_gate lo_gate VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
* output devices, gated by the pair
MN1 LO hi_gate VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP1 HI lo_gate VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
.ENDS
