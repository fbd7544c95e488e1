* cfgpor_1: power-on clear, hand-written schematic
.SUBCKT cfgpor_1 CLR VDD VSS sub
*.PININFO CLR:O VDD:B VSS:B sub:B
* sense: rhigh from the supply into a diode-connected NMOS
XR0 VDD r1 sub rhigh w=0.5u l=22.0u m=1 b=0
XR1 r1 r2 sub rhigh w=0.5u l=22.0u m=1 b=0
XR2 r2 sense sub rhigh w=0.5u l=22.0u m=1 b=0
MD sense sense VSS sub sg13_lv_nmos m=1 w=1.36u l=1.0u ng=2
* comparator: a weak PMOS against a mirror of the diode
MN1 trip sense VSS sub sg13_lv_nmos m=1 w=0.42u l=2.4u ng=1
MP1 trip VSS VDD VDD sg13_lv_pmos m=1 w=0.30u l=4.8u ng=1
* restoring inverter
MNA a trip VSS sub sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MPA a trip VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
* hysteresis: the released comparator's load gains a second PMOS
MPF trip a VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.5u ng=1
* hold: a long PMOS charges b and a MOS capacitor
MNB b a VSS sub sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MPB b a VDD VDD sg13_lv_pmos m=1 w=0.15u l=3.6u ng=1
MC VSS b VSS sub sg13_lv_nmos m=1 w=0.60u l=2.0u ng=1
* output inverter
MN2 CLR b VSS sub sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP2 CLR b VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
.ENDS
