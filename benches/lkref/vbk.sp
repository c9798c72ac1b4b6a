* abwide_lkref bias level at DC

* The replica carries femtoamperes at -40 C, where gmin stepping with the default gmin can end at a wrong VBK.
.options gmin=1e-18 abstol=1e-18

vdd vdd 0 {vdd}
xref vbk vdd 0 abwide_lkref

.control
set num_threads=1
op
let vbk = v(vbk)
print vbk
.endc

.end
