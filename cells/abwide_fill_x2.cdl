* abwide_fill_x2 filler
.SUBCKT abwide_fill_x2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
