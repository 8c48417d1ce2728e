top_pd: supply current of xo_top with en low, held from the operating point

.param cs=3p window=2u
.csparam window={window}

vdd vdd 0 {vdd}
xtop vdd 0 0 vdd 0 0 xi xo ready trim_err code0 code1 code2 code3 xo_top
ccs xi xo {cs}

* KLU, as in xo_pd, and the integration settings of top_pd_run
.options klu method=gear trtol=1
.save i(vdd)

.control
set num_threads=1
set noinit
let stop = 2 * window
tran 1n $&stop 0 20n
let idd = -i(vdd) * 1e9
meas tran first avg idd from=0 to=$&window > /dev/null
meas tran second avg idd from=$&window to=$&stop > /dev/null
echo "hold op windows $&first $&second nA"
.endc
.end
