* abwide_dmux8_x1 CK to Y with one branch on, each branch in turn

* Each cycle turns on one branch, S and D set during precharge. CK stays high
* for 2 ns, so that a cell too slow for the 800 ps rule still gets a delay.
.param tlow=1n thigh=2n tedge=50p
.param tcyc={tlow+thigh}
.param tset={tlow/4}
.csparam vsupply={vdd}
.csparam tlow={tlow}
.csparam tcyc={tcyc}
.csparam tedge={tedge}

* supplies and clock
vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} {tlow-tedge/2} {tedge} {tedge} {thigh-tedge} {tcyc})

* branch k is on in cycle k
vb0 b0 0 pulse(0 {vdd} {0*tcyc+tset} {tedge} {tedge} {tcyc-tedge} {100*tcyc})
vb1 b1 0 pulse(0 {vdd} {1*tcyc+tset} {tedge} {tedge} {tcyc-tedge} {100*tcyc})
vb2 b2 0 pulse(0 {vdd} {2*tcyc+tset} {tedge} {tedge} {tcyc-tedge} {100*tcyc})
vb3 b3 0 pulse(0 {vdd} {3*tcyc+tset} {tedge} {tedge} {tcyc-tedge} {100*tcyc})
vb4 b4 0 pulse(0 {vdd} {4*tcyc+tset} {tedge} {tedge} {tcyc-tedge} {100*tcyc})
vb5 b5 0 pulse(0 {vdd} {5*tcyc+tset} {tedge} {tedge} {tcyc-tedge} {100*tcyc})
vb6 b6 0 pulse(0 {vdd} {6*tcyc+tset} {tedge} {tedge} {tcyc-tedge} {100*tcyc})
vb7 b7 0 pulse(0 {vdd} {7*tcyc+tset} {tedge} {tedge} {tcyc-tedge} {100*tcyc})

* cells
xdut y ck b0 b1 b2 b3 b4 b5 b6 b7 b0 b1 b2 b3 b4 b5 b6 b7 vdd 0 abwide_dmux8_x1
cy y 0 5f
xload z y vdd 0 abwide_inv_x1

.control
set num_threads=1
let half = vsupply/2
let cycles = 8
tran 1p 24n 0 10p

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
