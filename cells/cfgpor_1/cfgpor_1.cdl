* cfgpor_1: power-on clear, hand-written schematic
.SUBCKT cfgpor_1 CLR VDD VSS sub
*.PININFO CLR:O VDD:B VSS:B sub:B
* sense: rhigh from the supply into a diode-connected NMOS
XR0 VDD r1 sub rhigh w=0.5u l=25.2u m=1 b=0
XR1 r1 r2 sub rhigh w=0.5u l=25.2u m=1 b=0
XR2 r2 sense sub rhigh w=0.5u l=25.2u m=1 b=0
MD sense sense VSS sub sg13_lv_nmos m=1 w=0.68u l=0.50u ng=1
* comparator: a weak PMOS against a mirror of the diode
MN1 trip sense VSS sub sg13_lv_nmos m=1 w=0.15u l=1.20u ng=1
MP1 trip VSS VDD VDD sg13_lv_pmos m=1 w=0.15u l=2.40u ng=1
* hysteresis: the released comparator pulls the sense node low
MF sense trip VSS sub sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* output inverter
MN2 CLR trip VSS sub sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP2 CLR trip VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
.ENDS
