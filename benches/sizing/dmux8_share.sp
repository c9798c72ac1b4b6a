* abwide_dmux8_x1 charge sharing from charged middle nodes

.include corner.inc
.include abwide_dmux8_x1.cdl
.include abwide_inv_x1.cdl

* Branches 0 to 6 are read with data 0 in cycles 0 to 6, which leaves X0 to X6
* charged. In cycle 7 S7 is high with D7 low, and D0 to D6 rise together
* 200 ps after CK. Inputs change 100 ps after the CK fall, as in the slice.
.param tck=1n tedge=50p teval=2n tper=4n
.param tlaunch={tck+teval+100p}
.param traise={tck+7*tper+200p}
.csparam vsupply={vdd}
.csparam tck={tck}
.csparam teval={teval}
.csparam tedge={tedge}
.csparam tper={tper}
.csparam traise={traise}
.options seed=1

* supplies and clock
vdd vdd 0 {vdd}
vss vss 0 0
vck ck 0 pulse(0 {vdd} {tck-tedge/2} {tedge} {tedge} {teval-tedge} {tper})

* selects
vs0 s0 0 pwl(0 {vdd} {tlaunch-tedge/2} {vdd} {tlaunch+tedge/2} 0)
vs1 s1 0 pwl(0 0 {tlaunch-tedge/2} 0 {tlaunch+tedge/2} {vdd} {tlaunch+tper-tedge/2} {vdd} {tlaunch+tper+tedge/2} 0)
vs2 s2 0 pwl(0 0 {tlaunch+tper-tedge/2} 0 {tlaunch+tper+tedge/2} {vdd} {tlaunch+2*tper-tedge/2} {vdd} {tlaunch+2*tper+tedge/2} 0)
vs3 s3 0 pwl(0 0 {tlaunch+2*tper-tedge/2} 0 {tlaunch+2*tper+tedge/2} {vdd} {tlaunch+3*tper-tedge/2} {vdd} {tlaunch+3*tper+tedge/2} 0)
vs4 s4 0 pwl(0 0 {tlaunch+3*tper-tedge/2} 0 {tlaunch+3*tper+tedge/2} {vdd} {tlaunch+4*tper-tedge/2} {vdd} {tlaunch+4*tper+tedge/2} 0)
vs5 s5 0 pwl(0 0 {tlaunch+4*tper-tedge/2} 0 {tlaunch+4*tper+tedge/2} {vdd} {tlaunch+5*tper-tedge/2} {vdd} {tlaunch+5*tper+tedge/2} 0)
vs6 s6 0 pwl(0 0 {tlaunch+5*tper-tedge/2} 0 {tlaunch+5*tper+tedge/2} {vdd} {tlaunch+6*tper-tedge/2} {vdd} {tlaunch+6*tper+tedge/2} 0)
vs7 s7 0 pwl(0 0 {tlaunch+6*tper-tedge/2} 0 {tlaunch+6*tper+tedge/2} {vdd})

* data
vdata d 0 pwl(0 0 {traise-tedge/2} 0 {traise+tedge/2} {vdd})
xshare y ck s0 s1 s2 s3 s4 s5 s6 s7 d d d d d d d vss vdd vss abwide_dmux8_x1
cy y 0 5f
xload z y vdd vss abwide_inv_x1

.tran 1p 31.2n 0 5p

.control
set num_threads=1
let eval_from = tck + 7*tper - tedge/2
let eval_to = eval_from + teval
let before = traise - tedge/2
run
meas tran y_peak max v(y) from=$&eval_from to=$&eval_to
meas tran dyn_min min v(xshare.dyn) from=$&eval_from to=$&eval_to
meas tran x0 find v(xshare.x0) at=$&before
meas tran x1 find v(xshare.x1) at=$&before
meas tran x2 find v(xshare.x2) at=$&before
meas tran x3 find v(xshare.x3) at=$&before
meas tran x4 find v(xshare.x4) at=$&before
meas tran x5 find v(xshare.x5) at=$&before
meas tran x6 find v(xshare.x6) at=$&before
echo "RESULT vdd=$&vsupply"
echo "RESULT y_peak=$&y_peak"
echo "RESULT dyn_min=$&dyn_min"
echo "RESULT x0=$&x0"
echo "RESULT x1=$&x1"
echo "RESULT x2=$&x2"
echo "RESULT x3=$&x3"
echo "RESULT x4=$&x4"
echo "RESULT x5=$&x5"
echo "RESULT x6=$&x6"
quit
.endc

.end
