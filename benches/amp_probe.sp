xo_amp probe: gm and -Re{Zx} at 16 MHz with cload on each node (16 pF unless set)

.param cload=16p

* zx copy: 1 A of ac current from xo into xi with the crystal removed
vddz vddz 0 {vdd}
ibz ibz 0 10u
xz vddz 0 vddz ibz xiz xoz xo_amp
c1z xiz 0 {cload}
c2z xoz 0 {cload}
iinj xoz xiz dc 0 ac 1

* zx copy with 1 nF more on the header node, to show what the finite decoupling costs
vddw vddw 0 {vdd}
ibw ibw 0 10u
xw vddw 0 vddw ibw xiw xow xo_amp
c1w xiw 0 {cload}
c2w xow 0 {cload}
cdw xw.hdr 0 1n
iinjw xow xiw dc 0 ac 1

* header copy: 1 A of ac current into the header node gives its admittance
vddh vddh 0 {vdd}
ibh ibh 0 10u
xh vddh 0 vddh ibh xih xoh xo_amp
c1h xih 0 {cload}
c2h xoh 0 {cload}
iinjh 0 xh.hdr dc 0 ac 1

* gm copy: xi driven through a large capacitor, xo held at ac ground through a 0 V source
vddg vddg 0 {vdd}
ibg ibg 0 10u
xg vddg 0 vddg ibg xig xog xo_amp
vdrv drv 0 dc 0 ac 1
cin drv xig 1
vsht xog xos 0
csht xos 0 1

.control
set num_threads=1
op
let idd = -i(vddz) * 1e6
let xi = v(xiz)
let headroom = v(vddz) - v(xz.hdr)
echo "idd_ua = $&idd"
echo "xi_v = $&xi"
echo "mp2_vds_v = $&headroom"
ac lin 1 16meg 16meg
let zx = v(xiz) - v(xoz)
let negres = -real(zx)
let cl = -1e12 / (2 * pi * 16e6 * imag(zx))
let gm = real(-i(vsht) / v(xig)) * 1e3
let negresw = -real(v(xiw) - v(xow))
echo "negres_ohm = $&negres"
echo "negres_big_decap_ohm = $&negresw"
let chdr = imag(1 / v(xh.hdr)) / (2 * pi * 16e6) * 1e12
echo "chdr_pf = $&chdr"
echo "cl_pf = $&cl"
echo "gm_ms = $&gm"
.endc
.end
