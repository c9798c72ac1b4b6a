* tie probe: Y is held at VDD through 10 kohm and leaks to VSS through 1 Gohm, so the cell takes
* VDD^2 / (1 Gohm + 10 kohm) from VDD
.subckt tie_probe Y VDD VSS
r_up VDD Y 10k
r_leak Y VSS 1g
.ends tie_probe
