xo_gm: transconductance Gm of xo_core at f_L for codes 0 and 15

* the crystal of spec.toml, which tests/test_benches.py holds this deck to
.param cs=3p cm=5f fs=16meg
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

* xi driven and xo held at AC ground, each through a capacitor that leaves the DC point to R_F
vdrive drive 0 dc 0 ac 1
cdrive drive xi 1u
vhold hold xo dc 0
chold hold 0 1u

.options klu rshunt=1e12
.save v(xi) i(vhold)

.control
set num_threads=1
let code = 0
while code < 16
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

  * f_L as in xo_ac
  let bank = 6.9333p + code * 8p / 15
  let fl = fs * sqrt(1 + cm / (cs + bank / 2))
  ac lin 1 $&fl $&fl

  * the current that vhold delivers into xo, which the amplifier sinks when xi rises
  let gm = real(i(vhold) / v(xi))
  let gmms = gm * 1e3
  echo "code = $&code"
  echo "gm_ms = $&gmms"
  destroy all
  let code = code + 15
end
.endc
.end
