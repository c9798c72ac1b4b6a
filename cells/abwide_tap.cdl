* abwide_tap well and substrate tap
.SUBCKT abwide_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
