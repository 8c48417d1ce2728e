top_seq: the power-up sequence of the extracted xo_top, every strap value, a read cut short, a 1 ns en pulse and a long hold, crystal replaced by Cs

* the shunt capacitance of the crystal of spec.toml, with no motional arm
.param cs=3p

vdd vdd 0 {vdd}

* the schedule in us, with edges of 100 ps and the straps changed only while en is low:
*   a0 to a7  strap value k from 30 + 50 k, en high for 20 us after a full en-low of 30 us
*   cut, b    word 1 from 430, en low again 2 ns later for 20 ns, then word 7 for 20 us
*   c         word 3, a 1 ns en pulse at 481
*   d         word 1 from 512, en high to the end at 562
ven en 0 pwl(0 0
+ 30u 0 30.0001u {vdd} 50u {vdd} 50.0001u 0
+ 80u 0 80.0001u {vdd} 100u {vdd} 100.0001u 0
+ 130u 0 130.0001u {vdd} 150u {vdd} 150.0001u 0
+ 180u 0 180.0001u {vdd} 200u {vdd} 200.0001u 0
+ 230u 0 230.0001u {vdd} 250u {vdd} 250.0001u 0
+ 280u 0 280.0001u {vdd} 300u {vdd} 300.0001u 0
+ 330u 0 330.0001u {vdd} 350u {vdd} 350.0001u 0
+ 380u 0 380.0001u {vdd} 400u {vdd} 400.0001u 0
+ 430u 0 430.0001u {vdd} 430.002u {vdd} 430.0021u 0
+ 430.022u 0 430.0221u {vdd} 450.022u {vdd} 450.0221u 0
+ 481u 0 481.0001u {vdd} 481.001u {vdd} 481.0011u 0
+ 512u 0 512.0001u {vdd})
vsel0 sel0 0 pwl(0 0 65u 0 65.0001u {vdd} 115u {vdd} 115.0001u 0 165u 0 165.0001u {vdd} 215u {vdd}
+ 215.0001u 0 265u 0 265.0001u {vdd} 315u {vdd} 315.0001u 0 365u 0 365.0001u {vdd})
vsel1 sel1 0 pwl(0 0 115u 0 115.0001u {vdd} 215u {vdd} 215.0001u 0 315u 0 315.0001u {vdd} 415u {vdd}
+ 415.0001u 0 430.01u 0 430.0101u {vdd} 496u {vdd} 496.0001u 0)
vsel2 sel2 0 pwl(0 0 215u 0 215.0001u {vdd} 415u {vdd} 415.0001u 0 430.01u 0 430.0101u {vdd} 465u {vdd}
+ 465.0001u 0)

xtop vdd 0 en sel0 sel1 sel2 xi xo ready trim_err code0 code1 code2 code3 xo_top
ccs xi xo {cs}
cready ready 0 10f
cerr trim_err 0 10f
cc0 code0 0 10f
cc1 code1 0 10f
cc2 code2 0 10f
cc3 code3 0 10f

* Gear, KLU and a pivot tolerance of 1e-18, as in det_trip, and trtol=1. With the default trtol the step
* at the ROM's done latch left Newton without convergence (time step too small at tt and ff_cold).
.options klu method=gear pivtol=1e-18 trtol=1
.save v(vdd) v(en) v(sel0) v(sel1) v(sel2) v(xi) v(xo) v(ready) v(trim_err) v(code0) v(code1) v(code2) v(code3)
+ v(xtop.done) v(xtop.en_core) v(xtop.det) v(xtop.mn1_sum)
+ v(xtop.xcore_xbank_xi_b0) v(xtop.xcore_xbank_xi_b1) v(xtop.xcore_xbank_xi_b2) v(xtop.xcore_xbank_xi_b3)
+ v(xtop.xcore_xbank_xo_b0) v(xtop.xcore_xbank_xo_b1) v(xtop.xcore_xbank_xo_b2) v(xtop.xcore_xbank_xo_b3)

.control
set num_threads=1
* MN1's fingers are renumbered by the extraction, so the sensed copy is written from this run's own
* deck and netlist, each finger fed from xo through a 0 V source and their sum on xtop.mn1_sum
shell python3 $ROOT/measure/det_trip.py sense run.sp cells.spice sensed.cir xo_top
source sensed.cir

tran 100p 562u 0 1u
let time_points = length(time)
echo "time_points = $&time_points"
* the waveforms for measure/plot_top_seq.py
set wr_singlescale
set wr_vecnames
wrdata top_seq_waves.txt v(vdd) v(en) v(xtop.done) v(xtop.en_core) v(xtop.det) v(ready) v(code0) v(code1) v(code2) v(code3) v(trim_err) v(xtop.mn1_sum)

