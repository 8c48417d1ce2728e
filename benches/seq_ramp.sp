seq_ramp: vdd ramped from 0 to the corner's supply in 10 us with en tied to vdd, trim_rom and sequencer

* Four transients, one a case: (1) the strap on word 1 and (2) on word 7, the least and greatest code
* of spec.toml; (3) word 1 with the latches forced to word 7, done and ready high while vdd rises
* through about half its value; (4) the same, with the ROM's en taken straight from vdd as it would be
* without the sequencer's reset.
.param ramp=10u stop=60u force_on=5u force_off=5.7u gforce=1m
.csparam ramp={ramp} stop={stop} force_on={force_on} force_off={force_off}

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vpulse pulse 0 pwl(0 0 {force_on} 0 {force_on+10n} 1 {force_off} 1 {force_off+10n} 0)
* straps and forcing, each set by the gain of its source for a case, and the ROM's enable by two
* resistors, 1 ohm to en_rom and 1 Tohm to vdd or the other way round
esel0 sel0 0 vdd 0 1
esel1 sel1 0 vdd 0 0
esel2 sel2 0 vdd 0 0
eforce force 0 pulse 0 0
rguard rom_en en_rom 1
rdirect rom_en vdd 1e12

xrom vdd 0 rom_en sel0 sel1 sel2 q0 q1 q2 q3 q4 q5 q6 q7 done trim_rom
xseq vdd 0 vdd done q0 q1 q2 q3 q4 q5 q6 q7 0 en_rom en_core code0 code1 code2 code3 trim_err ready sequencer

* the banks' switch gates and the core's enable
cc0 code0 0 60f
cc1 code1 0 125f
cc2 code2 0 250f
cc3 code3 0 500f
ce en_core 0 50f

* word 7 (0x0F) forced onto the q latches through 1 mS to a rail, each latch's own qb to the other
* rail, and done and ready set alike
bq0 0 q0 i=v(force)*gforce*(v(vdd)-v(q0))
bq1 0 q1 i=v(force)*gforce*(v(vdd)-v(q1))
bq2 0 q2 i=v(force)*gforce*(v(vdd)-v(q2))
bq3 0 q3 i=v(force)*gforce*(v(vdd)-v(q3))
bq4 0 q4 i=-v(force)*gforce*v(q4)
bq5 0 q5 i=-v(force)*gforce*v(q5)
bq6 0 q6 i=-v(force)*gforce*v(q6)
bq7 0 q7 i=-v(force)*gforce*v(q7)
bb0 0 xrom.xlatch_q0_qb i=-v(force)*gforce*v(xrom.xlatch_q0_qb)
bb1 0 xrom.xlatch_q1_qb i=-v(force)*gforce*v(xrom.xlatch_q1_qb)
bb2 0 xrom.xlatch_q2_qb i=-v(force)*gforce*v(xrom.xlatch_q2_qb)
bb3 0 xrom.xlatch_q3_qb i=-v(force)*gforce*v(xrom.xlatch_q3_qb)
bb4 0 xrom.xlatch_q4_qb i=v(force)*gforce*(v(vdd)-v(xrom.xlatch_q4_qb))
bb5 0 xrom.xlatch_q5_qb i=v(force)*gforce*(v(vdd)-v(xrom.xlatch_q5_qb))
bb6 0 xrom.xlatch_q6_qb i=v(force)*gforce*(v(vdd)-v(xrom.xlatch_q6_qb))
bb7 0 xrom.xlatch_q7_qb i=v(force)*gforce*(v(vdd)-v(xrom.xlatch_q7_qb))
bd 0 done i=v(force)*gforce*(v(vdd)-v(done))
bdb 0 xrom.xlatch_done_qb i=-v(force)*gforce*v(xrom.xlatch_done_qb)
br 0 xseq.rdy i=v(force)*gforce*(v(vdd)-v(xseq.rdy))
brb 0 xseq.xlatch_ready_qb i=-v(force)*gforce*v(xseq.xlatch_ready_qb)

* Gear and a small pivot tolerance, as in the ROM's read bench, with a tight reltol and trtol. While
* vdd passes the devices' thresholds every latch sits near mid-rail, and with the default tolerances
* the step there, or the one after the slow rise of por as en_rom switches, left Newton without
* convergence (timestep too small at ff_cold and tt). One pair a transient for the same reason.
.options method=gear pivtol=1e-18 reltol=1e-4 trtol=1

.control
set num_threads=1
set words = ( 1 7 1 1 )
set sel0 = ( 1 1 1 1 )
set sel12 = ( 0 1 0 0 )
set forced = ( 0 0 1 1 )
set guarded = ( 1 1 1 0 )
set kinds = ( outcome outcome outcome reference )
let i = 1
while i le 4
  set k = "$&i"
  alter esel0 gain = $sel0[$k]
  alter esel1 gain = $sel12[$k]
  alter esel2 gain = $sel12[$k]
  alter eforce gain = $forced[$k]
  if $guarded[$k] eq 1
    alter rguard = 1
    alter rdirect = 1e12
  else
    alter rguard = 1e12
    alter rdirect = 1
  end
  tran 1n $&stop 0 20n
  let top = v(vdd)[length(v(vdd)) - 1]
  let half = top / 2
  if $guarded[$k] eq 1
    * the last rise of en_rom, the release of the reset
    meas tran release when v(en_rom)=$&half rise=last > /dev/null
    let release_us = release * 1e6
    let after_us = (release - ramp) * 1e6
    echo "case $k release $&release_us us, $&after_us us after vdd settled"
  end
  if $forced[$k] eq 1
    * what the latches hold at the end of the forcing, as fractions of vdd at that moment
    let shown = force_off - 10n
    meas tran supply find v(vdd) at=$&shown > /dev/null
    set levels = ""
    foreach bit 0 1 2 3
      meas tran level find v(code$bit) at=$&shown > /dev/null
      let fraction = level / supply
      set levels = "$levels $&fraction"
    end
    meas tran level find v(trim_err) at=$&shown > /dev/null
    let flag = level / supply
    meas tran level find v(done) at=$&shown > /dev/null
    let held = level / supply
    meas tran level find v(ready) at=$&shown > /dev/null
    let latched = level / supply
    echo "case $k forced at vdd $&supply V: code$levels trim_err $&flag done $&held ready $&latched"
  end
  let end = stop - 100n
  set levels = ""
  foreach bit 0 1 2 3
    meas tran level find v(code$bit) at=$&end > /dev/null
    let fraction = level / top
    set levels = "$levels $&fraction"
  end
  meas tran level find v(trim_err) at=$&end > /dev/null
  let flag = level / top
  echo "$kinds[$k] case$k word $words[$k] code$levels trim_err $&flag"
  meas tran level find v(ready) at=$&end > /dev/null
  let latched = level / top
  echo "case $k ends with ready $&latched"
  let i = i + 1
end
.endc
.end
