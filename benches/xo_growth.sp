xo_growth: the start-up growth of the motional current at code 15, beside the rate that the probe predicts

* the crystal of spec.toml, and the time step and length of the transient
.param rm=50 cs=3p cm=5f fs=16meg
.param lm={1 / (4 * 3.141592653589793 * 3.141592653589793 * fs * fs * cm)}
.param steps=100 cycles=100
.csparam rm={rm}
.csparam cs={cs}
.csparam cm={cm}
.csparam fs={fs}
.csparam lm={lm}
.csparam steps={steps}
.csparam cycles={cycles}

vdd vdd 0 {vdd}
ven en 0 {vdd}
xdut vdd 0 en vdd vdd vdd vdd xi xo ibias xo_core

* the whole crystal
cshunt xi xo {cs}
rarm xi arm_l {rm}
larm arm_l arm_c {lm}
carm arm_c arm_v {cm}

* a step of 36 V in series with the motional arm rings it at 36 V sqrt(Cm / Lm), 18.1 uA. The step is
* zero at time zero, so the operating point is that of the running core with the crystal at rest. It
* falls, so that the first lobe of the current from xi through the arm, i(vseed), is positive.
vseed arm_v xo pwl(0 0 100p -36)

* 1 A from xo into xi for the probe, zero in the transient
iinj xo xi dc 0 ac 1

* the starting point and tolerance of xo_ac's operating point, so that the probe here reads the same Zx
.nodeset v(xi)=0.65 v(xo)=0.65 v(xdut.xamp_hdr)={1.25+vdd/4} v(xdut.xbias_pg)={vdd-1.25}
.nodeset v(xdut.xbias_ng)=0.8 v(xdut.xbias_su)=0.01
.options klu rshunt=1e12 keepopinfo reltol=1e-5 method=trap noinit

.control
set num_threads=1

* f_L by eq. 3 with code 15's 16 pF on each node and Cs across the crystal
let bank = 14.9333p
let fl = fs * sqrt(1 + cm / (cs + bank / 2))
let omega = 2 * pi * fl
let period = 1 / fl

* xo_ac runs at 3.0 and 3.6 V only, so at the 3.3 V of tt it has no figure at this point. The
* probe is made here at the transient's own supply, corner and code, with the motional arm opened
* so that v(xi) - v(xo) is Zx in parallel with Cs.
save v(xi) v(xo) i(vdd)
alter rarm = 1e15
ac lin 1 $&fl $&fl
alter rarm = $&rm
setplot previous
let idd = -i(vdd) * 1e6
set supply_ua = $&idd
setplot next

* Zx with the admittance of Cs taken off
let zcs = v(xi) - v(xo)
let zx = 1 / (1 / zcs - j(omega * cs))
let negres = -real(zx)
let cl = -1 / (omega * imag(zx))
let req = rm * (1 + cs / cl) ^ 2
let margin = negres / req
let clpf = cl * 1e12
let exact = -(rm + real(zcs)) / (2 * lm)
let small = (margin - 1) * rm / (2 * lm)
echo "probe code 15 negres_ohm $&negres cl_pf $&clpf r_eq_ohm $&req margin $&margin idd_ua $supply_ua exact_per_s $&exact small_margin_per_s $&small"
destroy all
delete all

* the motional current from the step on, with no cycles left out of the fit: the first peak lies 1.2e-4
* below the line fitted at tt, which moves the rate over 100 cycles by 1e-4 and over 20 cycles by 0.2 %
save i(vseed)
let most = period / steps
let stop = cycles * period
tran $&most $&stop 0 $&most
wrdata arm_current.txt i(vseed)
echo "run cycles $&cycles steps $&steps"
.endc
.end
