rom_worst: one read of word 3 of trim_rom, the word whose last q bit settles closest to the strobe

* Word 3 (0xA5) leaves 0.64 ns from its last q bit settling to the strobe at ss_hot on the extracted
* cell, against 0.74 ns or more for every other word. Its held lines bl1 and bl6 sit between two
* falling lines, and they stay within 12 mV of the lowest held line of any word.
.param rise=20n window=35n
.csparam rise={rise} window={window}

vdd vdd 0 {vdd}
vsel0 sel0 0 {vdd}
vsel1 sel1 0 {vdd}
vsel2 sel2 0 0
ven en 0 pwl(0 0 20n 0 20.1n {vdd})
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
* the edge of en bounds the step during the read
tran 10p 55n 0 500n
let top = v(vdd)[0]
let half = top / 2
let stop = rise + window - 100p
* meas results go to /dev/null, so that the log holds only the lines that the post script reads
let done_or_end = v(done) + (time gt stop) * top
meas tran t_done when done_or_end=half rise=1 from=$&rise > /dev/null
let last = t_done
set levels = ""
foreach bit q0 q1 q2 q3 q4 q5 q6 q7
  meas tran level find v($bit) at=$&stop > /dev/null
  let rail = (level gt half) * top
  let off = abs(v($bit) - rail) / top + (time lt rise)
  meas tran settled when off=0.1 fall=last to=$&stop > /dev/null
  let last = max(last, settled)
  let fraction = level / top
  set levels = "$levels $&fraction"
end
let access = (last - rise - 50p) * 1e9
echo "worst_word = 3"
echo "read 0 word 3 access $&access ns"
echo "read 0 word 3 q$levels"
.endc
.end
