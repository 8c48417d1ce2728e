top_ramp: vdd ramped from 0 to the corner's supply in 10 us with en high, on xo_top with the crystal replaced by Cs

.param ramp=10u stop=60u force_on=5u force_off=5.7u cs=3p
.csparam ramp={ramp} stop={stop} force_on={force_on} force_off={force_off} supply={vdd}

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vpulse pulse 0 pwl(0 0 {force_on} 0 {force_on+10n} 1 {force_off} 1 {force_off+10n} 0)
* straps and forcing, each set by the gain of its source for a case
esel0 sel0 0 vdd 0 1
esel1 sel1 0 vdd 0 0
esel2 sel2 0 vdd 0 0
eforce force 0 pulse 0 0

xtop vdd 0 vdd sel0 sel1 sel2 xi xo ready trim_err code0 code1 code2 code3 xo_top
ccs xi xo {cs}

* ready through a buffer and an RC of 100 ns, which ends a case at least 200 ns after ready rose
eready buffered 0 ready 0 1
rlag buffered lagged 1k
clag lagged 0 100p

* word 7 (0x0F) forced onto the ROM's q latches through 1 kohm to a rail, each latch's own qb to the
* other rail, and the ROM's done latch and the sequencer's ready latch set alike. Switches stand where
* seq_ramp has B sources, because with B sources on the extracted xo_top the first 7 ns of the ramp
* took 90 s at tt. They have no hysteresis, since with it Newton lost convergence as they closed.
.model forcing sw vt=0.5 vh=0 ron=1k roff=1e12
sq0 xtop.q0 vdd force 0 forcing
sq1 xtop.q1 vdd force 0 forcing
sq2 xtop.q2 vdd force 0 forcing
sq3 xtop.q3 vdd force 0 forcing
sq4 xtop.q4 0 force 0 forcing
sq5 xtop.q5 0 force 0 forcing
sq6 xtop.q6 0 force 0 forcing
sq7 xtop.q7 0 force 0 forcing
sb0 xtop.xrom_xlatch_q0_qb 0 force 0 forcing
sb1 xtop.xrom_xlatch_q1_qb 0 force 0 forcing
sb2 xtop.xrom_xlatch_q2_qb 0 force 0 forcing
sb3 xtop.xrom_xlatch_q3_qb 0 force 0 forcing
sb4 xtop.xrom_xlatch_q4_qb vdd force 0 forcing
sb5 xtop.xrom_xlatch_q5_qb vdd force 0 forcing
sb6 xtop.xrom_xlatch_q6_qb vdd force 0 forcing
sb7 xtop.xrom_xlatch_q7_qb vdd force 0 forcing
sd xtop.done vdd force 0 forcing
sdb xtop.xrom_xlatch_done_qb 0 force 0 forcing
sr xtop.xseq_rdy vdd force 0 forcing
srb xtop.xseq_xlatch_ready_qb 0 force 0 forcing

* Gear, KLU, a tight reltol and trtol and a 20 ns step limit. While vdd passes the devices' thresholds
* every latch sits near mid-rail, and there Newton lost convergence (timestep too small) at a 100 ns
* limit at tt, and at the default reltol at ff_cold. At the default reltol the word 7 case also failed
* at ss_cold as ready rose.
.options klu method=gear reltol=1e-4 trtol=1
.save v(vdd) v(ready) v(lagged) v(trim_err) v(code0) v(code1) v(code2) v(code3) v(xtop.en_rom) v(xtop.done)

.control
set num_threads=1
set noinit
let half = supply / 2
let high = 0.9 * supply

* the cases: word 1 and word 7 as strapped, then word 1 with the latches forced to word 7
set words = ( 1 7 1 )
set sel12 = ( 0 1 0 )
set forced = ( 0 0 1 )
let k = 1
while k le 3
  set case = "$&k"
  alter esel1 gain = $sel12[$case]
  alter esel2 gain = $sel12[$case]
  alter eforce gain = $forced[$case]

  * A case ends once ready is high after the reset's release, so the code is read while ready is
  * high and clear of the edge that ready couples into its neighbours, or else at the fixed end.
  stop when v(lagged) > $&high when v(xtop.en_rom) > $&high when time > $&force_off
  tran 1n $&stop 0 20n
  delete all
  let last = length(time) - 1
  let now = time[last]

  if v(xtop.en_rom)[last] > half
    * the last rise of en_rom, the release of the reset
    meas tran release when v(xtop.en_rom)=$&half rise=last > /dev/null
    let release_us = release * 1e6
    let after_us = (release - ramp) * 1e6
    echo "case $case release $&release_us us, $&after_us us after vdd settled"
    if v(ready)[last] > half
      meas tran t_ready when v(ready)=$&half rise=1 from=$&release > /dev/null
      let ready_us = (t_ready - release) * 1e6
      echo "case $case ready $&ready_us us after the release"
    end
  else
    echo "case $case never released"
  end

  if $forced[$case] eq 1
    * what the latches hold at the end of the forcing, as fractions of vdd at that moment
    let shown = force_off - 10n
    meas tran supply_then find v(vdd) at=$&shown > /dev/null
    set levels = ""
    foreach bit 0 1 2 3
      meas tran level find v(code$bit) at=$&shown > /dev/null
      let fraction = level / supply_then
      set levels = "$levels $&fraction"
    end
    meas tran level find v(trim_err) at=$&shown > /dev/null
    let flag = level / supply_then
    meas tran level find v(xtop.done) at=$&shown > /dev/null
    let held = level / supply_then
    meas tran level find v(ready) at=$&shown > /dev/null
    let latched = level / supply_then
    echo "case $case forced at vdd $&supply_then V: code$levels trim_err $&flag done $&held ready $&latched"
  end

  set levels = ""
  foreach bit 0 1 2 3
    let fraction = v(code$bit)[last] / supply
    set levels = "$levels $&fraction"
  end
  let flag = v(trim_err)[last] / supply
  let latched = v(ready)[last] / supply
  let end_us = now * 1e6
  echo "case $case read at $&end_us us"
  echo "outcome case$case word $words[$case] code$levels trim_err $&flag ready $&latched"
  destroy all
  let k = k + 1
end
.endc
.end
