* abwide_dmux8_x1 domino one-hot mux, 8 inputs
*
* The branch devices (0.6 um) and the foot (1.2 um) are the plan's sizes and were not swept.
* MK, MNY and MPY are first estimates. The output inverter is 0.5/0.9 um so that it fits
* the PMOS rows of the template. Schematic runs of benches/sizing/dmux8_keeper.sp in ngspice
* (keeper.py check) with cornerMOSlv, noise on every input but S0, Y loaded by 5 fF and
* abwide_inv_x1, gave these figures for MK at 0.30/0.48 um.
*
* condition           MK w/l (um)   UNA (V)       CK to Y (ps)   D0 falls 200 ps after CK
* tt, 1.20 V, 110 C   0.30/0.48     no crossing   186.3          Y stays high
* tt, 1.20 V, 110 C   0.60/0.48     no crossing   221.1          Y stays high
* tt, 1.20 V, -40 C   0.30/0.48     no crossing   181.1          Y stays high
* ss, 1.20 V, 110 C   0.30/0.48     no crossing   226.9          Y stays high
* ss, 1.20 V, -40 C   0.30/0.48     no crossing   218.5          Y stays high
* ss, 1.08 V, 125 C   0.30/0.48     no crossing   291.1          Y only reaches 0.47 V
*
* No crossing means that the average of Y stays below that of the pulse for every noise
* amplitude up to VDD. The 0.36 to 0.40 V window is not reached: without MK the cell gave
* 0.700 V with a 0.6/1.2 um output inverter. At ss, 1.08 V, 125 C the data falls before DYN
* has discharged, so the hold time of the data pins is longer than 200 ps there.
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
