xo_ac_shorted: -Re{Zx} at code 15 of xo_core as built and of a copy with its bank switches shorted

* the crystal of spec.toml, which tests/test_benches.py holds this deck to
.param rm=50 cs=3p cm=5f fs=16meg
.csparam cs={cs}
.csparam cm={cm}
.csparam fs={fs}

vdd vdd 0 {vdd}
ven en 0 {vdd}
xdut vdd 0 en vdd vdd vdd vdd xi xo xo_core
xshort vdd 0 en vdd vdd vdd vdd xis xos xo_core

* 1 A from xo into xi of each copy, so that v(xi) - v(xo) is Zx
iinj xo xi dc 0 ac 1
iinjs xos xis dc 0 ac 1

* every drain piece of every switch row, b0 to b3 of both banks, on vss
* Each drain column of a row is a piece of its own in the rc extraction, and every one is tied.
* The vss pieces at the sources are renumbered on each extraction, so the ties go to the ground
* of the deck, which also bypasses the vss wiring between the banks for the switched current.
vshort_xi_b0_0 xshort.xbank_xi_b0 0 0
vshort_xi_b1_0 xshort.xbank_xi_b1__a_6008_12692t3 0 0
vshort_xi_b1_1 xshort.xbank_xi_b1__a_6008_12692t4 0 0
vshort_xi_b2_0 xshort.xbank_xi_b2 0 0
vshort_xi_b2_1 xshort.xbank_xi_b2__a_6008_14212t6 0 0
vshort_xi_b2_2 xshort.xbank_xi_b2__a_6008_14212t7 0 0
vshort_xi_b2_3 xshort.xbank_xi_b2__a_6008_14212t8 0 0
vshort_xi_b3_0 xshort.xbank_xi_b3 0 0
vshort_xi_b3_1 xshort.xbank_xi_b3__a_6008_15732t10 0 0
vshort_xi_b3_2 xshort.xbank_xi_b3__a_6008_15732t11 0 0
vshort_xi_b3_3 xshort.xbank_xi_b3__a_6008_15732t12 0 0
vshort_xi_b3_4 xshort.xbank_xi_b3__a_6008_15732t13 0 0
vshort_xi_b3_5 xshort.xbank_xi_b3__a_6008_15732t14 0 0
vshort_xi_b3_6 xshort.xbank_xi_b3__a_6008_15732t15 0 0
vshort_xi_b3_7 xshort.xbank_xi_b3__a_6008_15732t8 0 0
vshort_xo_b0_0 xshort.xbank_xo_b0 0 0
vshort_xo_b1_0 xshort.xbank_xo_b1 0 0
vshort_xo_b1_1 xshort.xbank_xo_b1__a_75876_12692t4 0 0
vshort_xo_b2_0 xshort.xbank_xo_b2 0 0
vshort_xo_b2_1 xshort.xbank_xo_b2__a_75876_14212t6 0 0
vshort_xo_b2_2 xshort.xbank_xo_b2__a_75876_14212t7 0 0
vshort_xo_b2_3 xshort.xbank_xo_b2__a_75876_14212t8 0 0
vshort_xo_b3_0 xshort.xbank_xo_b3 0 0
vshort_xo_b3_1 xshort.xbank_xo_b3__a_75876_15732t10 0 0
vshort_xo_b3_2 xshort.xbank_xo_b3__a_75876_15732t11 0 0
vshort_xo_b3_3 xshort.xbank_xo_b3__a_75876_15732t12 0 0
vshort_xo_b3_4 xshort.xbank_xo_b3__a_75876_15732t13 0 0
vshort_xo_b3_5 xshort.xbank_xo_b3__a_75876_15732t14 0 0
vshort_xo_b3_6 xshort.xbank_xo_b3__a_75876_15732t15 0 0
vshort_xo_b3_7 xshort.xbank_xo_b3__a_75876_15732t8 0 0

.options klu
.save v(xi) v(xo) v(xis) v(xos)

.control
set num_threads=1
* f_L by eq. 3 with the nominal 16 pF bank on each node and Cs across the crystal
let fl = fs * sqrt(1 + cm / (cs + 8p))
ac lin 1 $&fl $&fl
let negres = -real(v(xi) - v(xo))
let negres_shorted = -real(v(xis) - v(xos))
let loss = negres_shorted - negres
echo "negres_ohm = $&negres"
echo "negres_shorted_ohm = $&negres_shorted"
echo "loss_ohm = $&loss"
.endc
.end
