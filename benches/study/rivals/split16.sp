* Split domino 16:1 with its own abwide_lkref on the shared supply VREF

* One abwide_lkref biases sixteen abwide_smux16_x1 in a row, so the bench
* counts 1/16 of the energy drawn from VREF.
.subckt study_split16 Y CK S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 VDD VREF VSS
xref vbk VREF VSS abwide_lkref
xmux Y CK vbk S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 VDD VSS abwide_smux16_x1
.ends
