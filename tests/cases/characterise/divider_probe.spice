* divider probe: Y sits at VDD/2 whatever A does, so no state leaves it on a logic level
.subckt divider_probe Y A VDD VSS
r_up VDD Y 10k
r_down Y VSS 10k
.ends divider_probe
