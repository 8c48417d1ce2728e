* trim_rom, a made-up extraction with one capacitor on each bit line and a few between them
.subckt inv_x1 a y vdd vss
C0 a y 9f
.ends inv_x1
.subckt trim_rom vdd vss en sel0 sel1 sel2 q0 q1 q2 q3 q4 q5 q6 q7 done
X0 bl0 wl0 vss vss sg13_hv_nmos w=1u l=0.45u
Cw0 bl0 vss 3e-15
Cw1 bl1 vss 3e-15
Cw2 bl2 vss 3e-15
Cw3 bl3 vss 3e-15
Cw4 bl4 vss 3e-15
Cw5 bl5 vss 3e-15
Cw6 bl6 vss 3e-15
Cw7 bl7 vss 3e-15
Cw8 rbl vss 3e-15
Cw9 bl0 bl1 1e-15
Cw10 bl2 bl1 0.5f
Cw11 bl1 bl2 600a
Cw12 bl7 rbl 1.3e-15
Cw13 bl0 bl2 4e-17
Cw14 bl3 d3 2e-15
Cn17 act enb 3.4e-14
Cn0 wl0 vss 1e-15
Cn1 wl1 vss 1e-15
Cn2 wl2 vss 1e-15
Cn3 wl3 vss 1e-15
Cn4 wl4 vss 1e-15
Cn5 wl5 vss 1e-15
Cn6 wl6 vss 1e-15
Cn7 wl7 vss 1e-15
Cn8 en vss 1e-15
Cn9 enb vss 1e-15
Cn10 act vss 1e-15
Cn11 actb vss 1e-15
Cn12 pre vss 1e-15
Cn13 r0 vss 1e-15
Cn14 r1 vss 1e-15
Cn15 trig vss 1e-15
Cn16 done vss 1e-15
.ends trim_rom
