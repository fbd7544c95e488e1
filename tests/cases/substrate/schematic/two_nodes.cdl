* an rhigh call without its bulk node
.SUBCKT cell A m
XR0 A m rhigh w=0.5u l=2u m=1 b=0
.ENDS
