rom_pd: supply current of trim_rom alone with en low, strapped on word 1 as in top_pd

vdd vdd 0 {vdd}
xrom vdd 0 0 vdd 0 0 q0 q1 q2 q3 q4 q5 q6 q7 done trim_rom

.control
set num_threads=1
op
let idd_pd = -i(vdd) * 1e9
echo "idd_pd_na = $&idd_pd"
.endc
.end
