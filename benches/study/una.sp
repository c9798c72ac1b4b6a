* study: unity noise average of @RIVAL@ at one noise amplitude

* Noise comes from one ideal source straight at the pins, because a driver
* chain would pass only pulses near its own threshold. study.py bisects the
* amplitude and judges each run from the three figures printed below.
.include @HEADER@
.include @CELLS@
.include @RIVAL_FILE@

vdd vdd 0 @VDD@
vref vref 0 @VDD@
vck ck 0 pwl(@CK@)
vnoise noise 0 pwl(@NOISE@)

xrival y ck @PINS@ vdd vref 0 @RIVAL@
cy y 0 @LOAD_C@
xload load y vdd 0 abwide_inv_x1

.control
set num_threads=1
tran @STEP@ @STOP@
meas tran area_y integ v(y) from=@NOISE_START@ to=@CK_FALL@
meas tran area_noise integ v(noise) from=@NOISE_START@ to=@NOISE_END@
meas tran y_end find v(y) at=@CK_FALL@
echo "figure area_y = $&area_y"
echo "figure area_noise = $&area_noise"
echo "figure y_end = $&y_end"
.endc

.end
