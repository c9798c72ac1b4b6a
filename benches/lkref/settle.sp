* abwide_lkref power-up settling of VBK

* The replica carries femtoamperes at -40 C, where gmin stepping with the default gmin can end at a wrong VBK.
.options gmin=1e-18 abstol=1e-18

.param tramp=10n tlong=10
.csparam tlong={tlong}

vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
xref vbk vdd 0 abwide_lkref
.ic v(vbk)=0

.control
set num_threads=1
op
let final = v(vbk)
let band = 0.1*final
set final = $&final
set band = $&band

* The steps grow to milliseconds, which blurs the crossing. So a coarse run finds it, and
* a second run up to ten times that moment, in 5000 steps, measures it.
let coarse_step = tlong/100
set coarse_stop = $&tlong
set coarse_step = $&coarse_step
tran 1n $coarse_stop 0 $coarse_step
let deviation = abs(v(vbk) - $final)
meas tran coarse when deviation=$band cross=last
let coarse_end = deviation[length(deviation) - 1]
if coarse_end ge $band
  echo "Error: VBK is not within 10 % of its DC level at the end of the coarse run"
end
let fine_stop = 10*coarse lt tlong ? 10*coarse : tlong
let fine_step = fine_stop/5000
set fine_stop = $&fine_stop
set fine_step = $&fine_step

tran 1n $fine_stop 0 $fine_step
let deviation = abs(v(vbk) - $final)
meas tran settle when deviation=$band cross=last
let settle_end = deviation[length(deviation) - 1]
if settle_end ge $band
  echo "Error: VBK is not within 10 % of its DC level at the end of the fine run"
end
let settle_us = 1e6*settle
print settle_us
.endc

.end
