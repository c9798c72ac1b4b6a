* abwide_smux16_x1 split domino one-hot mux, 16 inputs
*
* Branches 0 to 7 pull A1 and 8 to 15 pull A2, each with its data device at T and its
* select device at A. The sizes come from the schematic runs of benches/sizing/smux16.py,
* which the document "Split domino mux and its bias cell", section "Sizing", tabulates.
* MK1A/B and MK2A/B are unit devices of MNR's size in abwide_lkref, for a mirror ratio of 2.
*
.SUBCKT abwide_smux16_x1 Y CK VBK S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 VDD VSS
*.PININFO CK:I VBK:I S0:I S1:I S2:I S3:I S4:I S5:I S6:I S7:I S8:I S9:I S10:I S11:I S12:I S13:I S14:I S15:I D0:I D1:I D2:I D3:I D4:I D5:I D6:I D7:I D8:I D9:I D10:I D11:I D12:I D13:I D14:I D15:I Y:O VDD:B VSS:B
MNC CKB CK VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MPC CKB CK VDD VDD sg13_lv_pmos m=1 w=1.4u l=0.13u ng=1
MP DYN CK VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
MH1 T1 CKB VDD VDD sg13_lv_pmos m=1 w=1.5u l=0.13u ng=1
MH2 T2 CKB VDD VDD sg13_lv_pmos m=1 w=1.5u l=0.13u ng=1
MD0 T1 D0 X0 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MD1 T1 D1 X1 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MD2 T1 D2 X2 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MD3 T1 D3 X3 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MD4 T1 D4 X4 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MD5 T1 D5 X5 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MD6 T1 D6 X6 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MD7 T1 D7 X7 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MD8 T2 D8 X8 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MD9 T2 D9 X9 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MD10 T2 D10 X10 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MD11 T2 D11 X11 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MD12 T2 D12 X12 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MD13 T2 D13 X13 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MD14 T2 D14 X14 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MD15 T2 D15 X15 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MS0 X0 S0 A1 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MS1 X1 S1 A1 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MS2 X2 S2 A1 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MS3 X3 S3 A1 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MS4 X4 S4 A1 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MS5 X5 S5 A1 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MS6 X6 S6 A1 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MS7 X7 S7 A1 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MS8 X8 S8 A2 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MS9 X9 S9 A2 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MS10 X10 S10 A2 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MS11 X11 S11 A2 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MS12 X12 S12 A2 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MS13 X13 S13 A2 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MS14 X14 S14 A2 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MS15 X15 S15 A2 VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=1
MR1 A1 CKB VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MR2 A2 CKB VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MK1A A1 VBK VSS VSS sg13_lv_nmos m=1 w=0.15u l=1.0u ng=1
MK1B A1 VBK VSS VSS sg13_lv_nmos m=1 w=0.15u l=1.0u ng=1
MK2A A2 VBK VSS VSS sg13_lv_nmos m=1 w=0.15u l=1.0u ng=1
MK2B A2 VBK VSS VSS sg13_lv_nmos m=1 w=0.15u l=1.0u ng=1
M1 DYN A1 VSS VSS sg13_lv_nmos m=1 w=4.0u l=0.13u ng=1
M2 DYN A2 VSS VSS sg13_lv_nmos m=1 w=4.0u l=0.13u ng=1
MKD DYN Y VDD VDD sg13_lv_pmos m=1 w=0.15u l=2.0u ng=1
MNY Y DYN VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MPY Y DYN VDD VDD sg13_lv_pmos m=1 w=1.2u l=0.13u ng=1
.ENDS
