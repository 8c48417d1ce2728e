seq_strobe: every word of trim_rom read through the sequencer, done against the ROM's strobe and en_core

* read k selects word k while en is low and raises en at k * period + low for a window; vdd is
* steady, so the reset is released at the operating point
.param period=60n low=20n window=40n
.csparam period={period} low={low} window={window}

vdd vdd 0 {vdd}
vsel0 sel0 0 pwl(0 0 65n 0 65.1n {vdd} 125n {vdd} 125.1n 0 185n 0 185.1n {vdd} 245n {vdd} 245.1n 0 305n 0 305.1n {vdd} 365n {vdd} 365.1n 0 425n 0 425.1n {vdd})
vsel1 sel1 0 pwl(0 0 125n 0 125.1n {vdd} 245n {vdd} 245.1n 0 365n 0 365.1n {vdd})
vsel2 sel2 0 pwl(0 0 245n 0 245.1n {vdd})
ven en 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 140n 0 140.1n {vdd} 180n {vdd} 180.1n 0 200n 0 200.1n {vdd} 240n {vdd} 240.1n 0 260n 0 260.1n {vdd} 300n {vdd} 300.1n 0 320n 0 320.1n {vdd} 360n {vdd} 360.1n 0 380n 0 380.1n {vdd} 420n {vdd} 420.1n 0 440n 0 440.1n {vdd})
xrom vdd 0 en_rom sel0 sel1 sel2 q0 q1 q2 q3 q4 q5 q6 q7 done trim_rom
* the sequencer on a supply of its own, so that its current is read apart from the ROM's
vseq vdd_seq 0 {vdd}
xseq vdd_seq 0 en done q0 q1 q2 q3 q4 q5 q6 q7 0 en_rom en_core code0 code1 code2 code3 trim_err ready sequencer

* the banks' switch gates and the core's enable
cc0 code0 0 60f
cc1 code1 0 125f
cc2 code2 0 250f
cc3 code3 0 500f
ce en_core 0 50f
cerr trim_err 0 10f
cready ready 0 10f

* gear and a small pivot tolerance, as in the ROM's read bench
.options method=gear pivtol=1e-18

.control
set num_threads=1
tran 10p 520n 0 100p
let top = v(vdd)[0]
let half = top / 2
let margins = vector(8)
let k = 0
while k < 8
  let rise = k * period + low
  let stop = rise + window - 100p
  meas tran t_done when v(done)=half rise=1 from=$&rise > /dev/null
  meas tran t_strobe when v(xrom.act)=half fall=1 from=$&t_done > /dev/null
  meas tran t_dd when v(xseq.dd)=half rise=1 from=$&rise > /dev/null
  meas tran t_core when v(en_core)=half rise=1 from=$&rise > /dev/null
  * the last q bit within a tenth of its final rail, counted from en rising
  let last = rise
  foreach bit q0 q1 q2 q3 q4 q5 q6 q7
    meas tran level find v($bit) at=$&stop > /dev/null
    let rail = (level gt half) * top
    let off = abs(v($bit) - rail) / top + (time lt rise)
    meas tran settled when off=0.1 fall=last to=$&stop > /dev/null
    let last = max(last, settled)
  end
  let q_ns = (last - t_done) * 1e9
  let strobe_ns = (t_strobe - t_done) * 1e9
  let dd_ns = (t_dd - t_done) * 1e9
  let core_ns = (t_core - t_done) * 1e9
  let margin = core_ns - max(q_ns, strobe_ns)
  let margins[k] = margin
  echo "read $&k word $&k from done: q settled $&q_ns strobe $&strobe_ns dd $&dd_ns en_core $&core_ns margin $&margin ns"
  set levels = ""
  foreach bit code0 code1 code2 code3
    meas tran level find v($bit) at=$&t_core > /dev/null
    let fraction = level / top
    set levels = "$levels $&fraction"
  end
  meas tran level find v(trim_err) at=$&t_core > /dev/null
  let flag = level / top
  echo "outcome read$&k word $&k code$levels trim_err $&flag"
  let k = k + 1
end
let least_margin_ns = vecmin(margins)
echo "least_margin_ns = $&least_margin_ns"
* the sequencer's supply current at the operating point, with en low, and at the end of the last
* read, with en and en_core high and det low
let idd_en_low_na = -i(vseq)[0] * 1e9
meas tran supply find i(vseq) at=519n > /dev/null
let idd_en_high_na = -supply * 1e9
echo "idd_en_low_na = $&idd_en_low_na"
echo "idd_en_high_na = $&idd_en_high_na"
.endc
.end
