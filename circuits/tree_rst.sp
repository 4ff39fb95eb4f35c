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
.subckt trst_inv8 a y vdd gnd
xn y a gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xp y a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1 ad=1.52p as=2.12p pd=9.52u ps=14.12u
.ends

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
xn1 y a gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2 y b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp1 mid a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xp2 y b mid vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
.ends

* rising-edge flop, cleared while r is high (rb its complement)
* the master is forced to hold a zero as well, so q stays low when r falls with the clock high
* the clock inverter and forward gates are twice the keeper size so that the slave settles within
* the short high phase of the clock at ss_hot
.subckt trst_dffr d ck r rb q vdd gnd
xc1 ck ckb vdd gnd trst_inv2
xt1 d m ckb ck vdd gnd trst_tgate2
xg1 m rb mb vdd gnd trst_nand2
xi2 mb mf vdd gnd trst_inv
xt2 mf m ck ckb vdd gnd trst_tgate
xt3 mb s ck ckb vdd gnd trst_tgate2
xg3 s r q vdd gnd trst_nor2
xi4 q sf vdd gnd trst_inv
xt4 sf s ckb ck vdd gnd trst_tgate
.ends

* true single-phase flop on the rising edge, inverting (qb takes the complement of d), cleared while r is high
* r holds x low and y high as well as qb, so a release while ck is high waits for the next rising edge
* the x stack is twice the tree's so that x charges within the clock's low phase after go falls at ss_hot
.subckt trst_tspc d ck r rb qb vdd gnd
xp1 x1 r vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xp2 x2 d x1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xp3 x ck x2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xn1 x d gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2 x r gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp4 y ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp5 y rb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn3 y x y1 gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xn4 y1 ck gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp6 qb y vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xn5 qb ck q2 gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xn6 q2 y gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xn7 qb r gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends

* clock and asynchronous clear
* the flops run on the falling edge of ck25, like the tree dividers, and the release reaches the
* dividers about half a period before their next edge
xck1 ck25 ckfall vdd gnd trst_inv8
xcl1 rst_n clear vdd gnd trst_inv2
xcl2 clear clearb vdd gnd trst_inv2

* two-flop synchroniser, both flops cleared by rst_n
xf1 vdd ckfall clear clearb sync1 vdd gnd trst_dffr
xf2 sync1 ckfall clear clearb sync2 vdd gnd trst_dffr

* release flops, one a tree, fed through a gate on sync2
* a release flop is single-phase for a short clock-to-output, and inverts, so run rises on release
* sync2 drives one inv4 alone, because its rise, go's fall and the charge of x must all fit in one
* period at ss_hot for the release to come on the same edge at every corner
xg0 sync2 go vdd gnd trst_inv4
xr0 go ckfall clear clearb run0 vdd gnd trst_tspc
xr1 go ckfall clear clearb run1 vdd gnd trst_tspc
xr2 go ckfall clear clearb run2 vdd gnd trst_tspc
xr3 go ckfall clear clearb run3 vdd gnd trst_tspc
xo0 run0 rst0 vdd gnd trst_inv8
xo1 run1 rst1 vdd gnd trst_inv8
xo2 run2 rst2 vdd gnd trst_inv8
xo3 run3 rst3 vdd gnd trst_inv8

* wire loads
Cw1 go gnd 6f
Cw2 clear gnd 6f
Cw3 ckfall gnd 6f

.ends
