* One abwide_dmux8_x1 on branches 0 to 7, with branches 8 to 15 left open

.subckt study_dmux8 Y CK S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 VDD VREF VSS
xmux Y CK S0 S1 S2 S3 S4 S5 S6 S7 D0 D1 D2 D3 D4 D5 D6 D7 VDD VSS abwide_dmux8_x1
.ends
