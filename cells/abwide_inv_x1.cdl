* abwide_inv_x1 inverter
.SUBCKT abwide_inv_x1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos m=1 w=0.72u l=0.13u ng=1
MP Y A VDD VDD sg13_lv_pmos m=1 w=1.08u l=0.13u ng=1
.ENDS
