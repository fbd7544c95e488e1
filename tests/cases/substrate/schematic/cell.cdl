* cell with a resistor and a transistor
.SUBCKT cell A B VSS sub
XR0 A m sub rhigh w=0.5u l=2u m=1 b=0
MN0 m B VSS sub sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
.ENDS
