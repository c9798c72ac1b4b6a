* stand-in for the extracted abwide_inv_x1, so that the characteriser's failure tests run before extraction
.subckt abwide_inv_x1 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.72u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.08u l=0.13u
.ends abwide_inv_x1
