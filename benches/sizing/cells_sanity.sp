* abwide_inv_x1 and abwide_tinv_x2 switching sanity

.include corner.inc
.include abwide_inv_x1.cdl
.include abwide_tinv_x2.cdl

.param bias={vdd/2}
.csparam vsupply={vdd}
.csparam bias={bias}
.options seed=1

* supplies and inputs
vdd vdd 0 {vdd}
vss vss 0 0
va a 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
ven en 0 pwl(0 {vdd} 3.975n {vdd} 4.025n 0)

* inverter
xinv yi a vdd vss abwide_inv_x1
ci yi 0 5f

* tri-state inverter
* The 100k to mid-rail is what Y settles to when the driver is off. It costs
* under 10 mV on the driven levels.
xtinv yt a en vdd vss abwide_tinv_x2
ct yt 0 5f
rbias yt mid 100k
vbias mid 0 {bias}

.tran 1p 10n 0 5p

.control
set num_threads=1
let half = vsupply/2
run

meas tran inv_high find v(yi) at=0.9n
meas tran inv_low find v(yi) at=1.9n
meas tran inv_fall trig v(a) val=$&half rise=1 targ v(yi) val=$&half fall=1
meas tran inv_rise trig v(a) val=$&half fall=1 targ v(yi) val=$&half rise=1

meas tran tinv_high find v(yt) at=0.9n
meas tran tinv_low find v(yt) at=1.9n
meas tran tinv_fall trig v(a) val=$&half rise=1 targ v(yt) val=$&half fall=1
meas tran tinv_rise trig v(a) val=$&half fall=1 targ v(yt) val=$&half rise=1

* EN low from 4 ns, A high at 7.9 ns and low at 8.9 ns
meas tran tinv_off_a_high find v(yt) at=7.9n
meas tran tinv_off_a_low find v(yt) at=8.9n

echo "RESULT inv_high=$&inv_high"
echo "RESULT inv_low=$&inv_low"
echo "RESULT inv_fall=$&inv_fall"
echo "RESULT inv_rise=$&inv_rise"
echo "RESULT tinv_high=$&tinv_high"
echo "RESULT tinv_low=$&tinv_low"
echo "RESULT tinv_fall=$&tinv_fall"
echo "RESULT tinv_rise=$&tinv_rise"
echo "RESULT tinv_off_a_high=$&tinv_off_a_high"
echo "RESULT tinv_off_a_low=$&tinv_off_a_low"
echo "RESULT bias=$&bias"
quit
.endc

.end
