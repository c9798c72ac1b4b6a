* stuck switch probe: the switch probe with 150 kohm switches, so with 10 fF on Y the time
* constant is 1.5 ns and Y cannot come within 0.1 % of its rail in the characteriser's 6 ns window
.subckt stuck_switch_probe Y A VDD VSS
s_up VDD Y A VSS above
s_down Y VSS A VSS below
.model above sw vt=0.6 vh=0.01 ron=150k roff=1e12
.model below sw vt=0.6 vh=0.01 ron=1e12 roff=150k
.ends stuck_switch_probe
