* abwide_dmux8_x1 domino one-hot mux, 8 inputs
*
* The output inverter is 0.5/0.9 um so that it fits the PMOS rows of the template. The branch
* devices (0.6 um) are as wide as the template holds them.
*
* MK is sized for the operating range. It is close to the strongest keeper with which the cell
* evaluates within 800 ps at the range corners in every one of 30 mismatch samples, and it has the
* highest UNA of the sizes that do. The sweep is benches/sizing/band.py on extracted netlists. UNA
* is that of two cells and an OR2 at tt, 1.2 V, 110 C. CK to Y is the cell alone, one branch on, at
* sf, 1.08 V, -40 C, the condition that limits MK, nominal and worst of the 30 samples.
*
* MK w/l (um)   MF (um)   branch (um)   UNA (V)   CK to Y (ps)   worst sample (ps)
* 0.30/0.13     1.2       0.6           0.626     407            549
* 0.32/0.13     1.2       0.6           0.630     443            642
* 0.34/0.13     1.2       0.6           0.640     490            801
* 0.36/0.13     1.2       0.6           0.645     554            1186
* 0.34/0.13     1.8       0.6           0.621     416            598
* 0.36/0.13     1.8       0.6           0.626     456            728
* 0.38/0.13     1.8       0.6           0.635     511            997
* 0.30/0.13     1.2       0.45          0.659     895            1787
*
* A wider foot buys delay and costs UNA in about equal measure. A foot wider than 1.83 um brings
* its F column within M1.b of the VSS rail.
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
MK DYN Y VDD VDD sg13_lv_pmos m=1 w=0.32u l=0.13u ng=1
MNY Y DYN VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MPY Y DYN VDD VDD sg13_lv_pmos m=1 w=0.9u l=0.13u ng=1
.ENDS