let top = v(vdd)[0]
let half = top / 2
let last = time[length(time) - 1]
let word = (v(sel0) gt half) + 2 * (v(sel1) gt half) + 4 * (v(sel2) gt half)
let imn1 = v(xtop.mn1_sum) / 1e4
set labels = ( a0 a1 a2 a3 a4 a5 a6 a7 cut b c d )
let rest_most = 0
let det_most = 0

* rise k of en starts read k; its window ends where en falls, for c where en rises again, for d at
* the end
let k = 1
while k le 12
  set n = "$&k"
  set label = $labels[$n]
  meas tran start when v(en)=$&half rise=$&k > /dev/null
  if k le 10
    meas tran finish when v(en)=$&half fall=$&k > /dev/null
  end
  if k eq 11
    meas tran finish when v(en)=$&half rise=12 > /dev/null
  end
  if k eq 12
    let finish = last
  end

  * what is left of the previous read just before en rises, against the operating point of
  * power-down, but for b, whose en-low is the least
  if k ne 10
    let settled = start - 1n
    let rest = 0
    foreach node xi xo xtop.det xtop.xcore_xbank_xi_b0 xtop.xcore_xbank_xi_b1 xtop.xcore_xbank_xi_b2 xtop.xcore_xbank_xi_b3 xtop.xcore_xbank_xo_b0 xtop.xcore_xbank_xo_b1 xtop.xcore_xbank_xo_b2 xtop.xcore_xbank_xo_b3
      meas tran level find v($node) at=$&settled > /dev/null
      let rest = max(rest, abs(level - v($node)[0]))
    end
    let rest_mv = rest * 1e3
    let rest_most = max(rest_most, rest_mv)
    echo "full en-low before $label: xi, xo, det and the plates within $&rest_mv mV of power-down"
  end

  * det while the bias starts, before MN1 can carry any current
  let early = start + 200n
  meas tran det_peak max v(xtop.det) from=$&start to=$&early > /dev/null
  let det_most = max(det_most, det_peak / top)

  * the read cut short, up to just before en rises again
  if k eq 9
    let again = start + 21n
    meas tran done_peak max v(xtop.done) from=$&start to=$&again > /dev/null
    meas tran core_peak max v(xtop.en_core) from=$&start to=$&again > /dev/null
    let done_level = done_peak / top
    let core_level = core_peak / top
    echo "cut: done peaks at $&done_level and en_core at $&core_level of vdd"
  end

  * levels read 1 ns after ready crosses half the supply; without ready, at the end of the window,
  * and for c where trim_err is least, so that a wrong code with trim_err low anywhere is caught
  if k ne 9
    meas tran strap find word at=$&start > /dev/null
    meas tran peak max v(ready) from=$&start to=$&finish > /dev/null
    let ready_level = peak / top
    let sample = finish - 1n
    set timing = ""
    if k eq 11
      meas tran sample min_at v(trim_err) from=$&start to=$&finish > /dev/null
      meas tran core_peak max v(xtop.en_core) from=$&start to=$&finish > /dev/null
      let core_level = core_peak / top
      echo "pulse: en_core peaks at $&core_level of vdd"
    end
    if k ne 11
      if peak gt half
        meas tran t_ready when v(ready)=$&half rise=1 from=$&start > /dev/null
        let sample = t_ready + 1n
        let t_ready_us = (t_ready - start) * 1e6
        set timing = " t_ready_us $&t_ready_us"
      end
    end
    if k eq 12
      let settled = finish - 2u
      let before = finish - 12u
      let before_end = finish - 10u
      meas tran imn1_end avg imn1 from=$&settled to=$&finish > /dev/null
      meas tran imn1_before avg imn1 from=$&before to=$&before_end > /dev/null
      let i90 = 0.9 * imn1_end
      meas tran t_90 when imn1=$&i90 rise=last from=$&start > /dev/null
      let t_mn1_90_us = (t_90 - start) * 1e6
      set timing = "$timing t_mn1_90_us $&t_mn1_90_us"
      let imn1_ua = imn1_end * 1e6
      let mn1_drift_pct = 100 * (imn1_end - imn1_before) / imn1_end
      echo "imn1_ua = $&imn1_ua"
      echo "mn1_drift_pct = $&mn1_drift_pct"
    end
    set levels = ""
    foreach bit code0 code1 code2 code3
      meas tran level find v($bit) at=$&sample > /dev/null
      let fraction = level / top
      set levels = "$levels $&fraction"
    end
    meas tran level find v(trim_err) at=$&sample > /dev/null
    let flag = level / top
    echo "case $label word $&strap ready $&ready_level code$levels trim_err $&flag$timing"
  end
  let k = k + 1
end
echo "pd_rest_mv = $&rest_most"
echo "det_start_peak = $&det_most"
.endc
.end
