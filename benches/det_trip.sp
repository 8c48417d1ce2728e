det_trip: amp_detect's det against MN1's current after en rises from power-down, codes 15 and 0, crystal replaced by Cs

* the shunt capacitance of the crystal of spec.toml, with no motional arm
.param cs=3p
.csparam supply={vdd}

vdd vdd 0 {vdd}
vdet vdet 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
xcore vdd 0 en c0 c1 c2 c3 xi xo ibias xo_core
xdet vdet 0 xi ibias det amp_detect
ccs xi xo {cs}

.options klu
.save v(en) v(xi) v(xo) v(det) i(vdet) v(xcore.mn1_sum)

.control
set num_threads=1
* MN1's fingers are renumbered by the extraction, so the sensed copy is written from this run's own
* deck and netlist, each finger fed from xo through a 0 V source and their sum on xcore.mn1_sum
shell python3 $ROOT/measure/det_trip.py sense run.sp cells.spice sensed.cir
source sensed.cir

* the detector in power-down at 3.6 V
alter vdd dc = 3.6
alter vdet dc = 3.6
op
let idd_pd = -i(vdet) * 1e9
echo "idd_pd_na = $&idd_pd"
destroy all
alter vdd dc = $&supply
alter vdet dc = $&supply

let half = supply / 2
foreach code 15 0
  let level = supply * ($code / 15)
  alter vc0 dc = $&level
  alter vc1 dc = $&level
  alter vc2 dc = $&level
  alter vc3 dc = $&level

  * XI settles through R_F with about 16 us, so 40 us after en rises MN1's current has settled
  tran 5n 41u 0 20n
  let imn1 = v(xcore.mn1_sum) / 1e4
  meas tran t_en when v(en)=$&half rise=1
  meas tran t_det when v(det)=$&half rise=1
  meas tran imn1_end avg imn1 from=40u to=41u
  meas tran imn1_30 avg imn1 from=30u to=31u
  let i90 = 0.9 * imn1_end
  meas tran t_90 when imn1=$&i90 rise=last
  meas tran t_90_first when imn1=$&i90 rise=1
  meas tran imn1_peak max imn1 from=1u to=41u
  * the average over whole steps, since the trapezoidal rule rings on a supply's current
  meas tran idd_on avg i(vdet) from=36u to=41u

  let t_det_us = (t_det - t_en) * 1e6
  let t_mn1_90_us = (t_90 - t_en) * 1e6
  let t_mn1_90_first_us = (t_90_first - t_en) * 1e6
  let margin_us = t_det_us - t_mn1_90_us
  let imn1_ua = imn1_end * 1e6
  let imn1_peak_ua = imn1_peak * 1e6
  let mn1_drift_pct = 100 * (imn1_end - imn1_30) / imn1_end
  let idd_on_ua = -idd_on * 1e6
  echo "code = $code"
  echo "t_det_us = $&t_det_us"
  echo "t_mn1_90_us = $&t_mn1_90_us"
  echo "t_mn1_90_first_us = $&t_mn1_90_first_us"
  echo "margin_us = $&margin_us"
  echo "imn1_ua = $&imn1_ua"
  echo "imn1_peak_ua = $&imn1_peak_ua"
  echo "mn1_drift_pct = $&mn1_drift_pct"
  echo "idd_on_ua = $&idd_on_ua"
  destroy all
end
.endc
.end
