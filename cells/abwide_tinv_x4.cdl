* abwide_tinv_x4 tri-state inverter
.SUBCKT abwide_tinv_x4 Y A EN VDD VSS
*.PININFO A:I EN:I Y:O VDD:B VSS:B
MPA_0 P1_0 A VDD VDD sg13_lv_pmos m=1 w=1.4u l=0.13u ng=1
MPE_0 Y ENB P1_0 VDD sg13_lv_pmos m=1 w=1.4u l=0.13u ng=1
MPA_1 P1_1 A VDD VDD sg13_lv_pmos m=1 w=1.4u l=0.13u ng=1
MPE_1 Y ENB P1_1 VDD sg13_lv_pmos m=1 w=1.4u l=0.13u ng=1
MPA_2 P1_2 A VDD VDD sg13_lv_pmos m=1 w=1.4u l=0.13u ng=1
MPE_2 Y ENB P1_2 VDD sg13_lv_pmos m=1 w=1.4u l=0.13u ng=1
MPA_3 P1_3 A VDD VDD sg13_lv_pmos m=1 w=1.4u l=0.13u ng=1
MPE_3 Y ENB P1_3 VDD sg13_lv_pmos m=1 w=1.4u l=0.13u ng=1
MNE_0 Y EN N1_0 VSS sg13_lv_nmos m=1 w=1.0u l=0.13u ng=1
MNA_0 N1_0 A VSS VSS sg13_lv_nmos m=1 w=1.0u l=0.13u ng=1
MNE_1 Y EN N1_1 VSS sg13_lv_nmos m=1 w=1.0u l=0.13u ng=1
MNA_1 N1_1 A VSS VSS sg13_lv_nmos m=1 w=1.0u l=0.13u ng=1
MNE_2 Y EN N1_2 VSS sg13_lv_nmos m=1 w=1.0u l=0.13u ng=1
MNA_2 N1_2 A VSS VSS sg13_lv_nmos m=1 w=1.0u l=0.13u ng=1
MNE_3 Y EN N1_3 VSS sg13_lv_nmos m=1 w=1.0u l=0.13u ng=1
MNA_3 N1_3 A VSS VSS sg13_lv_nmos m=1 w=1.0u l=0.13u ng=1
MNI ENB EN VSS VSS sg13_lv_nmos m=1 w=0.72u l=0.13u ng=1
MPI ENB EN VDD VDD sg13_lv_pmos m=1 w=1.08u l=0.13u ng=1
.ENDS
