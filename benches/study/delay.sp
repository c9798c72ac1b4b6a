* study: delays of @RIVAL@, one branch a cycle

* Every input comes through two abwide_inv_x1, and each cycle reads one branch.
* study.py writes the sources and one measure for each cycle and edge.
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
@MEASURES@
.endc

.end
