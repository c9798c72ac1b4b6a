* switch probe: Y is pulled to VDD through 1 kohm while A is high and to VSS while it is low,
* so every joule that VDD gives goes into the load
.subckt switch_probe Y A VDD VSS
s_up VDD Y A VSS above
s_down Y VSS A VSS below
.model above sw vt=0.6 vh=0.01 ron=1k roff=1e12
.model below sw vt=0.6 vh=0.01 ron=1e12 roff=1k
.ends switch_probe
