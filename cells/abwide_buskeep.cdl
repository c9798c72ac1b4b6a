* abwide_buskeep bus keeper
*
* MN2 and MP2 keep the bus. At 0.28 um one abwide_tinv_x2 still drives a 16-input bus through
* VDD/2 within 600 ps at ss, 1.08 V (455 ps at -40 C); twice as wide, it takes 820 ps.
*
.SUBCKT abwide_buskeep A VDD VSS
*.PININFO A:B VDD:B VSS:B
MN1 AB A VSS VSS sg13_lv_nmos m=1 w=0.36u l=0.13u ng=1
MP1 AB A VDD VDD sg13_lv_pmos m=1 w=0.54u l=0.13u ng=1
MN2 A AB VSS VSS sg13_lv_nmos m=1 w=0.28u l=0.13u ng=1
MP2 A AB VDD VDD sg13_lv_pmos m=1 w=0.28u l=0.13u ng=1
.ENDS
