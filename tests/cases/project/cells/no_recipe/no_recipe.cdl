* no_recipe: schematic without a layout recipe
.SUBCKT no_recipe VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
