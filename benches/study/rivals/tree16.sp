* The kit's reference: five sg13g2_mux4_1 behind a one-hot to binary encoder

* Each select bit is the OR of the eight one-hot selects whose index has that
* bit set, as two NOR4 and a NAND2. CK and VREF are not used.
.subckt study_tree16 Y CK S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 VDD VREF VSS
* encoder
xb0a b0a S1 S3 S5 S7 VDD VSS sg13g2_nor4_1
xb0b b0b S9 S11 S13 S15 VDD VSS sg13g2_nor4_1
xb0 b0 b0a b0b VDD VSS sg13g2_nand2_1
xb1a b1a S2 S3 S6 S7 VDD VSS sg13g2_nor4_1
xb1b b1b S10 S11 S14 S15 VDD VSS sg13g2_nor4_1
xb1 b1 b1a b1b VDD VSS sg13g2_nand2_1
xb2a b2a S4 S5 S6 S7 VDD VSS sg13g2_nor4_1
xb2b b2b S12 S13 S14 S15 VDD VSS sg13g2_nor4_1
xb2 b2 b2a b2b VDD VSS sg13g2_nand2_1
xb3a b3a S8 S9 S10 S11 VDD VSS sg13g2_nor4_1
xb3b b3b S12 S13 S14 S15 VDD VSS sg13g2_nor4_1
xb3 b3 b3a b3b VDD VSS sg13g2_nand2_1

* mux4 tree
xm0 m0 D0 D1 D2 D3 b0 b1 VDD VSS sg13g2_mux4_1
xm1 m1 D4 D5 D6 D7 b0 b1 VDD VSS sg13g2_mux4_1
xm2 m2 D8 D9 D10 D11 b0 b1 VDD VSS sg13g2_mux4_1
xm3 m3 D12 D13 D14 D15 b0 b1 VDD VSS sg13g2_mux4_1
xout Y m0 m1 m2 m3 b2 b3 VDD VSS sg13g2_mux4_1
.ends
