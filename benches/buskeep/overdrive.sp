* one abwide_tinv_x2 overdriving abwide_buskeep on a 16-input bus

* The bus of hold.sp: sixteen abwide_tinv_x2 outputs and 15 fF of wire. Driver 0 sets the bus
* and lets go; after the keeper alone has held it for 2 ns, driver 1 is enabled with its input
* set to drive the other level. The delay runs from EN1 at VDD/2 to the bus at VDD/2.
* state 1 drives the bus up from low, state 0 drives it down from high.
.param state=1 cwire=15f tset=2n tdrive=4n tedge=50p
.csparam vsupply={vdd}
.csparam tdrive={tdrive}
.csparam tedge={tedge}

* supplies; driver 0 sets the level opposite the one that driver 1 drives
vdd vdd 0 {vdd}
voff off 0 0
ven0 en0 0 pwl(0 {vdd} {tset} {vdd} {tset+tedge} 0)
va0 a0 0 {state*vdd}
ven1 en1 0 pwl(0 0 {tdrive-tedge/2} 0 {tdrive+tedge/2} {vdd})
va1 a1 0 {(1-state)*vdd}

* bus
xd0 bus a0 en0 vdd 0 abwide_tinv_x2
xd1 bus a1 en1 vdd 0 abwide_tinv_x2
xd2 bus off off vdd 0 abwide_tinv_x2
xd3 bus off off vdd 0 abwide_tinv_x2
xd4 bus off off vdd 0 abwide_tinv_x2
xd5 bus off off vdd 0 abwide_tinv_x2
xd6 bus off off vdd 0 abwide_tinv_x2
xd7 bus off off vdd 0 abwide_tinv_x2
xd8 bus off off vdd 0 abwide_tinv_x2
xd9 bus off off vdd 0 abwide_tinv_x2
xd10 bus off off vdd 0 abwide_tinv_x2
xd11 bus off off vdd 0 abwide_tinv_x2
xd12 bus off off vdd 0 abwide_tinv_x2
xd13 bus off off vdd 0 abwide_tinv_x2
xd14 bus off off vdd 0 abwide_tinv_x2
xd15 bus off off vdd 0 abwide_tinv_x2
cwire bus 0 {cwire}
xkeep bus vdd 0 abwide_buskeep

.control
set num_threads=1
let half = vsupply / 2
let before = tdrive - tedge
tran 1p 7n 0 5p
meas tran held find v(bus) at=$&before
if held gt half
  echo "Error: the bus is not low when driver 1 turns on in state 1"
end
meas tran rise_ps trig v(en1) val=$&half rise=1 targ v(bus) val=$&half rise=1
let up_ps = rise_ps * 1e12
set up_ps = $&up_ps

alterparam state=0
reset
tran 1p 7n 0 5p
meas tran held find v(bus) at=$&before
if held lt half
  echo "Error: the bus is not high when driver 1 turns on in state 0"
end
meas tran fall_ps trig v(en1) val=$&half rise=1 targ v(bus) val=$&half fall=1
let down_ps = fall_ps * 1e12
let up_ps = $up_ps

* figures
let overdrive_ps = up_ps gt down_ps ? up_ps : down_ps
print up_ps down_ps overdrive_ps
.endc

.end
