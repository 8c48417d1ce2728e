bias start-up: time from en rising to 90 % of the final ibias current, three en cycles, into a diode like xo_amp's MPR

* en low for 5 us (clamped), high for 10 us, three times
vdd vdd 0 {vdd}
ven en 0 pulse(0 {vdd} 5u 10n 10n 10u 15u 3)
xdut vdd 0 en ibias bias

* the load has its own supply, so that i(vdd) is the bias's own current
vload vload 0 {vdd}
vsense ibias sense 0
xload sense sense vload vload sg13_hv_pmos w=10u l=2u ng=2

* at the default reltol the current creeps by about 2 % for microseconds after each edge
.option reltol=1e-5

.control
set num_threads=1
op
let pd = -(i(vdd) + i(vsense)) * 1e9
echo "idd_pd_na = $&pd"
tran 1n 50u 0 20n
let iout = -i(vsense) * 1e6
let iown = -i(vdd) * 1e6
let half = v(vdd)[0] / 2
meas tran end1 find iout at=14.9u
meas tran end2 find iout at=29.9u
meas tran end3 find iout at=44.9u
meas tran own3 find iown at=44.9u
let mark1 = 0.9 * end1
let mark2 = 0.9 * end2
let mark3 = 0.9 * end3
meas tran rise1 trig v(en) val=$&half rise=1 td=4u targ iout val=$&mark1 rise=1 td=5u
meas tran rise2 trig v(en) val=$&half rise=1 td=19u targ iout val=$&mark2 rise=1 td=20u
meas tran rise3 trig v(en) val=$&half rise=1 td=34u targ iout val=$&mark3 rise=1 td=35u
meas tran peak max iout from=35u to=45u
let t1 = rise1 * 1e9
let t2 = rise2 * 1e9
let t3 = rise3 * 1e9
echo "t90_1_ns = $&t1"
echo "t90_2_ns = $&t2"
echo "t90_3_ns = $&t3"
echo "ibias_ua = $&end3"
echo "ibias_peak_ua = $&peak"
echo "idd_own_ua = $&own3"
.endc
.end
