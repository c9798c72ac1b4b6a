* slow switch probe: the switch probe with 50 kohm switches, so with 10 fF on Y the time constant
* is 0.5 ns and Y is still 9 % short of its rail 1.2 ns after the input edge
.subckt slow_switch_probe Y A VDD VSS
s_up VDD Y A VSS above
s_down Y VSS A VSS below
.model above sw vt=0.6 vh=0.01 ron=50k roff=1e12
.model below sw vt=0.6 vh=0.01 ron=1e12 roff=50k
.ends slow_switch_probe
