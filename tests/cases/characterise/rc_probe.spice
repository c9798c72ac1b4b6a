* RC probe: Y follows A through 10 kohm, so with the table's 10 fF load RC is 100 ps
.subckt rc_probe Y A VDD VSS
r1 A Y 10k
.ends rc_probe
