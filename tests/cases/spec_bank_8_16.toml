# spec.toml as it stood with 15 fixed bank units, 8.0 to 16.0 pF, which the plan's hand figures and the
# case logs of fl_check were taken with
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

# load code of each trim word, word 0 first; the tiler writes the check nibble
[trim]
codes = [8, 0, 3, 5, 7, 10, 12, 15]
