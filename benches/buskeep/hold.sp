* abwide_buskeep holding a floating 16-input bus for 1 us

* Sixteen abwide_tinv_x2 outputs share the bus. Driver 0 sets the bus and lets go after 2 ns,
* then every driver is off with its input at the level whose pull path leaks against the bus.
* The wire is sixteen abwide_tinv_x2 widths (61 um) of Metal2 with a via at each output, taken
* as 15 fF. state 1 holds the bus high, state 0 holds it low.
.param state=1 thold=1u cwire=15f tset=2n tedge=50p
.csparam vsupply={vdd}
.csparam tset={tset}
.csparam thold={thold}

* supplies; driver 0 is enabled until tset with its input opposite the level to hold
vdd vdd 0 {vdd}
voff off 0 0
vleak leak 0 {state*vdd}
ven0 en0 0 pwl(0 {vdd} {tset} {vdd} {tset+tedge} 0)
va0 a0 0 pwl(0 {(1-state)*vdd} {tset+tedge} {(1-state)*vdd} {tset+2*tedge} {state*vdd})

* bus
xd0 bus a0 en0 vdd 0 abwide_tinv_x2
xd1 bus leak off vdd 0 abwide_tinv_x2
xd2 bus leak off vdd 0 abwide_tinv_x2
xd3 bus leak off vdd 0 abwide_tinv_x2
xd4 bus leak off vdd 0 abwide_tinv_x2
xd5 bus leak off vdd 0 abwide_tinv_x2
xd6 bus leak off vdd 0 abwide_tinv_x2
xd7 bus leak off vdd 0 abwide_tinv_x2
xd8 bus leak off vdd 0 abwide_tinv_x2
xd9 bus leak off vdd 0 abwide_tinv_x2
xd10 bus leak off vdd 0 abwide_tinv_x2
xd11 bus leak off vdd 0 abwide_tinv_x2
xd12 bus leak off vdd 0 abwide_tinv_x2
xd13 bus leak off vdd 0 abwide_tinv_x2
xd14 bus leak off vdd 0 abwide_tinv_x2
xd15 bus leak off vdd 0 abwide_tinv_x2
cwire bus 0 {cwire}
xkeep bus vdd 0 abwide_buskeep

.control
set num_threads=1
let from = tset + 3 * 50p
let to = tset + thold
tran 1p 1.003u 0 1n
meas tran bus_low find v(bus) at=$&from
meas tran bus_min min v(bus) from=$&from to=$&to
meas tran bus_end find v(bus) at=$&to
let high_min = (bus_min lt bus_end ? bus_min : bus_end) / vsupply
if bus_low lt vsupply / 2
  echo "Error: driver 0 left the bus low in state 1"
end
* the next run opens a new plot, so the first state's figure travels as a variable
set high_min = $&high_min

alterparam state=0
reset
tran 1p 1.003u 0 1n
meas tran bus_high find v(bus) at=$&from
meas tran bus_max max v(bus) from=$&from to=$&to
meas tran bus_end find v(bus) at=$&to
let low_max = (bus_max gt bus_end ? bus_max : bus_end) / vsupply
if bus_high gt vsupply / 2
  echo "Error: driver 0 left the bus high in state 0"
end
let high_min = $high_min

* figures: the bus's distance from the rail it holds, as a share of VDD
let droop_high = 1 - high_min
let droop = droop_high gt low_max ? droop_high : low_max
print high_min low_max droop
.endc

.end
