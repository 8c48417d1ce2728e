seq_devices: device figures for the sequencer's hand sizing, and its supply current with en low alone

* the sequencer with every input low, on a supply of its own
vseq vdd_seq 0 {vdd}
xseq vdd_seq 0 0 0 0 0 0 0 0 0 0 0 0 en_rom en_core code0 code1 code2 code3 trim_err ready sequencer

vdd vdd 0 {vdd}
* an NMOS and a PMOS of the slow gates, gate at the full supply
vgn gn 0 {vdd}
vdn dn 0 {vdd}
xn dn gn 0 0 sg13_hv_nmos w=0.5u l=2u ng=1
vgp gp 0 0
vdp dp 0 0
xp dp gp vdd vdd sg13_hv_pmos w=1u l=2u ng=1
* the reset's nand3 of the slow size with its inputs tied
vin in 0 0
xa n1 in 0 0 sg13_hv_nmos w=0.5u l=2u ng=1
xb n2 in n1 0 sg13_hv_nmos w=0.5u l=2u ng=1
xc y in n2 0 sg13_hv_nmos w=0.5u l=2u ng=1
xpa y in vdd vdd sg13_hv_pmos w=1u l=2u ng=1
xpb y in vdd vdd sg13_hv_pmos w=1u l=2u ng=1
xpc y in vdd vdd sg13_hv_pmos w=1u l=2u ng=1
* one finger of the reset capacitor, 20 um by 10 um, and one bar of its serpentine
vcap cg 0 dc 0 ac 1
xcap 0 cg 0 0 sg13_hv_nmos w=20u l=10u ng=1
vbar ra 0 1
xbar ra 0 0 rhigh w=0.5u l=50u

* a small pivot tolerance, as in the ROM's read bench, for the sequencer's cold operating point
.options pivtol=1e-18

.control
set num_threads=1
op
let n_full_ua = -i(vdn) * 1e6
let p_full_ua = i(vdp) * 1e6
let rhigh_bar_kohm = 1 / abs(i(vbar)) / 1000
let idd_en_low_na = -i(vseq) * 1e9
echo "idd_en_low_na = $&idd_en_low_na"
echo "n_full_ua = $&n_full_ua"
echo "p_full_ua = $&p_full_ua"
echo "rhigh_bar_kohm = $&rhigh_bar_kohm"
let half = v(vdd) / 2
set supply = "$&v(vdd)"
alter vdn dc = $&half
alter vdp dc = $&half
op
let n_half_ua = -i(vdn) * 1e6
let p_half_ua = i(vdp) * 1e6
echo "n_half_ua = $&n_half_ua"
echo "p_half_ua = $&p_half_ua"
dc vin 0 $supply 1m
meas dc nand3_threshold_v when v(y)=v(in)
* capacitance of the finger at 1 MHz, over its 200 um², at 0.2 V, 0.5 V and the full supply
foreach bias 0.2 0.5 $supply
  alter vcap dc = $bias
  ac lin 1 1meg 1meg
  let per_um2 = abs(imag(i(vcap))) / (2 * pi * 1e6) * 1e15 / 200
  echo "cap at $bias V: $&per_um2 fF/um2"
end
echo "cap_ff_um2 = $&per_um2"
.endc
.end
