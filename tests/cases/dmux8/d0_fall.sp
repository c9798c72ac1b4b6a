* abwide_dmux8_x1 D0 falls after Y has risen

.param tper=2n tedge=50p
.param tset={tper/4}
.param tfall=1
.csparam vsupply={vdd}
.csparam tper={tper}
.csparam tedge={tedge}

* supplies and clock
vdd vdd 0 {vdd}
vlow low 0 0
vck ck 0 pulse(0 {vdd} {tper/2-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})

* branch 0, read in the first evaluation
vs0 s0 0 pwl(0 0 {tset-tedge/2} 0 {tset+tedge/2} {vdd})
vd0 d0 0 pwl(0 0 {tset-tedge/2} 0 {tset+tedge/2} {vdd} {tfall-tedge/2} {vdd} {tfall+tedge/2} 0)

* cells
xdut y ck s0 low low low low low low low
+ d0 low low low low low low low
+ vdd 0 abwide_dmux8_x1
cy y 0 5f
xload z y vdd 0 abwide_inv_x1

.control
set num_threads=1
let half = vsupply/2
let ck_fall = tper - tedge/2
* The first run finds when Y crosses VDD/2, and the second drops D0 100 ps after that.
tran 1p 2.2n 0 5p
meas tran y_cross when v(y)=$&half rise=1
let d0_fall = y_cross + 100p
set d0_fall = $&d0_fall
if d0_fall ge ck_fall
  echo "Error: Y crosses VDD/2 too late for D0 to fall before CK does"
end

alterparam tfall = $d0_fall
reset
tran 1p 2.2n 0 5p
let from = $d0_fall - tedge/2
meas tran y_min min v(y) from=$&from to=$&ck_fall
meas tran y_end find v(y) at=$&ck_fall
meas tran d0_end find v(d0) at=$&ck_fall
if d0_end ge half
  echo "Error: D0 is still high when CK falls"
end

* figures
let y_low = (y_min lt y_end ? y_min : y_end) / vsupply
print y_low
.endc

.end
