* cl_bank as Magic extracts it with rc parasitics, cut down to the plate nets
.subckt other b3__a_1_2t0 b0
.ends other
.subckt cl_bank vdd vss en code0 code1 code2 code3 top
X0 b3__a_40_10220t6 code3__label1xt3 vss__label0xt171 vss__label0xt172 sg13_hv_nmos w=6u l=0.45u
X1 top__label7xt3 b3 cap_cmim l=18.805u w=18.805u
Rw1 b3 b3__a_40_10220n190 7.8
Rw2 b3__a_40_10220n190 b3__a_40_10220t6 1.2
Rw3 b0 b0__a_40_3236n35 91.2
X2 top__label7xt3 b0__a_40_3236n35 cap_cmim l=18.805u w=18.805u
X3 top__label7xt3 b1 cap_cmim l=18.805u w=18.805u
X4 top__label7xt3 b2 cap_cmim l=18.805u w=18.805u
Cw0 b0__a_40_3236n35 b1 9.1e-15
Cw1 b20 vss 1e-15
.ends cl_bank
