xo_ac_shorted: -Re{Zx} at code 15 of xo_core as built and with its bank switches shorted

* the crystal of spec.toml, which tests/test_benches.py holds this deck to
.param rm=50 cs=3p cm=5f fs=16meg
.csparam cs={cs}
.csparam cm={cm}
.csparam fs={fs}

vdd vdd 0 {vdd}
ven en 0 {vdd}
xdut vdd 0 en vdd vdd vdd vdd xi xo ibias xo_core

* 1 A from xo into xi, so that v(xi) - v(xo) is Zx
iinj xo xi dc 0 ac 1

.options klu rshunt=1e12
.save v(xi) v(xo)

.control
set num_threads=1
* f_L by eq. 3 with the nominal 16 pF bank on each node and Cs across the crystal
let fl = fs * sqrt(1 + cm / (cs + 7.4667p))
ac lin 1 $&fl $&fl
let negres = -real(v(xi) - v(xo))
set built = $&negres

* the extraction names the pieces of a plate anew each time, so the shorted copy is written from
* this run's own deck and netlist, each switch finger tied from its drain to its own source
shell python3 $ROOT/measure/switch_loss.py shorted run.sp cells.spice shorted.cir
source shorted.cir
ac lin 1 $&fl $&fl
let shorted = -real(v(xi) - v(xo))
let loss = shorted - $built
echo "negres_ohm = $built"
echo "negres_shorted_ohm = $&shorted"
echo "loss_ohm = $&loss"
.endc
.end
