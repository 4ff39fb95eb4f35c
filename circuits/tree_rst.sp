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

.subckt trst_inv8 a y vdd gnd
xn y a gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xp y a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1 ad=1.52p as=2.12p pd=9.52u ps=14.12u
.ends

* transmission gate, on while en is high
.subckt trst_tgate a y en enb vdd gnd
xn y en a gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp y enb a vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends

.subckt trst_tgate2 a y en enb vdd gnd
xn y en a gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp y enb a vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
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

* rising-edge flop without clear
* the input and slave gates are twice the usual width for a short clock-to-q
.subckt trst_dff d ck q vdd gnd
xc1 ck ckb vdd gnd trst_inv
xt1 d m ckb ck vdd gnd trst_tgate2
xi1 m mb vdd gnd trst_inv
xi2 mb mf vdd gnd trst_inv
xt2 mf m ck ckb vdd gnd trst_tgate
xt3 mb s ck ckb vdd gnd trst_tgate2
xi3 s q vdd gnd trst_inv2
xi4 q sf vdd gnd trst_inv
xt4 sf s ckb ck vdd gnd trst_tgate
.ends

* clock and async clear
* the clock net carries six flops, so it gets an inv8 to keep its edges sharp and the low phase
* of a distorted ck25 wide enough for the masters at ss
xck1 ck25 ckb vdd gnd trst_inv2
xck2 ckb ckrise vdd gnd trst_inv8
xcl1 rst_n clear vdd gnd trst_inv2
xcl2 clear clearb vdd gnd trst_inv2

* two-flop synchroniser on the rising edge
* only the first flop is cleared, the second loads its zero on the next edge
xf1 vdd ckrise clear clearb sync1 vdd gnd trst_dffr
xf2 sync1 ckrise sync2 vdd gnd trst_dff

* release flops on the rising edge
* the release path has no nor gate, which took 300 ps at ss_hot and put the release within 70 ps
* of the dividers' edge. the trees are held from one cycle after rst_n falls
xr0 sync2 ckrise run0 vdd gnd trst_dff
xr1 sync2 ckrise run1 vdd gnd trst_dff
xr2 sync2 ckrise run2 vdd gnd trst_dff
xr3 sync2 ckrise run3 vdd gnd trst_dff
xo0 run0 rst0 vdd gnd trst_inv8
xo1 run1 rst1 vdd gnd trst_inv8
xo2 run2 rst2 vdd gnd trst_inv8
xo3 run3 rst3 vdd gnd trst_inv8

* wire loads
Cw1 sync2 gnd 4f
Cw2 clear gnd 6f

.ends
