* coupled probe: Y copies a node N that CK lifts through 1 pF when it rises and that 1 Gohm pulls
* back to VSS over a millisecond, so a transient leaves Y high with CK high while the DC solution
* has Y low; a characteriser that settled a leakage state from the DC solution alone would miss it
.subckt coupled_probe Y CK B VDD VSS
c_lift CK N 1p
r_leak N VSS 1g
e_out Y VSS N VSS 1
.ends coupled_probe
