rom_devices: the hv device figures of the trim ROM's hand sizing, each device 1 um wide

vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}

* on currents with the gate at the rail, drain at the far rail and at half the supply
vnf nfd 0 {vdd}
vnh nhd half 0
xnf nfd vdd 0 0 sg13_hv_nmos w=1u l=0.45u
xnh nhd vdd 0 0 sg13_hv_nmos w=1u l=0.45u
vpf pfd 0 0
vph phd half 0
xpf pfd 0 vdd vdd sg13_hv_pmos w=1u l=0.45u
xph phd 0 vdd vdd sg13_hv_pmos w=1u l=0.45u

* an off bit cell holding a read 0
vcell cell vdd 0
xoff cell 0 0 0 sg13_hv_nmos w=1u l=0.45u

* off drains swept over the full swing, one finger at the kit's default drain, as in the bit tile
vnd nd 0 pwl(0 0 1n 0 2n {vdd})
xnd nd 0 0 0 sg13_hv_nmos w=1u l=0.45u
vpd pd 0 pwl(0 {vdd} 1n {vdd} 2n 0)
xpd pd vdd vdd vdd sg13_hv_pmos w=1u l=0.45u

* the input of inv_x1 while it switches
va a 0 pwl(0 0 1n 0 2n {vdd})
xinv a y vdd 0 tc_inv_x1

* a bit cell's gate while its drain falls from a bit line of 11 fF
vg g 0 pwl(0 0 1n 0 2n {vdd})
xbit bl g 0 0 sg13_hv_nmos w=1u l=0.45u
cbl bl 0 11f
.ic v(bl)={vdd}

.control
set num_threads=1
op
let top = v(vdd)
let n_full_ua = -i(vnf) * 1e6
let n_half_ua = -i(vnh) * 1e6
let p_full_ua = i(vpf) * 1e6
let p_half_ua = i(vph) * 1e6
let off_cell_pa = -i(vcell) * 1e12
echo "nmos_full_ua = $&n_full_ua"
echo "nmos_half_ua = $&n_half_ua"
echo "pmos_full_ua = $&p_full_ua"
echo "pmos_half_ua = $&p_half_ua"
echo "off_cell_pa = $&off_cell_pa"

* each capacitance is the charge that its source gives over the swing, over vdd
tran 1p 3n 0 1p
let top = v(vdd)[0]
meas tran q_nd integ i(vnd) from=0.5n to=2.5n > /dev/null
meas tran q_pd integ i(vpd) from=0.5n to=2.5n > /dev/null
meas tran q_a integ i(va) from=0.5n to=2.5n > /dev/null
meas tran q_g integ i(vg) from=0.5n to=2.5n > /dev/null
let nmos_drain_ff = -q_nd / top * 1e15
let pmos_drain_ff = q_pd / top * 1e15
let inv_input_ff = -q_a / top * 1e15
let bit_gate_ff = -q_g / top * 1e15
echo "nmos_drain_ff = $&nmos_drain_ff"
echo "pmos_drain_ff = $&pmos_drain_ff"
echo "inv_input_ff = $&inv_input_ff"
echo "bit_gate_ff = $&bit_gate_ff"

* the input level at which inv_x1's output equals it
dc va 0 $&top 1m
meas dc threshold when v(y)=v(a) > /dev/null
echo "inv_threshold_v = $&threshold"
.endc
.end
