xo_supply: supply current of xo_core at code 15 with the amplifier at its bias point

vdd vdd 0 {vdd}
ven en 0 {vdd}
xdut vdd 0 en vdd vdd vdd vdd xi xo ibias xo_core

* the default solver takes minutes over the operating point of the extracted core, KLU seconds
.options klu

.control
set num_threads=1
op
let idd = -i(vdd) * 1e6
echo "idd_ua = $&idd"
.endc
.end
