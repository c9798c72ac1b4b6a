* abwide_aomux4_x1 static one-hot AND-OR mux
.SUBCKT abwide_aomux4_x1 Y S0 S1 S2 S3 D0 D1 D2 D3 VDD VSS
*.PININFO S0:I S1:I S2:I S3:I D0:I D1:I D2:I D3:I Y:O VDD:B VSS:B
MNS0 N01 S0 X0 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MND0 X0 D0 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MNS1 N01 S1 X1 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MND1 X1 D1 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MPS0 P01 S0 VDD VDD sg13_lv_pmos m=1 w=0.96u l=0.13u ng=1
MPD0 P01 D0 VDD VDD sg13_lv_pmos m=1 w=0.96u l=0.13u ng=1
MPS1 N01 S1 P01 VDD sg13_lv_pmos m=1 w=0.96u l=0.13u ng=1
MPD1 N01 D1 P01 VDD sg13_lv_pmos m=1 w=0.96u l=0.13u ng=1
MNS2 N23 S2 X2 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MND2 X2 D2 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MNS3 N23 S3 X3 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MND3 X3 D3 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MPS2 P23 S2 VDD VDD sg13_lv_pmos m=1 w=0.96u l=0.13u ng=1
MPD2 P23 D2 VDD VDD sg13_lv_pmos m=1 w=0.96u l=0.13u ng=1
MPS3 N23 S3 P23 VDD sg13_lv_pmos m=1 w=0.96u l=0.13u ng=1
MPD3 N23 D3 P23 VDD sg13_lv_pmos m=1 w=0.96u l=0.13u ng=1
MNA Y N01 XY VSS sg13_lv_nmos m=1 w=0.72u l=0.13u ng=1
MNB XY N23 VSS VSS sg13_lv_nmos m=1 w=0.72u l=0.13u ng=1
MPA Y N01 VDD VDD sg13_lv_pmos m=1 w=0.72u l=0.13u ng=1
MPB Y N23 VDD VDD sg13_lv_pmos m=1 w=0.72u l=0.13u ng=1
.ENDS
