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

* true single-phase flop as trst_tspc with its second and output stages twice as wide, for a short
* clock-to-output into go's inverter
.subckt trst_tspc2 d ck r rb qb vdd gnd
xp1 x1 r vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xp2 x2 d x1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xp3 x ck x2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xn1 x d gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2 x r gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp4 y ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp5 y rb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn3 y x y1 gnd sg13_lv_nmos w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xn4 y1 ck gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xp6 qb y vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1 ad=1.14p as=2.04p pd=7.14u ps=13.36u
xn5 qb ck q2 gnd sg13_lv_nmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xn6 q2 y gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xn7 qb r gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends

* clock and asynchronous clear
* the flops run on the falling edge of ck25, like the tree dividers, and the release reaches the
* dividers about half a period before their next edge
xck1 ck25 ckfall vdd gnd trst_inv8
* clear takes an inv4: it drives the r inputs of six flops, whose pull-up gates are 4 um wide, and it
* must fall well within the half period before the first flop's edge at the slow corners
xcl1 rst_n clear vdd gnd trst_inv4
xcl2 clear clearb vdd gnd trst_inv2

* two-flop synchroniser, both flops cleared by rst_n
* Both are single-phase like the release flops. A master-slave flop with a nor output took 190 ps from
* the clock to sync2 at ss_cold and its clear 170 ps to recover, so the first flop took the edge after
* the planned one and the release flops' x did not charge in the same period: the release came two
* edges late. Each flop inverts and clears to a low output: sync1 rises on the first edge after the
* release (d tied low), and sync2 on the second (d is sync1's complement)
xf1 gnd ckfall clear clearb sync1 vdd gnd trst_tspc
xs1 sync1 sync1b vdd gnd trst_inv2
xf2 sync1b ckfall clear clearb sync2 vdd gnd trst_tspc2

* release flops, one a tree, fed through a gate on sync2
* a release flop inverts, so run rises on the third edge, one after go falls; sync2 drives one inv4
* alone, because its rise, go's fall and the charge of x must all fit in one period at the slow corners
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
