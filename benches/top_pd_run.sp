top_pd_run: supply current of xo_top with en low, held after a read and a run of the core

.param cs=3p rise=4u fall=24u stop=64u window=10u
.csparam rise={rise} fall={fall} stop={stop} window={window} supply={vdd}

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {rise} 0 {rise+10n} {vdd} {fall} {vdd} {fall+10n} 0)
* the strap on word 1, code 0, so that every off plate of the banks rests at vdd/2 while the core runs
xtop vdd 0 en vdd 0 0 xi xo ready trim_err code0 code1 code2 code3 xo_top
ccs xi xo {cs}

* the settings of top_ramp, for the read after en rises and for ready rising, at which Newton lost
* convergence at the default trtol or reltol (timestep too small at tt, ff_cold and ff_hot)
.options klu method=gear reltol=1e-4 trtol=1
.save i(vdd) v(ready) v(xtop.xcore_xamp_hdr) v(xtop.xseq_xnand_err_n2)

.control
set num_threads=1
set noinit
tran 1n $&stop 0 20n
let idd = -i(vdd) * 1e9

* from the operating point, before en rises
meas tran first avg idd from=0 to=2u > /dev/null
meas tran second avg idd from=2u to=$&rise > /dev/null
echo "idd_op_na = $&second"
let header_op_v = v(xtop.xcore_xamp_hdr)[0]
let stack_op_v = v(xtop.xseq_xnand_err_n2)[0]

* the read and the run of the core, ready just before en falls
let before = fall - 10n
meas tran level find v(ready) at=$&before > /dev/null
let ready_level = level / supply
echo "ready_at_fall = $&ready_level"

* after en falls: two windows at the end of a hold of 40 us
let start = stop - 2 * window
let middle = stop - window
meas tran first avg idd from=$&start to=$&middle > /dev/null
meas tran second avg idd from=$&middle to=$&stop > /dev/null
echo "idd_run_first_na = $&first"
echo "idd_run_na = $&second"

* two of the slowest nodes after en falls: the amplifier's decoupled header and the inner node of the
* NMOS stack of a nand gate
meas tran header_fall_v find v(xtop.xcore_xamp_hdr) at=$&before > /dev/null
meas tran stack_low_v min v(xtop.xseq_xnand_err_n2) from=$&fall to=$&stop > /dev/null
let last = length(time) - 1
let header_end_v = v(xtop.xcore_xamp_hdr)[last]
let stack_end_v = v(xtop.xseq_xnand_err_n2)[last]
echo "header_op_v = $&header_op_v"
echo "header_fall_v = $&header_fall_v"
echo "header_end_v = $&header_end_v"
echo "stack_op_v = $&stack_op_v"
echo "stack_low_v = $&stack_low_v"
echo "stack_end_v = $&stack_end_v"
.endc
.end
