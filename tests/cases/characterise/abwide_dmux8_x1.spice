* stand-in for the extracted abwide_dmux8_x1, with its ports only, for the search tests that run on a fake ngspice
.subckt abwide_dmux8_x1 Y CK S0 S1 S2 S3 S4 S5 S6 S7 D0 D1 D2 D3 D4 D5 D6 D7 VDD VSS
.ends abwide_dmux8_x1
