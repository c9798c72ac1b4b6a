* abwide_lkref leakage replica of one abwide_smux16_x1 half network, biases VBK
*
* The replica stacks copy the branches of one half with every gate at VSS. MNR has the
* size of one keeper unit of abwide_smux16_x1. MC is thick-oxide, because a thin-oxide
* capacitor with VDD across it leaks more through its gate than the replica carries.
*
.SUBCKT abwide_lkref VBK VDD VSS
*.PININFO VBK:O VDD:B VSS:B
MRD0 XR0 VSS VDD VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MRD1 XR1 VSS VDD VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MRD2 XR2 VSS VDD VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MRD3 XR3 VSS VDD VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MRD4 XR4 VSS VDD VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MRD5 XR5 VSS VDD VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MRD6 XR6 VSS VDD VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MRD7 XR7 VSS VDD VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MRS0 VBK VSS XR0 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MRS1 VBK VSS XR1 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MRS2 VBK VSS XR2 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MRS3 VBK VSS XR3 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MRS4 VBK VSS XR4 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MRS5 VBK VSS XR5 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MRS6 VBK VSS XR6 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MRS7 VBK VSS XR7 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MNR VBK VBK VSS VSS sg13_lv_nmos m=1 w=0.15u l=1.0u ng=1
MC VDD VBK VDD VDD sg13_hv_pmos m=1 w=5.2u l=5.0u ng=1
.ENDS
