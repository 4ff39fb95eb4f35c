.subckt tree8 din ck25 rst q0 q1 q2 q3 q4 q5 q6 q7 ck312 vdd gnd

.subckt t8_inv a y vdd gnd
xn y a gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends

.subckt t8_inv2 a y vdd gnd
xn y a gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends

.subckt t8_inv4 a y vdd gnd
xn y a gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends

.subckt t8_inv8 a y vdd gnd
xn y a gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xp y a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1 ad=1.52p as=2.12p pd=9.52u ps=14.12u
.ends

* transmission gate, on while en is high
.subckt t8_tgate a y en enb vdd gnd
xn y en a gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp y enb a vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends

.subckt t8_nand2 a b y vdd gnd
xn1 y a mid gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2 mid b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends

.subckt t8_nor2 a b y vdd gnd
xn1 y a gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn2 y b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp1 mid a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp2 y b mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends

* rising-edge flop
.subckt t8_dff d ck q vdd gnd
xc1 ck ckb vdd gnd t8_inv
xt1 d m ckb ck vdd gnd t8_tgate
xi1 m mb vdd gnd t8_inv
xi2 mb mf vdd gnd t8_inv
xt2 mf m ck ckb vdd gnd t8_tgate
xt3 mb s ck ckb vdd gnd t8_tgate
xi3 s q vdd gnd t8_inv
xi4 q sf vdd gnd t8_inv
xt4 sf s ckb ck vdd gnd t8_tgate
.ends

* rising-edge flop, cleared while r is high (rb its complement)
* the master is forced to hold a zero as well, so q stays low when r falls with the clock high
.subckt t8_dffr d ck r rb q vdd gnd
xc1 ck ckb vdd gnd t8_inv
xt1 d m ckb ck vdd gnd t8_tgate
xg1 m rb mb vdd gnd t8_nand2
xi2 mb mf vdd gnd t8_inv
xt2 mf m ck ckb vdd gnd t8_tgate
xt3 mb s ck ckb vdd gnd t8_tgate
xg3 s r q vdd gnd t8_nor2
xi4 q sf vdd gnd t8_inv
xt4 sf s ckb ck vdd gnd t8_tgate
.ends

* input stages
* din and ck25 see the same inverter so that tree_load can copy one input capacitance
* the two extra data stages match the delay of the falling-edge clock buffer, which puts the
* sampling instant near mid-bit
xin1 din dinb vdd gnd t8_inv2
xin2 dinb data1 vdd gnd t8_inv2
xin3 data1 data2 vdd gnd t8_inv2
xin4 data2 data vdd gnd t8_inv2
xck1 ck25 ckb vdd gnd t8_inv2
xck2 ckb ckrise vdd gnd t8_inv4
xck3 ckb ckbuf vdd gnd t8_inv2
xck4 ckbuf ckfall vdd gnd t8_inv8
xrs1 rst rstb vdd gnd t8_inv2

* shift register on the falling edge of ck25 (mid-bit)
xs0 data ckfall shift0 vdd gnd t8_dff
xs1 shift0 ckfall shift1 vdd gnd t8_dff
xs2 shift1 ckfall shift2 vdd gnd t8_dff
xs3 shift2 ckfall shift3 vdd gnd t8_dff
xs4 shift3 ckfall shift4 vdd gnd t8_dff
xs5 shift4 ckfall shift5 vdd gnd t8_dff
xs6 shift5 ckfall shift6 vdd gnd t8_dff
xs7 shift6 ckfall shift7 vdd gnd t8_dff

* divide by 8
* four-flop johnson ring on the rising edge, each stage a 50 % clock at 312.5 MHz
* the ring closes through its own small inverter because the loaded word clock misses the next edge
xd0 countfb ckrise rst rstb count0 vdd gnd t8_dffr
xd1 count0 ckrise rst rstb count1 vdd gnd t8_dffr
xd2 count1 ckrise rst rstb count2 vdd gnd t8_dffr
xd3 count2 ckrise rst rstb count3 vdd gnd t8_dffr
xd4 count3 countfb vdd gnd t8_inv
xd5 count3 countn vdd gnd t8_inv4
xd6 countn ck312 vdd gnd t8_inv4

* word register on the falling edge of ck312
* it loads between two shift register updates, and q0 takes the earliest bit
xw0 shift7 countn q0 vdd gnd t8_dff
xw1 shift6 countn q1 vdd gnd t8_dff
xw2 shift5 countn q2 vdd gnd t8_dff
xw3 shift4 countn q3 vdd gnd t8_dff
xw4 shift3 countn q4 vdd gnd t8_dff
xw5 shift2 countn q5 vdd gnd t8_dff
xw6 shift1 countn q6 vdd gnd t8_dff
xw7 shift0 countn q7 vdd gnd t8_dff

* wire loads
Cw1 ckfall gnd 8f
Cw2 ckrise gnd 4f
Cw3 countn gnd 8f
Cw4 rst gnd 4f

.ends
