* Conventional domino 16:1: two abwide_dmux8_x1 joined by a static OR2

.subckt study_conv16 Y CK S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 VDD VREF VSS
xlow ylow CK S0 S1 S2 S3 S4 S5 S6 S7 D0 D1 D2 D3 D4 D5 D6 D7 VDD VSS abwide_dmux8_x1
xhigh yhigh CK S8 S9 S10 S11 S12 S13 S14 S15 D8 D9 D10 D11 D12 D13 D14 D15 VDD VSS abwide_dmux8_x1
xjoin Y ylow yhigh VDD VSS sg13g2_or2_1
.ends
