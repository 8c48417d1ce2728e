latch test cell: q against the truth table of d, en and clr

vdd vdd 0 {vdd}
vd d 0 pwl(0 0 150n 0 151n {vdd} 350n {vdd} 351n 0 750n 0 751n {vdd})
ven en 0 pwl(0 0 150n 0 151n {vdd} 300n {vdd} 301n 0 500n 0 501n {vdd} 700n {vdd} 701n 0 900n 0 901n {vdd})
vclr clr 0 pwl(0 {vdd} 100n {vdd} 101n 0 1000n 0 1001n {vdd})
xdut d en clr q vdd 0 tc_latch
cq q 0 10f

.control
set num_threads=1
tran 1n 1200n
* q as a fraction of vdd at the end of each step: clear, follow 1, hold 1, follow 0, hold 0,
* then clear with en and d high
let top = v(vdd)[0]
meas tran q_clear find v(q) at=90n
meas tran q_follow_high find v(q) at=290n
meas tran q_hold_high find v(q) at=490n
meas tran q_follow_low find v(q) at=690n
meas tran q_hold_low find v(q) at=890n
meas tran q_set_again find v(q) at=990n
meas tran q_clear_over find v(q) at=1190n
let half = top / 2
let errors = (q_clear gt half) + (q_follow_high lt half) + (q_hold_high lt half) + (q_follow_low gt half) + (q_hold_low gt half) + (q_set_again lt half) + (q_clear_over gt half)
compose highs values $&q_follow_high $&q_hold_high $&q_set_again
compose lows values $&q_clear $&q_follow_low $&q_hold_low $&q_clear_over
let least_high = vecmin(highs) / top
let most_low = vecmax(lows) / top
echo "latch_errors = $&errors"
echo "latch_least_high = $&least_high"
echo "latch_most_low = $&most_low"
.endc
.end
