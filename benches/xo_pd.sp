xo_pd: supply current of xo_core with en low, at code 0 and at code 15

* code 0: every bank switch off
vdda vdda 0 {vdd}
xa vdda 0 0 0 0 0 0 xia xoa ibiasa xo_core

* code 15: every bank switch on
vddb vddb 0 {vdd}
xb vddb 0 0 vddb vddb vddb vddb xib xob ibiasb xo_core

* the default solver takes minutes over the operating point of the extracted core, KLU seconds
.options klu

.control
set num_threads=1
op
let idd0 = -i(vdda) * 1e9
let idd15 = -i(vddb) * 1e9
echo "idd_na = $&idd0"
echo "idd_na = $&idd15"
.endc
.end
