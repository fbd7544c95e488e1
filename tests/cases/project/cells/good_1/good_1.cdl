* good_1: ports only
.SUBCKT good_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
