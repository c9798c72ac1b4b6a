* abwide_fill_x4 filler
.SUBCKT abwide_fill_x4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
