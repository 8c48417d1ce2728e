xo_ac: -Re{Zx}, C_L and the margin over R_EQ at f_L for every trim code, with the crystal removed

* the crystal of spec.toml, which tests/test_benches.py holds this deck to
.param rm=50 cs=3p cm=5f fs=16meg
.csparam rm={rm}
.csparam cs={cs}
.csparam cm={cm}
.csparam fs={fs}
.csparam supply={vdd}

vdd vdd 0 {vdd}
ven en 0 {vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
xdut vdd 0 en c0 c1 c2 c3 xi xo ibias xo_core

* 1 A from xo into xi, so that v(xi) - v(xo) is Zx
iinj xo xi dc 0 ac 1

* each code's operating point starts near the running state of the bias and the amplifier, and takes
* 12 to 35 Newton iterations where a start from zero takes 20 to 180 and often gmin stepping. From a
* near start the iterations end as soon as a step falls within tolerance, and at the default reltol of
* 1e-3 that left the self-bias of xi and xo up to 0.5 mV off and the margin up to 0.6 % off at ff_cold,
* so the operating point is solved to a reltol of 1e-5
.nodeset v(xi)=0.65 v(xo)=0.65 v(xdut.xamp_hdr)={1.25+vdd/4} v(xdut.xbias_pg)={vdd-1.25}
.nodeset v(xdut.xbias_ng)=0.8 v(xdut.xbias_su)=0.01

* 1 Tohm from every node to ground keeps the operating point off a spurious solution with the
* rhigh joints near 1e17 V, which a few mismatch samples otherwise reach
.options klu rshunt=1e12 keepopinfo reltol=1e-5
.save v(xi) v(xo) i(vdd)

.control
set num_threads=1
let code = 0
while code < 16
  * the code's bits on the code pins
  let rest = code
  let b3 = floor(rest / 8)
  let rest = rest - 8 * b3
  let b2 = floor(rest / 4)
  let rest = rest - 4 * b2
  let b1 = floor(rest / 2)
  let b0 = rest - 2 * b1
  let v0 = b0 * supply
  let v1 = b1 * supply
  let v2 = b2 * supply
  let v3 = b3 * supply
  alter vc0 dc = $&v0
  alter vc1 dc = $&v1
  alter vc2 dc = $&v2
  alter vc3 dc = $&v3

  * f_L by eq. 3 with the code's nominal bank on each node and Cs across the crystal
  let bank = 6.9333p + code * 8p / 15
  let fl = fs * sqrt(1 + cm / (cs + bank / 2))
  ac lin 1 $&fl $&fl

  * the supply current of the operating point, which keepopinfo leaves in the plot before
  setplot previous
  let idd = -i(vdd) * 1e6
  set supply_ua = $&idd
  setplot next

  let zx = v(xi) - v(xo)
  let negres = -real(zx)
  let cl = -1 / (2 * pi * fl * imag(zx))
  let req = rm * (1 + cs / cl) ^ 2
  let margin = negres / req
  let clpf = cl * 1e12

  * one line a code, which measure/probe_guard.py turns into the judged figures when the supply
  * current is one that the core can draw
  echo "probe code $&code negres_ohm $&negres cl_pf $&clpf r_eq_ohm $&req margin $&margin idd_ua $supply_ua"
  destroy all
  let code = code + 1
end
.endc
.end
