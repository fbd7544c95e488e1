* wide_1: the port list goes on over a continuation line
.SUBCKT wide_1 A B C
+ Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
.ENDS
