* abwide_tiehi tie high
.SUBCKT abwide_tiehi Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MN LO LO VSS VSS sg13_lv_nmos m=1 w=0.36u l=0.13u ng=1
MP Y LO VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
.ENDS
