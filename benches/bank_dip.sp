bank_dip: bottom-plate excursions of cl_bank with top driven at the steady swing of 16 MHz

* XI swings from -0.39 to 2.68 V at 3.6 V in the design review
.param fosc=16meg amp=1.535 mid=1.145

vdd vdd 0 {vdd}
vsupon supon 0 {vdd}
vsupoff supoff 0 {vdd}
ven en 0 0
vton ton 0 dc {mid} ac 1 sin({mid} {amp} {fosc})
vtoff toff 0 dc {mid} ac 1 sin({mid} {amp} {fosc})

* code 15 and code 0, each on a supply of its own
xon supon 0 en vdd vdd vdd vdd ton cl_bank
xoff supoff 0 en 0 0 0 0 toff cl_bank

* test currents into the plates of the code-15 copy, off but for the on-resistance
ir0 0 xon.b0 dc 0
ir1 0 xon.b1 dc 0
ir2 0 xon.b2 dc 0
ir3 0 xon.b3 dc 0

.control
set num_threads=1
* SPARSE takes minutes over the operating point of the extracted bank, KLU about a second
option klu
shell python3 $ROOT/benches/bank_dip.py cells.spice
source bank_dip_save.ngs

* power-down first, then running
op
let pd15_na = -1e9 * i(vsupon)
let pd0_na = -1e9 * i(vsupoff)
let supply = v(vdd)
set supply = "$&supply"
echo "pd15_na = $&pd15_na"
echo "pd0_na = $&pd0_na"
alter ven dc = $supply
op
let idd15_ua = -1e6 * i(vsupon)
let idd0_ua = -1e6 * i(vsupoff)
echo "idd15_ua = $&idd15_ua"
echo "idd0_ua = $&idd0_ua"
source bank_dip_ron.ngs

ac lin 1 16meg 16meg
let zon = 1 / -i(vton)
let zoff = 1 / -i(vtoff)
let loss15_ohm = real(zon)
let loss0_ohm = real(zoff)
let c15_pf = -1e12 / (2 * pi * 16e6 * imag(zon))
let c0_pf = -1e12 / (2 * pi * 16e6 * imag(zoff))
echo "loss15_ohm = $&loss15_ohm"
echo "loss0_ohm = $&loss0_ohm"
echo "c15_pf = $&c15_pf"
echo "c0_pf = $&c0_pf"

* 12 cycles at 100 points a cycle, the last 4 kept
tran 0.625n 0.75u 0.5u 0.625n
source bank_dip_reduce.ngs
.endc
.end
