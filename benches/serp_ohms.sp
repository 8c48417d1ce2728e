serpentine test cells: resistance at 1 V

vhi a 0 1
xhi a 0 0 tc_serp_rhigh
vpd b 0 1
xpd b 0 0 tc_serp_rppd

.control
set num_threads=1
op
let rhigh = 1 / -i(vhi) / 1e3
let rppd = 1 / -i(vpd) / 1e3
echo "rhigh_kohm = $&rhigh"
echo "rppd_kohm = $&rppd"
.endc
.end
