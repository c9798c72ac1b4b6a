* study: energy of @RIVAL@ over the fixed access sequence

* The rival's own cells draw from vdd, its shared part (the split cell's
* abwide_lkref) from vref and the input drivers from vdrive, so that each is
* integrated apart. Every driver reaches its pin through a zero-volt source,
* vsense_<pin>, whose current is integrated over each rise of the pin. Y is
* sampled at the end of every cycle to prove that the rival did the accesses
* that it was charged for. The operating point at the end holds the first
* cycle's inputs, with CK low.
.include @HEADER@
.include @CELLS@
.include @RIVAL_FILE@

vdd vdd 0 @VDD@
vref vref 0 @VDD@
vdrive drive 0 @VDD@
@SOURCES@
@DRIVERS@

xrival y ck @PINS@ vdd vref 0 @RIVAL@
cy y 0 @LOAD_C@
xload load y vdd 0 abwide_inv_x1

.control
set num_threads=1
tran @STEP@ @STOP@
meas tran charge_vdd integ i(vdd) from=@FROM@ to=@TO@
meas tran charge_vref integ i(vref) from=@FROM@ to=@TO@
meas tran charge_drive integ i(vdrive) from=@FROM@ to=@TO@
echo "figure charge_vdd = $&charge_vdd"
echo "figure charge_vref = $&charge_vref"
echo "figure charge_drive = $&charge_drive"
@MEASURES@
op
let current_vdd = i(vdd)
let current_vref = i(vref)
echo "figure leak_vdd = $&current_vdd"
echo "figure leak_vref = $&current_vref"
.endc

.end
