* abwide_buf_x4 buffer
.SUBCKT abwide_buf_x4 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 AN A VSS VSS sg13_lv_nmos m=1 w=0.72u l=0.13u ng=1
MP1 AN A VDD VDD sg13_lv_pmos m=1 w=1.08u l=0.13u ng=1
MN2_0 Y AN VSS VSS sg13_lv_nmos m=1 w=0.72u l=0.13u ng=1
MN2_1 Y AN VSS VSS sg13_lv_nmos m=1 w=0.72u l=0.13u ng=1
MN2_2 Y AN VSS VSS sg13_lv_nmos m=1 w=0.72u l=0.13u ng=1
MN2_3 Y AN VSS VSS sg13_lv_nmos m=1 w=0.72u l=0.13u ng=1
MP2_0 Y AN VDD VDD sg13_lv_pmos m=1 w=1.08u l=0.13u ng=1
MP2_1 Y AN VDD VDD sg13_lv_pmos m=1 w=1.08u l=0.13u ng=1
MP2_2 Y AN VDD VDD sg13_lv_pmos m=1 w=1.08u l=0.13u ng=1
MP2_3 Y AN VDD VDD sg13_lv_pmos m=1 w=1.08u l=0.13u ng=1
.ENDS
