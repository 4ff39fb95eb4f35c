.subckt win_cmp inp inn ofs_hi ofs_lo vbn vcc vdd gnd

* replica of sum_pair, so the window tracks its steering over corners
xm1 dp inp s1 gnd sg13_hv_nmos w=4u l=0.45u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm2 dn inn s2 gnd sg13_hv_nmos w=4u l=0.45u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrs1 s1 tail gnd rppd w=1u l=13.6u b=0
xrs2 s2 tail gnd rppd w=1u l=13.6u b=0
xmt tail vbn gnd gnd sg13_lv_nmos w=2.7u l=4u ng=1 m=8 ad=0.918p as=0.918p pd=6.08u ps=6.08u

* replica currents, a quarter of each copied down to the 1.2 V side
xmdp dp dp vcc vcc sg13_hv_pmos w=8u l=2u ng=1 m=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmdn dn dn vcc vcc sg13_hv_pmos w=8u l=2u ng=1 m=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmcp mp dp vcc vcc sg13_hv_pmos w=8u l=2u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmcn mn dn vcc vcc sg13_hv_pmos w=8u l=2u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmgp mp mp gnd gnd sg13_lv_nmos w=2u l=4u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmgn mn mn gnd gnd sg13_lv_nmos w=2u l=4u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsp xh mp gnd gnd sg13_lv_nmos w=2u l=4u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsn xl mn gnd gnd sg13_lv_nmos w=2u l=4u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* threshold, 1.5 units against a quarter of the 8-unit tail
* a side that carries 75 % of the tail is half of the fine range
xmr rd vbn gnd gnd sg13_lv_nmos w=2.7u l=4u ng=1 m=3 ad=0.918p as=0.918p pd=6.08u ps=6.08u
xmrd rd rd vdd vdd sg13_lv_pmos w=16u l=4u ng=1 m=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmrh xh rd vdd vdd sg13_lv_pmos w=16u l=4u ng=1 m=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmrl xl rd vdd vdd sg13_lv_pmos w=16u l=4u ng=1 m=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u

* outputs
xmoh ofs_hi xh gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmohp ofs_hi xh vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmol ofs_lo xl gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmolp ofs_lo xl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends win_cmp
