* top with the cell included
.INCLUDE cell.cdl
.SUBCKT top A B VSS sub
X0 A B VSS sub cell
.ENDS
