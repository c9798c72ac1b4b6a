* abwide_smux16_x1 clock stopped high for 1 us in a leaky input state

* state 0: every select low and every data bit high (one off device a branch)
* state 1: S0 high and D0 low, every other data bit high
.param state=0 thold=1u tedge=50p tlow=1n
.csparam vsupply={vdd}
.csparam tlow={tlow}
.csparam tedge={tedge}
.csparam thold={thold}

* supplies, and a clock that stops high after one precharge
vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
vck ck 0 pwl(0 0 {tlow-tedge/2} 0 {tlow+tedge/2} {vdd})
vs0 s0 0 {state*vdd}
vd0 d0 0 {(1-state)*vdd}

* cells
xref vbk vdd 0 abwide_lkref
xdut y ck vbk s0 low low low low low low low low low low low low low low low
+ d0 high high high high high high high high high high high high high high high
+ vdd 0 abwide_smux16_x1
cy y 0 5f
xload z y vdd 0 abwide_inv_x1

.control
set num_threads=1
let from = tlow - tedge/2
let to = tlow + thold
tran 1p 1.001u 0 1n
meas tran y_max max v(y) from=$&from to=$&to
meas tran y_end find v(y) at=$&to
meas tran dyn_min min v(xdut.dyn) from=$&from to=$&to
meas tran dyn_end find v(xdut.dyn) at=$&to
meas tran s0_level find v(s0) at=$&to
if s0_level gt vsupply/2
  echo "Error: S0 is high in state 0"
end
let y_peak0 = (y_max gt y_end ? y_max : y_end) / vsupply
let dyn_low0 = dyn_min lt dyn_end ? dyn_min : dyn_end
* the next run opens a new plot, so the first state's figures travel as variables
set y_peak0 = $&y_peak0
set dyn_low0 = $&dyn_low0

alterparam state=1
reset
tran 1p 1.001u 0 1n
meas tran y_max max v(y) from=$&from to=$&to
meas tran y_end find v(y) at=$&to
meas tran dyn_min min v(xdut.dyn) from=$&from to=$&to
meas tran dyn_end find v(xdut.dyn) at=$&to
meas tran s0_level find v(s0) at=$&to
if s0_level lt vsupply/2
  echo "Error: S0 is low in state 1"
end
let y_peak1 = (y_max gt y_end ? y_max : y_end) / vsupply
let dyn_low1 = dyn_min lt dyn_end ? dyn_min : dyn_end
let y_peak0 = $y_peak0
let dyn_low0 = $dyn_low0

* figures
let y_peak = y_peak0 gt y_peak1 ? y_peak0 : y_peak1
print y_peak0
print y_peak1
print y_peak
print dyn_low0
print dyn_low1
.endc

.end
