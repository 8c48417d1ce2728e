rom_read: every word of trim_rom read once, then q again after en has been held high for 100 us

* read k selects word k while en is low and raises en at k * period + low for a window
.param period=55n low=20n window=35n hold=100u
.csparam period={period} low={low} window={window} hold={hold}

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

* Gear, because trap rings on the held nodes once the step grows through the hold, and a small
* pivot tolerance, because at -40 C the leakage conductances fall under the default and every step
* then refactors the matrix from scratch (three times the run time, with the same access times).
.options method=gear pivtol=1e-18

.control
set num_threads=1
* the edges of en bound the step during the reads, and the step grows to 500 ns through the hold
tran 10p 100.41u 0 500n
let top = v(vdd)[0]
let half = top / 2
* meas results go to /dev/null, so that the log holds only the lines that the post script reads
let k = 0
while k < 8
  let rise = k * period + low
  let stop = rise + window - 100p
  * done rising, or the end of the window if it never rises
  let done_or_end = v(done) + (time gt stop) * top
  meas tran t_done when done_or_end=half rise=1 from=$&rise > /dev/null
  let last = t_done
  set levels = ""
  foreach bit q0 q1 q2 q3 q4 q5 q6 q7
    meas tran level find v($bit) at=$&stop > /dev/null
    let rail = (level gt half) * top
    * off its final rail by more than a tenth, and always off before the read, so that the
    * last fall is the read's own or lies just before the read
    let off = abs(v($bit) - rail) / top + (time lt rise)
    meas tran settled when off=0.1 fall=last to=$&stop > /dev/null
    let last = max(last, settled)
    let fraction = level / top
    set levels = "$levels $&fraction"
  end
  * from en through half the supply
  let access = (last - rise - 50p) * 1e9
  echo "read $&k word $&k access $&access ns"
  echo "read $&k word $&k q$levels"
  let k = k + 1
end
* word 7 again, with en held high since its read
let end = 7 * period + low + hold
set levels = ""
foreach bit q0 q1 q2 q3 q4 q5 q6 q7
  meas tran level find v($bit) at=$&end > /dev/null
  let fraction = level / top
  set levels = "$levels $&fraction"
end
echo "read hold word 7 q$levels"
meas tran supply find i(vdd) at=$&end > /dev/null
let hold_idd_ua = -supply * 1e6
echo "hold_idd_ua = $&hold_idd_ua"
.endc
.end
