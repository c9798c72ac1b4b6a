* side-state probes: Y follows A through 10 kohm, and through a second 10 kohm in parallel while a
* switch that B drives is closed, so with the table's 10 fF load the A to Y arc takes ln 2 RC =
* 34.7 ps in one side state and 69.3 ps in the other; side_slow_high is slow with B high (switch
* open), side_slow_low with B low
.subckt side_slow_high Y A B VDD VSS
r_main A Y 10k
r_extra A m 10k
s_extra m Y B VSS open_high
.model open_high sw vt=0.6 vh=0.01 ron=1e12 roff=1
.ends side_slow_high
.subckt side_slow_low Y A B VDD VSS
r_main A Y 10k
r_extra A m 10k
s_extra m Y B VSS open_low
.model open_low sw vt=0.6 vh=0.01 ron=1 roff=1e12
.ends side_slow_low
