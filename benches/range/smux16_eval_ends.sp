* abwide_smux16_x1 CK to Y with one branch on, the end branches of each half

* The mismatch rows run this shorter deck, four branches a sample, to keep
* their 60 samples inside the CI budget. S and D are set during precharge, and
* CK stays high for 2 ns, so that a cell too slow for the 800 ps rule still
* gets a delay.
.param tlow=1n thigh=2n tedge=50p
.param tcyc={tlow+thigh}
.param tset={tlow/4}
.csparam vsupply={vdd}
.csparam tlow={tlow}
.csparam tcyc={tcyc}
.csparam tedge={tedge}

* supplies and clock
vdd vdd 0 {vdd}
vlow low 0 0
vck ck 0 pulse(0 {vdd} {tlow-tedge/2} {tedge} {tedge} {thigh-tedge} {tcyc})

* branches 0, 7, 8 and 15 are on in cycles 0 to 3
vb0 b0 0 pulse(0 {vdd} {0*tcyc+tset} {tedge} {tedge} {tcyc-tedge} {100*tcyc})
vb7 b7 0 pulse(0 {vdd} {1*tcyc+tset} {tedge} {tedge} {tcyc-tedge} {100*tcyc})
vb8 b8 0 pulse(0 {vdd} {2*tcyc+tset} {tedge} {tedge} {tcyc-tedge} {100*tcyc})
vb15 b15 0 pulse(0 {vdd} {3*tcyc+tset} {tedge} {tedge} {tcyc-tedge} {100*tcyc})

* cells
xref vbk vdd 0 abwide_lkref
xdut y ck vbk b0 low low low low low low b7 b8 low low low low low low b15
+ b0 low low low low low low b7 b8 low low low low low low b15
+ vdd 0 abwide_smux16_x1
cy y 0 5f
xload z y vdd 0 abwide_inv_x1

.control
set num_threads=1
let half = vsupply/2
let cycles = 4
tran 1p 12n 0 10p

* Y must be low when CK rises and cross VDD/2 before CK falls, in every cycle.
let worst = 0
let missed = 0
let k = 0
while k < cycles
  let ck_rise = k*tcyc + tlow
  let ck_fall = (k+1)*tcyc - tedge/2
  meas tran y_before find v(y) at=$&ck_rise
  if y_before ge half
    echo "Error: Y is not precharged when CK rises in cycle $&k"
    let missed = missed + 1
  end
  let y_cross = -1
  meas tran y_cross when v(y)=$&half rise=1 from=$&ck_rise to=$&ck_fall
  if y_cross lt ck_rise
    echo "Error: Y does not cross VDD/2 in cycle $&k"
    let missed = missed + 1
  end
  let delay = y_cross - ck_rise
  if delay gt worst
    let worst = delay
  end
  let k = k + 1
end

* figures, only when every cycle evaluated
if missed eq 0
  let tp_ps = worst * 1e12
  print tp_ps
end
.endc

.end
