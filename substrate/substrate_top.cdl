* substrate_top: two cfgpor_1 with the substrate carried as the port sub
.INCLUDE ../cells/cfgpor_1/cfgpor_1.cdl

.SUBCKT por_pair CLR0 CLR1 VDD VSS sub
*.PININFO CLR0:O CLR1:O VDD:B VSS:B sub:B
X0 CLR0 VDD VSS sub cfgpor_1
X1 CLR1 VDD VSS sub cfgpor_1
.ENDS

.SUBCKT substrate_top CLR0 CLR1 VDD VSS sub
*.PININFO CLR0:O CLR1:O VDD:B VSS:B sub:B
X0 CLR0 CLR1 VDD VSS sub por_pair
.ENDS
