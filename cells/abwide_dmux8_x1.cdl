* abwide_dmux8_x1 domino one-hot mux, 8 inputs
*
* The branch devices (0.6 um) and the foot (1.2 um) are the plan's sizes and were not swept.
* MK, MNY and MPY are first estimates. The output inverter is 0.5/0.9 um so that it fits
* the PMOS rows of the template. The figures below are from schematic runs in ngspice
* (keeper.py check) with cornerMOSlv and Y loaded by 5 fF and abwide_inv_x1. No extracted
* netlist has been simulated yet.
*
* Keeper sizing, benches/sizing/dmux8_keeper.sp. The noise pulse (50 ps edges, 400 ps top,
* starting 100 ps after CK rises) drives every input but S0. UNA is the lowest amplitude at
* which the average of Y from the pulse start to the CK fall exceeds the pulse average, or
* Y is still above VDD/2 when CK falls. In the hold case D0 falls 200 ps after CK rises, and
* Y must cross VDD/2 before that and stay above 0.9 VDD until CK falls.
*
* condition           MK w/l (um)   UNA (V)   CK to Y (ps)   hold
* tt, 1.20 V, 110 C   0.30/0.48     0.545     186.3          ok
* tt, 1.20 V, 110 C   0.60/0.48     0.591     221.1          Y crosses VDD/2 at 223.2 ps
* tt, 1.20 V, 110 C   none          0.488     158.4          ok
* tt, 1.20 V, -40 C   0.30/0.48     0.640     181.1          ok
* ss, 1.20 V, 110 C   0.30/0.48     0.613     226.9          Y crosses VDD/2 at 229.7 ps
* ss, 1.20 V, -40 C   0.30/0.48     0.701     218.5          Y crosses VDD/2 at 220.7 ps
* ss, 1.08 V, 125 C   0.30/0.48     0.597     291.1          Y crosses VDD/2 at 472.5 ps, 0.470 V at 400 ps
*
* Charge sharing, benches/sizing/dmux8_share.sp. Branches 0 to 6 are read in turn with
* data 0, which leaves X0 to X6 charged. In the next cycle S7 is high with D7 low, and D0
* to D6 rise together 200 ps after CK. Y must stay below 0.1 VDD.
*
* condition           lowest X before D rises   DYN droop (mV)   Y peak (mV)
* tt, 1.20 V, 110 C   0.477 V (X1)              0.4              3.1
* ss, 1.08 V, 125 C   0.411 V (X1)              0.3              3.4
*
* The UNA and hold limits are missed. UNA at tt, 1.20 V, 110 C is 0.545 V, which is 0.145 V
* above the 0.36 to 0.40 V window. The cell without MK already gives 0.488 V, so no keeper
* size reaches the window with the present branches and output inverter. Y crosses VDD/2
* after D0 falls, 29.7 ps late at ss, 1.20 V, 110 C, 20.7 ps late at ss, 1.20 V, -40 C and
* 23.2 ps late with the 0.60 um keeper. At ss, 1.08 V, 125 C it is 272.5 ps late, and Y is
* at 0.470 V 400 ps after CK, 0.502 V below 0.9 VDD. The charge sharing case passes at both
* conditions, with DYN drooping by under 1 mV.
*
.SUBCKT abwide_dmux8_x1 Y CK S0 S1 S2 S3 S4 S5 S6 S7 D0 D1 D2 D3 D4 D5 D6 D7 VDD VSS
*.PININFO CK:I D0:I D1:I D2:I D3:I D4:I D5:I D6:I D7:I S0:I S1:I S2:I S3:I S4:I S5:I S6:I S7:I Y:O VDD:B VSS:B
MP DYN CK VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
MS0 DYN S0 X0 VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MS1 DYN S1 X1 VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MS2 DYN S2 X2 VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MS3 DYN S3 X3 VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MS4 DYN S4 X4 VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MS5 DYN S5 X5 VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MS6 DYN S6 X6 VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MS7 DYN S7 X7 VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MD0 X0 D0 F VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MD1 X1 D1 F VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MD2 X2 D2 F VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MD3 X3 D3 F VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MD4 X4 D4 F VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MD5 X5 D5 F VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MD6 X6 D6 F VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MD7 X7 D7 F VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MF F CK VSS VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MK DYN Y VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.48u ng=1
MNY Y DYN VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MPY Y DYN VDD VDD sg13_lv_pmos m=1 w=0.9u l=0.13u ng=1
.ENDS
