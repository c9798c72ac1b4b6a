* abwide_smux16_x1 DYN recharged within one precharge of the study cycle

* Branch 0 is on from the first precharge and stays on through the second, so
* that DYN recharges while A1 is still being discharged.
.param tper=2n tedge=50p
.param tset={tper/4}
.csparam vsupply={vdd}
.csparam tper={tper}
.csparam tedge={tedge}

* supplies and clock
vdd vdd 0 {vdd}
vlow low 0 0
vck ck 0 pulse(0 {vdd} {tper/2-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
vb0 b0 0 pwl(0 0 {tset-tedge/2} 0 {tset+tedge/2} {vdd})

* cells
xref vbk vdd 0 abwide_lkref
xdut y ck vbk b0 low low low low low low low low low low low low low low low
+ b0 low low low low low low low low low low low low low low low
+ vdd 0 abwide_smux16_x1
cy y 0 5f
xload z y vdd 0 abwide_inv_x1

.control
set num_threads=1
let ck_fall = tper - tedge/2
let ck_rise = 1.5*tper - tedge/2
tran 1p 3.2n 0 10p

* DYN must have discharged in the first evaluation for the figure to mean anything
meas tran dyn_evaluated find v(xdut.dyn) at=$&ck_fall
if dyn_evaluated gt vsupply/2
  echo "Error: DYN did not discharge in the evaluation"
end
meas tran dyn_at_rise find v(xdut.dyn) at=$&ck_rise

* figures
let dyn_share = dyn_at_rise / vsupply
print dyn_share
.endc

.end
