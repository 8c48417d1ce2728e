det_points: the device figures behind the hand calculation of det_trip, and the DC trip point of amp_detect

* the bias current of the bias at tt and 3.3 V, and the header's share of it in each finger of MN1
.param ibias=10.61u
.csparam ibias={ibias}
.csparam supply={vdd}

vdd vdd 0 {vdd}

* a finger of MN1, its gate swept, at the drain voltages that the calculation needs
vg g 0 0.6
vd d 0 0.646
xf d g 0 0 sg13_hv_nmos w=10u l=0.45u ng=1

* the first inverter, mna and mpa
vin in 0 0
xna out in 0 0 sg13_hv_nmos w=0.5u l=2u ng=1
xpa out in vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1

* MREF and the four fingers of MWEAK on compare, with a copy of MPR carrying the bias current
ib bias 0 {ibias}
xpr bias bias vdd vdd sg13_hv_pmos w=10u l=2u ng=2
vcmp cmp 0 0.56
xref cmp bias vdd vdd sg13_hv_pmos w=2.5u l=2u ng=1
xw0 cmp 0 w1 vdd sg13_hv_pmos w=0.5u l=25u ng=1
xw1 w1 0 w2 vdd sg13_hv_pmos w=0.5u l=25u ng=1
xw2 w2 0 w3 vdd sg13_hv_pmos w=0.5u l=25u ng=1
xw3 w3 0 vdd vdd sg13_hv_pmos w=0.5u l=25u ng=1

* the delay capacitor mc on trip
vtrip trip 0 dc 0.6 ac 1
xc trip vdd trip 0 sg13_hv_nmos w=10u l=5u ng=1

* the extracted detector, its xi swept, its ibias on a second copy of MPR
ib2 bias2 0 {ibias}
xpr2 bias2 bias2 vdd vdd sg13_hv_pmos w=10u l=2u ng=2
vxi xi 0 0
xdet vdd 0 xi bias2 det amp_detect

.options klu
.control
set num_threads=1
let half = supply / 2
let finger = 12 * ibias / 24
let load = ibias / 8
set half = "$&half"
set finger = "$&finger"
set load = "$&load"

* the threshold of the first inverter
dc vin 0 $&supply 1m
meas dc v_inv_v when v(out)=$half
set v_inv = "$&v_inv_v"

* compare at which the threshold stage mt carries the load current, its drain at that threshold
alter vd dc = $v_inv
dc vg 0.4 0.8 0.2m
let id = -i(vd)
meas dc v_cmp_v when id=$load
set v_cmp = "$&v_cmp_v"

* the current of MREF and MWEAK into compare at that voltage
alter vcmp dc = $v_cmp
op
let i_cmp_ua = i(vcmp) * 1e6
echo "i_cmp_ua = $&i_cmp_ua"
let i_cmp = i(vcmp)
set i_cmp = "$&i_cmp"

* xi at which the replica carries that current with its drain at compare's threshold
alter vd dc = $v_cmp
dc vg 0.4 0.8 0.2m
let id = -i(vd)
meas dc xi_trip_v when id=$i_cmp

* xi at which a finger carries its share of the header current, and 90 % of it, for three drain voltages
foreach drain 0.646 1.0 3.0
  alter vd dc = $drain
  dc vg 0.4 0.8 0.2m
  let id = -i(vd)
  let i90 = 0.9 * $finger
  meas dc xi_share_v when id=$finger
  meas dc xi_90_v when id=$&i90
  let gm = deriv(id)
  meas dc gm_share find gm when id=$finger
  let nvt_mv = 1000 * $finger / gm_share
  echo "drain_v = $drain"
  echo "nvt_mv = $&nvt_mv"
end

* the capacitance of mc with trip at 0.6 V
ac lin 1 1meg 1meg
let c_delay_pf = imag(-i(vtrip)) / (2 * pi * 1e6) * 1e12
echo "c_delay_pf = $&c_delay_pf"

* xi at which the extracted detector's det crosses half the supply
dc vxi 0.5 0.75 0.2m
meas dc xi_det_v when v(det)=$half
.endc
.end
