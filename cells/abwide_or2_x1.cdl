* abwide_or2_x1 two-input OR
.SUBCKT abwide_or2_x1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MNA YN A VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MNB YN B VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MPA P1 A VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MPB YN B P1 VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MN Y YN VSS VSS sg13_lv_nmos m=1 w=0.72u l=0.13u ng=1
MP Y YN VDD VDD sg13_lv_pmos m=1 w=1.08u l=0.13u ng=1
.ENDS
