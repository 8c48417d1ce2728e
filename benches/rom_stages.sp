rom_stages: the time of each stage of every read of trim_rom, and the lowest level of its held bit lines

* the reads of rom_read without its hold, at a step of 10 ps so that every edge is timed alike
.param period=55n low=20n window=35n
.csparam period={period} low={low} window={window}

vdd vdd 0 {vdd}
vsel0 sel0 0 pwl(0 0 60n 0 60.1n {vdd} 115n {vdd} 115.1n 0 170n 0 170.1n {vdd} 225n {vdd} 225.1n 0 280n 0 280.1n {vdd} 335n {vdd} 335.1n 0 390n 0 390.1n {vdd})
vsel1 sel1 0 pwl(0 0 115n 0 115.1n {vdd} 225n {vdd} 225.1n 0 335n 0 335.1n {vdd})
vsel2 sel2 0 pwl(0 0 225n 0 225.1n {vdd})
ven en 0 pwl(0 0 20n 0 20.1n {vdd} 55n {vdd} 55.1n 0 75n 0 75.1n {vdd} 110n {vdd} 110.1n 0 130n 0 130.1n {vdd} 165n {vdd} 165.1n 0 185n 0 185.1n {vdd} 220n {vdd} 220.1n 0 240n 0 240.1n {vdd} 275n {vdd} 275.1n 0 295n 0 295.1n {vdd} 330n {vdd} 330.1n 0 350n 0 350.1n {vdd} 385n {vdd} 385.1n 0 405n 0 405.1n {vdd})
xdut vdd 0 en sel0 sel1 sel2 q0 q1 q2 q3 q4 q5 q6 q7 done trim_rom
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cdone done 0 10f

* the options of rom_read, so that the two benches time a read alike
.options method=gear pivtol=1e-18

.control
set num_threads=1
tran 10p 440n 0 10p
let top = v(vdd)[0]
let half = top / 2
* meas results go to /dev/null, and each figure is echoed once as wK_NAME in ns from en through half
* the supply, or in volts
let k = 0
while k < 8
  let rise = k * period + low
  let stop = rise + window - 100p
  let at = rise + 50p
  meas tran t_enb when v(xdut.enb)=half fall=1 from=$&rise > /dev/null
  meas tran t_act when v(xdut.act)=half rise=1 from=$&rise > /dev/null
  meas tran t_actb when v(xdut.actb)=half fall=1 from=$&rise > /dev/null
  meas tran t_pre when v(xdut.pre)=half rise=1 from=$&rise > /dev/null
  meas tran t_wl when v(xdut.wl$&k)=half rise=1 from=$&rise > /dev/null
  meas tran t_rbl when v(xdut.rbl)=half fall=1 from=$&rise > /dev/null
  meas tran t_r0 when v(xdut.r0)=half rise=1 from=$&rise > /dev/null
  meas tran t_trig when v(xdut.trig)=half rise=1 from=$&rise > /dev/null
  meas tran t_done when v(done)=half rise=1 from=$&rise > /dev/null
  meas tran t_strobe when v(xdut.act)=half fall=1 from=$&t_done > /dev/null
  * the last q bit to settle within a tenth of vdd of its final rail, as in rom_read
  let last = t_done
  foreach bit q0 q1 q2 q3 q4 q5 q6 q7
    meas tran level find v($bit) at=$&stop > /dev/null
    let rail = (level gt half) * top
    let off = abs(v($bit) - rail) / top + (time lt rise)
    meas tran settled when off=0.1 fall=last to=$&stop > /dev/null
    let last = max(last, settled)
  end
  * a data line still above half the supply when done rises holds a 0, and the precharge restores
  * every line after the strobe, so its lowest level lies inside the window
  let lowest = top
  let held = -1
  let b = 0
  while b < 8
    meas tran level find v(xdut.bl$&b) at=$&t_done > /dev/null
    meas tran least min v(xdut.bl$&b) from=$&rise to=$&stop > /dev/null
    if (level gt half) & (least lt lowest)
      let lowest = least
      let held = b
    end
    let b = b + 1
  end
  set word = w$&k
  foreach stage enb act actb pre wl rbl r0 trig done strobe
    let ns = (t_$stage - at) * 1e9
    echo "{$word}_{$stage}_ns = $&ns"
  end
  let ns = (last - at) * 1e9
  echo "{$word}_settled_ns = $&ns"
  echo "{$word}_held_min_v = $&lowest"
  echo "{$word}_held_line = $&held"
  let k = k + 1
end
.endc
.end
