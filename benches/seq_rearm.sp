seq_rearm: the sequencer's reset through a power cycle, vdd up in 10 us, down in 1 us, off for toff, up again

* en is tied to vdd, done, q and det are low. Each transient takes one off time.
.param ramp=10u hold=40u fall=1u toff=1u after=50u
.csparam ramp={ramp} hold={hold} fall={fall} after={after}

vdd vdd 0 pwl(0 0 {ramp} {vdd} {ramp+hold} {vdd} {ramp+hold+fall} 0 {ramp+hold+fall+toff} 0 {2*ramp+hold+fall+toff} {vdd})
xseq vdd 0 vdd 0 0 0 0 0 0 0 0 0 0 en_rom en_core code0 code1 code2 code3 trim_err ready sequencer

* gear, a small pivot tolerance and a tight reltol, as in seq_ramp
.options method=gear pivtol=1e-18 reltol=1e-4

.control
set num_threads=1
* the shortest off time after which this one and every longer one release after vdd has settled
let shortest = -1
foreach off 0.1u 0.3u 1u 3u 10u 30u
  alterparam toff=$off
  reset
  let restart = ramp + hold + fall + $off
  let settled = restart + ramp
  let stop = settled + after
  tran 1n $&stop 0 20n
  let top = v(vdd)[length(v(vdd)) - 1]
  let half = top / 2
  meas tran first when v(en_rom)=$&half rise=1 > /dev/null
  meas tran second when v(en_rom)=$&half rise=1 from=$&restart > /dev/null
  meas tran por_restart find v(xseq.por) at=$&restart > /dev/null
  let first_us = (first - ramp) * 1e6
  let second_us = (second - settled) * 1e6
  let off_us = $off * 1e6
  echo "off $&off_us us: por $&por_restart V at the restart, release $&first_us us and $&second_us us after vdd settled"
  if second_us le 0
    let shortest = -1
  end
  if second_us gt 0 and shortest lt 0
    let shortest = off_us
  end
end
let rearm_off_us = shortest
echo "rearm_off_us = $&rearm_off_us"
.endc
.end
