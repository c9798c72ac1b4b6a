* abwide_smux16_x1 late data rise with charged middle nodes

.param tper=2n tedge=50p
.param tset={tper/4}
.param tdrop={tper+100p}
.param trise={1.5*tper+200p}
.csparam vsupply={vdd}
.csparam tper={tper}
.csparam tedge={tedge}
.csparam trise={trise}

* supplies and clock
vdd vdd 0 {vdd}
vlow low 0 0
vck ck 0 pulse(0 {vdd} {tper/2-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})

* Both cycles read branch 7 with D7 low. D0 to D6 are high in the first evaluation,
* which charges X0 to X6, and every other data bit rises 200 ps into the second.
vs7 s7 0 {vdd}
vearly early 0 pwl(0 0 {tset-tedge/2} 0 {tset+tedge/2} {vdd} {tdrop-tedge/2} {vdd} {tdrop+tedge/2} 0
+ {trise-tedge/2} 0 {trise+tedge/2} {vdd})
vlate late 0 pwl(0 0 {trise-tedge/2} 0 {trise+tedge/2} {vdd})

* cells
xref vbk vdd 0 abwide_lkref
xdut y ck vbk low low low low low low low s7 low low low low low low low low
+ early early early early early early early low late late late late late late late late
+ vdd 0 abwide_smux16_x1
cy y 0 5f
xload z y vdd 0 abwide_inv_x1

.control
set num_threads=1
let eval_from = 1.5*tper - tedge/2
let eval_to = 2*tper - tedge/2
let before = trise - tedge/2
tran 1p 4.2n 0 5p

meas tran y_max max v(y) from=$&eval_from to=$&eval_to
meas tran y_end find v(y) at=$&eval_to
meas tran a1_max max v(xdut.a1) from=$&eval_from to=$&eval_to
meas tran a1_end find v(xdut.a1) at=$&eval_to
meas tran x0_before find v(xdut.x0) at=$&before
meas tran x1_before find v(xdut.x1) at=$&before
meas tran x2_before find v(xdut.x2) at=$&before
meas tran x3_before find v(xdut.x3) at=$&before
meas tran x4_before find v(xdut.x4) at=$&before
meas tran x5_before find v(xdut.x5) at=$&before
meas tran x6_before find v(xdut.x6) at=$&before

* figures
let y_peak = (y_max gt y_end ? y_max : y_end) / vsupply
let a1_peak = a1_max gt a1_end ? a1_max : a1_end
compose charged values $&x0_before $&x1_before $&x2_before $&x3_before $&x4_before $&x5_before $&x6_before
let x_lowest = vecmin(charged)
print y_peak
print a1_peak
print x_lowest
.endc

.end
