* abwide_dmux8_x1 keeper sizing with UNA, delay and hold cases

* corner.inc holds the .lib corner, .temp and vdd. The cell netlists are the
* CDL copies that keeper.py converts to X instances in the run folder.
.include corner.inc
.include abwide_dmux8_x1.cdl
.include abwide_inv_x1.cdl

* tck is the 50 % point of the CK rise, and every other time counts from it
.param vn=0
.param tck=1n tedge=50p teval=2n
.param tnoise={tck+100p} twidth=500p
.param tdrop={tck+200p}
.csparam vsupply={vdd}
.csparam tck={tck}
.csparam teval={teval}
.csparam tedge={tedge}
.csparam tnoise={tnoise}
.csparam twidth={twidth}
.csparam tdrop={tdrop}
.options seed=1

* supplies and clock
vdd vdd 0 {vdd}
vss vss 0 0
vck ck 0 pulse(0 {vdd} {tck-tedge/2} {tedge} {tedge} {teval-tedge} 4n)

* noise case
vnoise noise 0 pwl(0 0 {tnoise} 0 {tnoise+tedge} {vn} {tnoise+twidth-tedge} {vn} {tnoise+twidth} 0)
xnoise yn ck vdd noise noise noise noise noise noise noise
+ noise noise noise noise noise noise noise noise vdd vss abwide_dmux8_x1
cn yn 0 5f
xloadn zn yn vdd vss abwide_inv_x1

* delay case
xdelay yd ck vdd vss vss vss vss vss vss vss
+ vdd vss vss vss vss vss vss vss vdd vss abwide_dmux8_x1
cd yd 0 5f
xloadd zd yd vdd vss abwide_inv_x1

* hold case
vdrop dh 0 pwl(0 {vdd} {tdrop-tedge/2} {vdd} {tdrop+tedge/2} 0)
xhold yh ck vdd vss vss vss vss vss vss vss
+ dh vss vss vss vss vss vss vss vdd vss abwide_dmux8_x1
ch yh 0 5f
xloadh zh yh vdd vss abwide_inv_x1

.tran 1p 3.6n 0 5p

.control
set num_threads=1
let half = vsupply/2
let ck_fall = tck + teval - tedge/2
* Y is judged from 200 ps after D0 falls, so that it has settled, to the start of the CK fall
let hold_from = tdrop + 200p
let noise_to = tnoise + twidth

* delay and hold
* A failed measure leaves these at -1, which keeper.py reports.
let delay = -1
let hold_rise = -1
let hold_fall = -1
run
meas tran delay trig v(ck) val=$&half rise=1 targ v(yd) val=$&half rise=1
meas tran hold_rise when v(yh)=$&half rise=1
meas tran hold_min min v(yh) from=$&hold_from to=$&ck_fall
meas tran hold_fall when v(yh)=$&half fall=1
echo "RESULT vdd=$&vsupply"
echo "RESULT tck=$&tck"
echo "RESULT delay=$&delay"
echo "RESULT hold_rise=$&hold_rise"
echo "RESULT hold_min=$&hold_min"
echo "RESULT hold_fall=$&hold_fall"
echo "RESULT ck_fall=$&ck_fall"
echo "RESULT tdrop=$&tdrop"
destroy all

* UNA windows
* The pulse average is taken over the pulse itself and the Y average from the
* pulse start to the start of the CK fall. A slow cell whose Y rises late and
* stays high until CK falls must not score as robust, so Y above VDD/2 when CK
* falls also counts as Y winning, whatever the averages say.
let span_n = twidth
let span_y = ck_fall - tnoise

* UNA scan
* We scan up in 50 mV steps to the first Vn where Y wins and bisect below
* it, so the search stays on the first crossing.
set lo = 0
set hi = 0
set closest = 0
set closest_vn = 0
let scan_step = 0.05
let scan_count = floor(vsupply/scan_step + 1e-6)
let k = 1
while k <= scan_count
  let vn = k*scan_step
  set vn = "$&vn"
  alterparam vn=$vn
  reset
  run
  meas tran area_y integ v(yn) from=$&tnoise to=$&ck_fall
  meas tran area_n integ v(noise) from=$&tnoise to=$&noise_to
  meas tran y_end find v(yn) at=$&ck_fall
  let mean_y = area_y/span_y
  let mean_n = area_n/span_n
  echo "SCAN vn=$vn mean_y=$&mean_y mean_n=$&mean_n y_end=$&y_end"
  let ratio = mean_y/mean_n
  if ratio > $closest
    set closest = "$&ratio"
    set closest_vn = $vn
  end
  * gt rather than >, which a let line takes as an output redirect
  let wins = (mean_y gt mean_n) + (y_end gt half)
  if wins > 0
    set hi = $vn
    destroy all
    break
  end
  set lo = $vn
  destroy all
  let k = k + 1
end

* UNA bisection
echo "RESULT closest=$closest"
echo "RESULT closest_vn=$closest_vn"
if $hi = 0
  echo "RESULT bracket=0"
  echo "RESULT una=-1"
  echo "RESULT una_step=0"
  quit
end
echo "RESULT bracket=1"
let step = 0
while step < 8
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam vn=$mid
  reset
  run
  meas tran area_y integ v(yn) from=$&tnoise to=$&ck_fall
  meas tran area_n integ v(noise) from=$&tnoise to=$&noise_to
  meas tran y_end find v(yn) at=$&ck_fall
  let mean_y = area_y/span_y
  let mean_n = area_n/span_n
  echo "STEP vn=$mid mean_y=$&mean_y mean_n=$&mean_n y_end=$&y_end"
  let wins = (mean_y gt mean_n) + (y_end gt half)
  if wins > 0
    set hi = $mid
  else
    set lo = $mid
  end
  destroy all
  let step = step + 1
end
let una = ($lo + $hi)/2
echo "RESULT una=$&una"
echo "RESULT una_step=$&step"
quit
.endc

.end
