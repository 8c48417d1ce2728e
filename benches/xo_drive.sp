xo_drive: the steady amplitude of xo_core with a current at f_L in place of the motional arm, and the device voltages, drive and running frequency there

* the crystal of spec.toml, which tests/test_benches.py holds this deck to
.param rm=50 cs=3p cm=5f fs=16meg
.csparam rm={rm}
.csparam cs={cs}
.csparam cm={cm}
.csparam fs={fs}
.csparam supply={vdd}

* codes 0 and 15, or with more = 1 codes 0, 7, 8 and 15, and with check = 1 the check transient at code 15
.param more=0 check=0
.param lm={1 / (4 * 3.141592653589793 * 3.141592653589793 * fs * fs * cm)}
.csparam more={more}
.csparam check={check}

vdd vdd 0 {vdd}
ven en 0 {vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
xdut vdd 0 en c0 c1 c2 c3 xi xo ibias xo_core
cs xi xo {cs}

* the motional current from xi to xo, zero at time zero so that the operating point is that of the core
* at rest, then in cosine phase so that the voltage across Cs takes no step. Its amplitude moves from
* aold to anew over the one cycle after t0, which starts on a cycle boundary, so that the change leaves
* no charge behind.
vfreq freq 0 dc {fs}
vaold aold 0 dc 0
vanew anew 0 dc 0
vt0 t0 0 dc 0
bamp amp 0 v=v(aold) + (v(anew) - v(aold)) * min(max((time - v(t0)) * v(freq), 0), 1)
barm xi xo i=(v(tsw) > 0.5) ? v(ia) : ((time > 0) ? v(amp) * cos(2 * pi * v(freq) * time) : 0)

* the in-phase product, whose integral over whole cycles gives the resistance across the source
bdem dem 0 v=(v(xo) - v(xi)) * cos(2 * pi * v(freq) * time)

* a charge of v(qk) into xi as one raised-cosine cycle after t0, which moves the mean of xi
vqk qk 0 dc 0
bkick 0 xi i=((time > v(t0)) && (time < v(t0) + 1 / v(freq))) ? v(qk) * v(freq) * (1 - cos(2 * pi * (time - v(t0)) * v(freq))) : 0

* the motional arm itself, for the check transient: held at the source's state at a cycle boundary,
* current A and no Cm voltage, until tsw, a boundary 300 cycles of code 15 in, and then run free with
* the source replaced by its current. The pulse puts a time point exactly on tsw. Without check, tsw
* lies a second away.
.param tswitch={300 / (fs * sqrt(1 + cm / (cs + 7.4667p))) + 1 - check}
.csparam tswitch={tswitch}
vtsw tsw 0 pulse(0 1 {tswitch} 1p 1p 1 2)
cia ia 0 1n
bia 0 ia i=(v(tsw) > 0.5) ? 1n * (v(xi) - v(xo) - rm * v(ia) - v(vc)) / lm : v(amp) - v(ia)
cvc vc 0 1n
bvc 0 vc i=(v(tsw) > 0.5) ? 1n * v(ia) / cm : -v(vc)

.nodeset v(xi)=0.65 v(xo)=0.65 v(xdut.xamp_hdr)={1.25+vdd/4} v(xdut.xbias_pg)={vdd-1.25}
.nodeset v(xdut.xbias_ng)=0.8 v(xdut.xbias_su)=0.01
.options klu rshunt=1e12 method=trap
.save v(xi) v(xo) v(dem) v(amp) v(ia) i(vdd)

.control
set num_threads=1

* the extraction names its nets anew each time, so the copy that saves the terminals of every MOS
* device is written from this run's own deck and netlist
shell python3 $ROOT/measure/drive.py saves run.sp cells.spice saved.cir

if more = 1
  set codes = ( 0 7 8 15 )
else
  set codes = ( 0 15 )
end

foreach code $codes
  * delete all also drops the saves, which the copy sets again before each code's transient; the set of
  * vectors of a transient is fixed at its start, so the deletes while it runs leave it alone
  delete all
  source saved.cir
  let rest = $code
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

  * f_L by eq. 3 with the code's nominal bank, as xo_ac probes it
  let bank = 6.9333p + $code * 8p / 15
  let fl = fs * sqrt(1 + cm / (cs + bank / 2))
  let per = 1 / fl
  alter vfreq dc = $&fl

  * every code settles near 1.9 mA at tt
  let a = 1.9
  let start = a * 1e-3
  alter vaold dc = $&start
  alter vanew dc = $&start
  alter vt0 dc = 0
  alter vqk dc = 0

  * The search: XI's mean settles through R_F with a time constant near 16 us, so it is moved by a
  * charge into xi, found with the amplitude by a Broyden search on the resistance across the source
  * (to -Rm) and the drift of XI's mean (to zero). Units are ohm, mV/us, mA and pC; the first
  * Jacobian is that of tt at code 15. Each step takes a cycle for its change, 6 to settle and 10 to
  * measure, and the search ends when the resistance is within 0.15 ohm and the drift within 1 mV/us.
  * The time step is T/100: at T/50 the drift of XI's mean at a fixed amplitude came out 40 % low
  * against T/100 and T/200, which agree within 3 %.
  let jra = 60
  let jrq = 3.45
  let jda = 8.4
  let jdq = -3.9
  let q = 0
  let tstep = per / 100
  let tstop = (300 + 220 * check) * per
  let m = 20
  let tnext = m * per
  stop when time > $&tnext
  tran $&tstep $&tstop 0 $&tstep
  let step = 0
  let settled = 0
  while step < 10
    let w0 = (m - 10) * per
    let w2 = m * per
    meas tran dint integ v(dem) from=$&w0 to=$&w2
    let r = 2 * dint / (10 * per) / (a * 1e-3)

    * the drift as the least-squares slope of the means of the 10 cycles
    let sum = 0
    let cycle = 0
    while cycle < 10
      let c0 = (m - 10 + cycle) * per
      let c1 = c0 + per
      meas tran vcycle avg v(xi) from=$&c0 to=$&c1
      let sum = sum + (cycle - 4.5) * vcycle
      let cycle = cycle + 1
    end
    let vlast = vcycle
    let d = sum / 82.5 / per * 1e-3
    let er = r + rm
    echo "search code $code step $&step cycle $&m a_ma $&a r_ohm $&r xi_mean_v $&vlast drift_mv_per_us $&d charge_pc $&q"
    if abs(er) < 0.15
      if abs(d) < 1
        let settled = 1
        break
      end
    end
    if step > 0
      let dr = er - laster
      let dd = d - lastd
      let norm = da * da + dq * dq
      let fr = (dr - jra * da - jrq * dq) / norm
      let fd = (dd - jda * da - jdq * dq) / norm
      let jra = jra + fr * da
      let jrq = jrq + fr * dq
      let jda = jda + fd * da
      let jdq = jdq + fd * dq
    end
    let det = jra * jdq - jrq * jda
    let da = -(jdq * er - jrq * d) / det
    let dq = -(jra * d - jda * er) / det

    * steps of at most 0.15 mA and 1.5 pC, so that a poor Jacobian can't throw the state far
    let scale = abs(da) / 0.15
    if abs(dq) / 1.5 > scale
      let scale = abs(dq) / 1.5
    end
    if scale > 1
      let da = da / scale
      let dq = dq / scale
    end
    let laster = er
    let lastd = d
    let t0 = (m + 1) * per
    let aold = a * 1e-3
    let a = a + da
    let q = q + dq
    let anew = a * 1e-3
    let qk = dq * 1e-12
    alter vaold dc = $&aold
    alter vanew dc = $&anew
    alter vqk dc = $&qk
    alter vt0 dc = $&t0
    let m = m + 17
    let tnext = m * per
    delete all
    stop when time > $&tnext
    resume
    let step = step + 1
  end

  * the reading: 100 whole cycles at the amplitude found, after 5 that let the last step settle. The
  * source runs at f_L as $&fl gives it, to 6 digits, and so does the post script, while per is exact,
  * and stop takes its time to 6 digits too: together they can stop the run up to 1.1e-10 s before
  * the reading's last cycle ends, so the run goes on for a time step more.
  let first = m + 5
  let m = m + 105
  let tnext = m * per + tstep
  delete all
  stop when time > $&tnext
  resume
  echo "drive code $code settled $&settled steps $&step a_ma $&a fl_hz $&fl first_cycle $&first cycles 100"
  write drive_{$code}.raw

  * the check transient: the whole crystal from tsw on, 200 cycles, whose envelope must neither grow
  * nor decay
  if check = 1
    if $code = 15
      let tnext = tswitch + 205 * per
      delete all
      stop when time > $&tnext
      resume
      wrdata check_arm.txt v(ia)
      echo "check code 15 switch_s $&tswitch cycles 200"
    end
  end
  destroy all
end
.endc
.end
