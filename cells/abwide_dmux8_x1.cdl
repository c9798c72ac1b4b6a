* abwide_dmux8_x1 domino one-hot mux, 8 inputs
*
* The branch devices (0.6 um) and the foot (1.2 um) are the plan's sizes and were not swept.
* The output inverter is 0.5/0.9 um so that it fits the PMOS rows of the template.
*
* MK is sized for robustness. The UNA band that every domino cell shares starts at the lowest
* UNA of abwide_smux16_x1, which this cell cannot reach, so MK is the strongest keeper with which
* two of these cells and an OR2 still evaluate within 800 ps at every study condition and at both
* sign-off corners. The figures are from the study bench (benches/study/study.py) on extracted
* netlists, in a sweep of MK widths. UNA is at tt, 1.2 V, 110 C, and the last column is the worst
* CK to Y over the 16 branches at ss, 1.08 V, 125 C, the condition that limits MK.
*
* MK w/l (um)   UNA (V)   CK to Y, ss 1.08 V 125 C (ps)
* 0.30/0.48     0.537     407
* 0.45/0.13     0.677     633
* 0.49/0.13     0.691     735
* 0.50/0.13     0.696     771
* 0.51/0.13     0.701     815
*
* The sweep is benches/sizing/band.py. MK wider than 0.9 um does not fit the PMOS row as one
* finger.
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
MK DYN Y VDD VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
MNY Y DYN VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MPY Y DYN VDD VDD sg13_lv_pmos m=1 w=0.9u l=0.13u ng=1
.ENDS
