* top whose included cell is missing
.INCLUDE absent.cdl
.SUBCKT top A B VSS sub
X0 A B VSS sub cell
.ENDS
