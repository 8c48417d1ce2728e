[crystal]
rm_ohm = 50.0
cm_ff = 5.0
cs_pf = 3.0
fs_mhz = 16.0

[operating]
vdd_min = 3.0
vdd_max = 3.6
temp_min = -40.0
temp_max = 125.0

[bank]
c_min_pf = 8.0
c_max_pf = 16.0
bits = 4
