* stand-in bus keeper: an inverter from A to AB and a weak one back, of the kit's devices
.subckt keeper_probe A VDD VSS
X0 AB A VSS VSS sg13_lv_nmos w=0.36u l=0.13u
X1 AB A VDD VDD sg13_lv_pmos w=0.54u l=0.13u
X2 A AB VSS VSS sg13_lv_nmos w=0.15u l=0.5u
X3 A AB VDD VDD sg13_lv_pmos w=0.15u l=0.5u
.ends keeper_probe
