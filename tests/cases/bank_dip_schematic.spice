* cl_bank as the netlister writes it, cut down to the plate nets

.subckt serp a b bn
.ends serp

.subckt cl_bank vdd vss en code0 code1 code2 code3 top
Xru0 vh b0 vss serp
Xrd0 b0 vss vss serp
Xru1 vh b1 vss serp
Xru2 vh b2 vss serp
Xru3 vh b3 vss serp
Xbank top b0 b1 b2 b3 vss caps
.ends cl_bank
