xo_trim: C1, C2 and the cross capacitance of xo_core for every trim code, f_L by eq. 3, the trim range and the least step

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

* 1 A into xi or into xo, one at a time, gives the two columns of the node impedance matrix
ii 0 xi dc 0 ac 1
io 0 xo dc 0 ac 0

.options klu rshunt=1e12 keepopinfo
.save v(xi) v(xo) i(vdd)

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

  * both columns at the code's nominal f_L, the first kept in variables across the second analysis
  let bank = 6.9333p + code * 8p / 15
  let probe = fs * sqrt(1 + cm / (cs + bank / 2))
  alter ii ac = 1
  alter io ac = 0
  ac lin 1 $&probe $&probe

  * the supply current of the operating point, which keepopinfo leaves in the plot before
  setplot previous
  let idd = -i(vdd) * 1e6
  set supply_ua = $&idd
  setplot next
  echo "idd_ua = $supply_ua"
  if $supply_ua > 10000
    set spurious = $&code
  end
  let part = real(v(xi))
  set z11r = $&part
  let part = imag(v(xi))
  set z11i = $&part
  let part = real(v(xo))
  set z21r = $&part
  let part = imag(v(xo))
  set z21i = $&part
  alter ii ac = 0
  alter io ac = 1
  ac lin 1 $&probe $&probe
  let z11 = $z11r + j($z11i)
  let z21 = $z21r + j($z21i)
  let z12 = v(xi)
  let z22 = v(xo)

  * the admittance matrix, whose off-diagonal imaginary part is the cross capacitance
  let det = z11 * z22 - z12 * z21
  let w = 2 * pi * probe
  let cx = imag(z12 / det) / w
  let c1 = imag(z22 / det) / w - cx
  let c2 = imag(z11 / det) / w - cx
  let cl = c1 * c2 / (c1 + c2)
  let fl = fs * sqrt(1 + cm / (cs + cx + cl))
  let c1pf = c1 * 1e12
  let c2pf = c2 * 1e12
  let cxpf = cx * 1e12
  let clpf = cl * 1e12
  let ppm = (fl / fs - 1) * 1e6
  echo "code = $&code"
  echo "c1_pf = $&c1pf"
  echo "c2_pf = $&c2pf"
  echo "cross_pf = $&cxpf"
  echo "cl_pf = $&clpf"
  echo "fl_ppm = $&ppm"

  * the first f_L, the last one and the least step so far, in variables that outlive the plots
  if code = 0
    set first = $&ppm
    set least = 1e9
  else
    let step = $previous - ppm
    if step < $least
      set least = $&step
    end
  end
  set previous = $&ppm
  destroy all
  let code = code + 1
end

* the range and the least step between adjacent codes over the mean step, unless an operating point
* drew more than 10 mA, which the core can't, so that such a run fails for want of its figures
if $?spurious
  echo "xo_trim: an operating point drew over 10 mA, last at code $spurious, so no range or step is printed"
else
  let range = $first - $previous
  let lsb = $least / (range / 15)
  echo "range_ppm = $&range"
  echo "min_step_lsb = $&lsb"
end
.endc
.end
