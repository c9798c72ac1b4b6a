* abwide_smux16_x1 clock stopped high with every input low

.param tper=2n tedge=50p thold=1u
.csparam vsupply={vdd}
.csparam tper={tper}
.csparam tedge={tedge}
.csparam thold={thold}

* supplies, and a clock that stops high after one precharge
vdd vdd 0 {vdd}
vlow low 0 0
vck ck 0 pwl(0 0 {tper/2-tedge/2} 0 {tper/2+tedge/2} {vdd})

* cells
xref vbk vdd 0 abwide_lkref
xdut y ck vbk low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ vdd 0 abwide_smux16_x1
cy y 0 5f
xload z y vdd 0 abwide_inv_x1

.control
set num_threads=1
let from = tper/2 - tedge/2
let to = tper/2 + thold
tran 1p 1.001u 0 1n

meas tran y_max max v(y) from=$&from to=$&to
meas tran y_end find v(y) at=$&to
meas tran a1_max max v(xdut.a1) from=$&from to=$&to
meas tran a1_end find v(xdut.a1) at=$&to
meas tran a2_max max v(xdut.a2) from=$&from to=$&to
meas tran a2_end find v(xdut.a2) at=$&to
meas tran dyn_min min v(xdut.dyn) from=$&from to=$&to
meas tran dyn_end find v(xdut.dyn) at=$&to

* figures
let y_peak = (y_max gt y_end ? y_max : y_end) / vsupply
let a1_peak = a1_max gt a1_end ? a1_max : a1_end
let a2_peak = a2_max gt a2_end ? a2_max : a2_end
let dyn_low = dyn_min lt dyn_end ? dyn_min : dyn_end
print y_peak
print a1_peak
print a2_peak
print dyn_low
.endc

.end
