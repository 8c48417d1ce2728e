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

* power-down, at the operating point with en low
op
let pd = -(i(vdd) + i(vsense)) * 1e9
echo "idd_pd_na = $&pd"

tran 1n 50u 0 20n
let iout = -i(vsense) * 1e6
let iown = -i(vdd) * 1e6
let sumv = v(xdut.su) * 1e3
let nglow = v(xdut.ng) * 1e3
let pglow = (v(vdd) - v(xdut.pg)) * 1e3
* a scale in ns, so that the measures print in ns
let tns = time * 1e9
setscale tns
let half = v(vdd)[0] / 2

* the running state at the end of the last high phase
meas tran ibias_ua find iout at=44900
meas tran idd_own_ua find iown at=44900
meas tran su_mv find sumv at=44900

* the clamped state at the end of the last low phase
meas tran ng_low_mv find nglow at=34900
meas tran pg_low_mv find pglow at=34900

let mark = 0.9 * ibias_ua
meas tran t90_1_ns trig v(en) val=$&half rise=1 td=4000 targ iout val=$&mark rise=1 td=5000
meas tran t90_2_ns trig v(en) val=$&half rise=1 td=19000 targ iout val=$&mark rise=1 td=20000
meas tran t90_3_ns trig v(en) val=$&half rise=1 td=34000 targ iout val=$&mark rise=1 td=35000

let third = iout * (tns gt 35000) * (tns lt 45000)
let peak = vecmax(third)
echo "ibias_peak_ua = $&peak"
.endc
.end
