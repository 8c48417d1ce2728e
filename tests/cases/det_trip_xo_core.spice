* xo_core as Magic extracts it with rc parasitics, cut down to MN1's fingers and a few neighbours
.subckt xo_core vdd vss en code0 code1 code2 code3 xi xo ibias
X2 xo__label1xt3 xi__label0xt15 vss__label2xt289 vss__label2xt290 sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X73 xo__label1xt8 xi__label0xt29 vss__label2xt268 vss__label2xt269 sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X90 xo__label1xt9 xi__label0xt25 vss__label2xt274 vss__label2xt275 sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X96 vss__label2xt274 xi__label0xt26 xo__label1xt10 vss__label2xt273 sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X97 vss__label2xt295 xi__label0xt12 xo__label1xt0 vss__label2xt294 sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X114 vss__label2xt280 xi__label0xt22 xo__label1xt13 vss__label2xt279 sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X115 vss__label2xt301 xi__label0xt8 xo__label1xt2 vss__label2xt300 sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X119 xo__label1xt2 xi__label0xt9 vss__label2xt298 vss__label2xt299 sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X208 xo__label1xt4 xi__label0xt19 vss__label2xt283 vss__label2xt284 sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X228 vss__label2xt289 xi__label0xt16 xo__label1xt14 vss__label2xt288 sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X245 vss__label2xt268 xi__label0xt30 xo__label1xt6 vss__label2xt85 sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X256 xo__label1xt10 xi__label0xt27 vss__label2xt271 vss__label2xt272 sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X257 xo__label1xt0 xi__label0xt13 vss__label2xt292 vss__label2xt293 sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X273 vss__label2xt298 xi__label0xt10 xo__label1xt1 vss__label2xt297 sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X357 xo__label1xt13 xi__label0xt23 vss__label2xt277 vss__label2xt278 sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X359 vss__label2xt277 xi__label0xt24 xo__label1xt9 vss__label2xt276 sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X386 vss__label2xt283 xi__label0xt20 xo__label1xt7 vss__label2xt282 sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X391 xo__label1xt7 xi__label0xt21 vss__label2xt280 vss__label2xt281 sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X491 xo__label1xt6 xi__label0xt31 vss__label2xt267 vss__label2xt60 sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
X492 xo__label1xt14 xi__label0xt17 vss__label2xt286 vss__label2xt287 sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X515 vss__label2xt292 xi__label0xt14 xo__label1xt3 vss__label2xt291 sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X592 xo__label1xt1 xi__label0xt11 vss__label2xt295 vss__label2xt296 sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X663 vss__label2xt286 xi__label0xt18 xo__label1xt4 vss__label2xt285 sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X686 vss__label2xt271 xi__label0xt28 xo__label1xt8 vss__label2xt270 sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X191 vss__label2xt210 xamp_enb__a_45610_40788t2 xi__label0xt0 vss__label2xt85 sg13_hv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=0.45u pre_layout=0
X322 vss__label2xt86 xamp_enb__a_45610_40788t4 xo__label1xt11 vss__label2xt85 sg13_hv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=0.45u pre_layout=0
X200 xamp_hdr__a_45542_44230t13 xi__label0xt32 xo__label1xt5 vdd__label3xt4 sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.4u pre_layout=0
X259 xo__label1xt5 xi__label0xt33 xamp_hdr__a_45542_44230t12 vdd__label3xt4 sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.4u pre_layout=0
Rw145 xo xo__label1xn80 0.304712
Rw146 xo xo__label1xt5 109.289
Rw147 xo xo__label1xn13 5.37522
.ends xo_core
