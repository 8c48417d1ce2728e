xo_fl: the frequency at which the loop reactance crosses zero with the crystal in place, code 15

* the crystal of spec.toml, which tests/test_benches.py holds this deck to
.param rm=50 cs=3p cm=5f fs=16meg
.csparam fs={fs}

vdd vdd 0 {vdd}
ven en 0 {vdd}
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
xdut vdd 0 en c0 c1 c2 c3 xi xo ibias xo_core

* the crystal, its motional branch opened by a 1 V source that reads the loop impedance
cshunt xi xo {cs}
vloop xi m1 dc 0 ac 1
rmot m1 m2 {rm}
lmot m2 m3 {1 / ((2 * 3.14159265358979 * fs) ** 2 * cm)}
cmot m3 xo {cm}

.options klu rshunt=1e12
.save i(vloop)

.control
set num_threads=1
* 1 ppm steps from 100 to 400 ppm above fs
let low = fs * (1 + 100e-6)
let high = fs * (1 + 400e-6)
ac lin 301 $&low $&high
* the source drives the loop, so its own current is minus the loop current
let zloop = -1 / i(vloop)
let xloop = imag(zloop)
let rloop = real(zloop)
meas ac f_zero when xloop=0
meas ac r_zero find rloop at=f_zero
let ppm = (f_zero / fs - 1) * 1e6
echo "code = 15"
echo "fl_ppm = $&ppm"
echo "loop_ohm = $&r_zero"
.endc
.end
