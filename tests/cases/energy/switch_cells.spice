* switch cells: Y follows A through smooth 1 kohm switches that are never on together, with 10 fF
* of its own, so every cycle takes 10 fF times VDD squared from VDD besides what charges the load;
* switch_tbuf also needs EN high
.subckt switch_buf Y A VDD VSS
b_up VDD Y i=(v(VDD)-v(Y))*1m*(1+tanh((v(A,VSS)-0.7)*50))/2
b_down Y VSS i=v(Y,VSS)*1m*(1-tanh((v(A,VSS)-0.5)*50))/2
c_own Y VSS 10f
.ends switch_buf

.subckt switch_tbuf Y A EN VDD VSS
b_up VDD Y i=(v(VDD)-v(Y))*1m*(1+tanh((v(A,VSS)-0.7)*50))/2*(1+tanh((v(EN,VSS)-0.7)*50))/2
b_down Y VSS i=v(Y,VSS)*1m*(1-tanh((v(A,VSS)-0.5)*50))/2*(1+tanh((v(EN,VSS)-0.7)*50))/2
c_own Y VSS 10f
r_off Y VSS 1e12
.ends switch_tbuf

* switch_slow: switch_buf with 100 kohm switches, whose output takes 6 ns a time constant at 50 fF
.subckt switch_slow Y A VDD VSS
b_up VDD Y i=(v(VDD)-v(Y))*10u*(1+tanh((v(A,VSS)-0.7)*50))/2
b_down Y VSS i=v(Y,VSS)*10u*(1-tanh((v(A,VSS)-0.5)*50))/2
c_own Y VSS 10f
.ends switch_slow
