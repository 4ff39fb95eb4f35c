.subckt tree_rst rst_n ck25 rst0 rst1 rst2 rst3 vdd gnd

.subckt trst_inv a y vdd gnd
xn y a gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends

.subckt trst_inv2 a y vdd gnd
xn y a gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends

.subckt trst_inv4 a y vdd gnd
xn y a gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends

* transmission gate, on while en is high
.subckt trst_tgate a y en enb vdd gnd
xn y en a gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp y enb a vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends

.subckt trst_nand2 a b y vdd gnd
xn1 y a mid gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2 mid b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends

.subckt trst_nor2 a b y vdd gnd
xn1 y a gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn2 y b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp1 mid a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp2 y b mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends

* rising-edge flop, cleared while r is high (rb its complement)
* the master is forced to hold a zero as well, so q stays low when r falls with the clock high
.subckt trst_dffr d ck r rb q vdd gnd
xc1 ck ckb vdd gnd trst_inv
xt1 d m ckb ck vdd gnd trst_tgate
xg1 m rb mb vdd gnd trst_nand2
xi2 mb mf vdd gnd trst_inv
xt2 mf m ck ckb vdd gnd trst_tgate
xt3 mb s ck ckb vdd gnd trst_tgate
xg3 s r q vdd gnd trst_nor2
xi4 q sf vdd gnd trst_inv
xt4 sf s ckb ck vdd gnd trst_tgate
.ends

* clock and async clear
xck1 ck25 ckb vdd gnd trst_inv2
xck2 ckb ckrise vdd gnd trst_inv4
xcl1 rst_n clear vdd gnd trst_inv2
xcl2 clear clearb vdd gnd trst_inv2

* two-flop synchroniser on the rising edge
xf1 vdd ckrise clear clearb sync1 vdd gnd trst_dffr
xf2 sync1 ckrise clear clearb sync2 vdd gnd trst_dffr

* release flops on the rising edge
* a release reaches its tree about 350 ps after the edge that clocked it (tt), so every divider
* starts on the next edge
xr0 sync2 ckrise clear clearb run0 vdd gnd trst_dffr
xr1 sync2 ckrise clear clearb run1 vdd gnd trst_dffr
xr2 sync2 ckrise clear clearb run2 vdd gnd trst_dffr
xr3 sync2 ckrise clear clearb run3 vdd gnd trst_dffr
xo0 run0 rst0 vdd gnd trst_inv4
xo1 run1 rst1 vdd gnd trst_inv4
xo2 run2 rst2 vdd gnd trst_inv4
xo3 run3 rst3 vdd gnd trst_inv4

* wire loads
Cw1 sync2 gnd 4f
Cw2 clear gnd 6f

.ends
