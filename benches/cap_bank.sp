bank test cell: capacitance from top to each bottom-plate net at 1 MHz, every other net grounded

vt top 0 dc 0 ac 1
v0 b0 0 0
v1 b1 0 0
v2 b2 0 0
v3 b3 0 0
vs vss 0 0
xbank top b0 b1 b2 b3 vss tc_cap_bank

.control
set num_threads=1
ac lin 1 1meg 1meg
let scale = 1e15 / (2 * pi * 1e6)
let b0_ff = imag(i(v0)) * scale
let b1_ff = imag(i(v1)) * scale
let b2_ff = imag(i(v2)) * scale
let b3_ff = imag(i(v3)) * scale
let vss_ff = imag(i(vs)) * scale
let top_ff = -imag(i(vt)) * scale
echo "b0_ff = $&b0_ff"
echo "b1_ff = $&b1_ff"
echo "b2_ff = $&b2_ff"
echo "b3_ff = $&b3_ff"
echo "vss_ff = $&vss_ff"
echo "top_ff = $&top_ff"
.endc
.end
