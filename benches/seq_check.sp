seq_check: the sequencer's check logic with each of the 256 words on q in turn

* word k stands on q from k * period, en rises at k * period + rise, done at k * period + strobe,
* both fall at k * period + fall, and the outputs are read 30 ns after done crosses half the supply
.param period=45n rise=5n strobe=9n fall=40.1n edge=100p
.csparam period={period} sample={strobe + edge / 2 + 30n}

vdd vdd 0 {vdd}
vq0 q0 0 pulse(0 {vdd} {period} {edge} {edge} {period - edge} {2 * period})
vq1 q1 0 pulse(0 {vdd} {2 * period} {edge} {edge} {2 * period - edge} {4 * period})
vq2 q2 0 pulse(0 {vdd} {4 * period} {edge} {edge} {4 * period - edge} {8 * period})
vq3 q3 0 pulse(0 {vdd} {8 * period} {edge} {edge} {8 * period - edge} {16 * period})
vq4 q4 0 pulse(0 {vdd} {16 * period} {edge} {edge} {16 * period - edge} {32 * period})
vq5 q5 0 pulse(0 {vdd} {32 * period} {edge} {edge} {32 * period - edge} {64 * period})
vq6 q6 0 pulse(0 {vdd} {64 * period} {edge} {edge} {64 * period - edge} {128 * period})
vq7 q7 0 pulse(0 {vdd} {128 * period} {edge} {edge} {128 * period - edge} {256 * period})
ven en 0 pulse(0 {vdd} {rise} {edge} {edge} {fall - rise - edge} {period})
vdone done 0 pulse(0 {vdd} {strobe} {edge} {edge} {fall - strobe - edge} {period})
vdet det 0 0
xdut vdd 0 en done q0 q1 q2 q3 q4 q5 q6 q7 det en_rom en_core code0 code1 code2 code3 trim_err ready sequencer
cen_rom en_rom 0 10f
cen_core en_core 0 10f
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ctrim_err trim_err 0 10f
cready ready 0 10f

* Gear, because with trap the transient on the extracted sequencer stopped with a time step too
* small at ff_cold and ff_hot, each time on an edge of q, and a small pivot tolerance, because at
* ff_cold the leakage conductances fall under the default and every step then refactors the matrix
* from scratch (3.6 times the run time, with the same steps).
.options method=gear pivtol=1e-18

.control
set num_threads=1
* the source edges bound the step, which may grow to 5 ns between them
tran 100p 11.52u 0 5n
let top = v(vdd)[0]
let half = top / 2
* meas results go to /dev/null, so that the log holds only the lines that the post script reads
let k = 0
while k < 256
  let at = k * period + sample
  * the word as q stands at the read, not as the sources were meant to set it
  let word = 0
  let weight = 1
  foreach bit q0 q1 q2 q3 q4 q5 q6 q7
    meas tran level find v($bit) at=$&at > /dev/null
    let word = word + (level gt half) * weight
    let weight = weight * 2
  end
  set levels = ""
  foreach output code0 code1 code2 code3
    meas tran level find v($output) at=$&at > /dev/null
    let fraction = level / top
    set levels = "$levels $&fraction"
  end
  meas tran level find v(trim_err) at=$&at > /dev/null
  let flag = level / top
  echo "word $&word code$levels trim_err $&flag"
  let k = k + 1
end
.endc
.end
