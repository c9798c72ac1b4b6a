* sixteen abwide_smux16_x1 evaluating together on one abwide_lkref

.param tper=2n tedge=50p
.param tset={tper/4}
.csparam vsupply={vdd}
.csparam tper={tper}
.csparam tedge={tedge}

* supplies, one evaluation and the next precharge
vdd vdd 0 {vdd}
vlow low 0 0
vck ck 0 pwl(0 0 {tper/2-tedge/2} 0 {tper/2+tedge/2} {vdd} {tper-tedge/2} {vdd} {tper+tedge/2} 0)

* selects and data, set in the first precharge
vgo go 0 pwl(0 0 {tset-tedge/2} 0 {tset+tedge/2} {vdd})

* Cell k reads branch k, so eight cells lift A1 and eight lift A2.
xref vbk vdd 0 abwide_lkref
x0 y0 ck vbk go low low low low low low low low low low low low low low low
+ go low low low low low low low low low low low low low low low vdd 0 abwide_smux16_x1
cy0 y0 0 5f
xload0 z0 y0 vdd 0 abwide_inv_x1
x1 y1 ck vbk low go low low low low low low low low low low low low low low
+ low go low low low low low low low low low low low low low low vdd 0 abwide_smux16_x1
cy1 y1 0 5f
xload1 z1 y1 vdd 0 abwide_inv_x1
x2 y2 ck vbk low low go low low low low low low low low low low low low low
+ low low go low low low low low low low low low low low low low vdd 0 abwide_smux16_x1
cy2 y2 0 5f
xload2 z2 y2 vdd 0 abwide_inv_x1
x3 y3 ck vbk low low low go low low low low low low low low low low low low
+ low low low go low low low low low low low low low low low low vdd 0 abwide_smux16_x1
cy3 y3 0 5f
xload3 z3 y3 vdd 0 abwide_inv_x1
x4 y4 ck vbk low low low low go low low low low low low low low low low low
+ low low low low go low low low low low low low low low low low vdd 0 abwide_smux16_x1
cy4 y4 0 5f
xload4 z4 y4 vdd 0 abwide_inv_x1
x5 y5 ck vbk low low low low low go low low low low low low low low low low
+ low low low low low go low low low low low low low low low low vdd 0 abwide_smux16_x1
cy5 y5 0 5f
xload5 z5 y5 vdd 0 abwide_inv_x1
x6 y6 ck vbk low low low low low low go low low low low low low low low low
+ low low low low low low go low low low low low low low low low vdd 0 abwide_smux16_x1
cy6 y6 0 5f
xload6 z6 y6 vdd 0 abwide_inv_x1
x7 y7 ck vbk low low low low low low low go low low low low low low low low
+ low low low low low low low go low low low low low low low low vdd 0 abwide_smux16_x1
cy7 y7 0 5f
xload7 z7 y7 vdd 0 abwide_inv_x1
x8 y8 ck vbk low low low low low low low low go low low low low low low low
+ low low low low low low low low go low low low low low low low vdd 0 abwide_smux16_x1
cy8 y8 0 5f
xload8 z8 y8 vdd 0 abwide_inv_x1
x9 y9 ck vbk low low low low low low low low low go low low low low low low
+ low low low low low low low low low go low low low low low low vdd 0 abwide_smux16_x1
cy9 y9 0 5f
xload9 z9 y9 vdd 0 abwide_inv_x1
x10 y10 ck vbk low low low low low low low low low low go low low low low low
+ low low low low low low low low low low go low low low low low vdd 0 abwide_smux16_x1
cy10 y10 0 5f
xload10 z10 y10 vdd 0 abwide_inv_x1
x11 y11 ck vbk low low low low low low low low low low low go low low low low
+ low low low low low low low low low low low go low low low low vdd 0 abwide_smux16_x1
cy11 y11 0 5f
xload11 z11 y11 vdd 0 abwide_inv_x1
x12 y12 ck vbk low low low low low low low low low low low low go low low low
+ low low low low low low low low low low low low go low low low vdd 0 abwide_smux16_x1
cy12 y12 0 5f
xload12 z12 y12 vdd 0 abwide_inv_x1
x13 y13 ck vbk low low low low low low low low low low low low low go low low
+ low low low low low low low low low low low low low go low low vdd 0 abwide_smux16_x1
cy13 y13 0 5f
xload13 z13 y13 vdd 0 abwide_inv_x1
x14 y14 ck vbk low low low low low low low low low low low low low low go low
+ low low low low low low low low low low low low low low go low vdd 0 abwide_smux16_x1
cy14 y14 0 5f
xload14 z14 y14 vdd 0 abwide_inv_x1
x15 y15 ck vbk low low low low low low low low low low low low low low low go
+ low low low low low low low low low low low low low low low go vdd 0 abwide_smux16_x1
cy15 y15 0 5f
xload15 z15 y15 vdd 0 abwide_inv_x1

.control
set num_threads=1
let from = tper/2 - tedge/2
let to = 1.5*tper - tedge/2
let ck_fall = tper - tedge/2
tran 1p 3n 0 5p

meas tran vbk_before find v(vbk) at=$&from
meas tran vbk_max max v(vbk) from=$&from to=$&to
meas tran vbk_min min v(vbk) from=$&from to=$&to
meas tran vbk_end find v(vbk) at=$&to

* every cell must have evaluated
meas tran y0_evaluated find v(y0) at=$&ck_fall
meas tran y1_evaluated find v(y1) at=$&ck_fall
meas tran y2_evaluated find v(y2) at=$&ck_fall
meas tran y3_evaluated find v(y3) at=$&ck_fall
meas tran y4_evaluated find v(y4) at=$&ck_fall
meas tran y5_evaluated find v(y5) at=$&ck_fall
meas tran y6_evaluated find v(y6) at=$&ck_fall
meas tran y7_evaluated find v(y7) at=$&ck_fall
meas tran y8_evaluated find v(y8) at=$&ck_fall
meas tran y9_evaluated find v(y9) at=$&ck_fall
meas tran y10_evaluated find v(y10) at=$&ck_fall
meas tran y11_evaluated find v(y11) at=$&ck_fall
meas tran y12_evaluated find v(y12) at=$&ck_fall
meas tran y13_evaluated find v(y13) at=$&ck_fall
meas tran y14_evaluated find v(y14) at=$&ck_fall
meas tran y15_evaluated find v(y15) at=$&ck_fall
compose evaluated values $&y0_evaluated $&y1_evaluated $&y2_evaluated $&y3_evaluated $&y4_evaluated $&y5_evaluated $&y6_evaluated $&y7_evaluated $&y8_evaluated $&y9_evaluated $&y10_evaluated $&y11_evaluated $&y12_evaluated $&y13_evaluated $&y14_evaluated $&y15_evaluated
if vecmin(evaluated) lt vsupply/2
  echo "Error: a cell did not lift Y in the evaluation"
end

* figures
let high = vbk_max gt vbk_end ? vbk_max : vbk_end
let low = vbk_min lt vbk_end ? vbk_min : vbk_end
let up = high - vbk_before
let down = vbk_before - low
let kick_mv = 1000 * (up gt down ? up : down)
print kick_mv
.endc

.end
