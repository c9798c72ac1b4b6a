* Ideal one-hot mux that charges a 1 pF capacitor on Y from VDD

* Y is switched to VDD while the selected data is high and to VSS otherwise.
.subckt study_capacitor Y CK S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 VDD VREF VSS
bpick pick VSS v = ((v(S0) > v(VDD)/2 && v(D0) > v(VDD)/2) || (v(S1) > v(VDD)/2 && v(D1) > v(VDD)/2) || (v(S2) > v(VDD)/2 && v(D2) > v(VDD)/2) || (v(S3) > v(VDD)/2 && v(D3) > v(VDD)/2) ||
+ (v(S4) > v(VDD)/2 && v(D4) > v(VDD)/2) || (v(S5) > v(VDD)/2 && v(D5) > v(VDD)/2) || (v(S6) > v(VDD)/2 && v(D6) > v(VDD)/2) || (v(S7) > v(VDD)/2 && v(D7) > v(VDD)/2) ||
+ (v(S8) > v(VDD)/2 && v(D8) > v(VDD)/2) || (v(S9) > v(VDD)/2 && v(D9) > v(VDD)/2) || (v(S10) > v(VDD)/2 && v(D10) > v(VDD)/2) || (v(S11) > v(VDD)/2 && v(D11) > v(VDD)/2) ||
+ (v(S12) > v(VDD)/2 && v(D12) > v(VDD)/2) || (v(S13) > v(VDD)/2 && v(D13) > v(VDD)/2) || (v(S14) > v(VDD)/2 && v(D14) > v(VDD)/2) || (v(S15) > v(VDD)/2 && v(D15) > v(VDD)/2)) ? v(VDD) : 0
bdrop drop VSS v = v(VDD) - v(pick)
sup VDD Y pick VSS switch
sdown Y VSS drop VSS switch
cstore Y VSS 1p
.model switch sw(vt=0.6 ron=100 roff=1e12)
.ends
