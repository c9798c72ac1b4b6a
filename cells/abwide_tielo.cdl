* abwide_tielo tie low
.SUBCKT abwide_tielo Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MP HI HI VDD VDD sg13_lv_pmos m=1 w=0.54u l=0.13u ng=1
MN Y HI VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
.ENDS
