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

* inv8 skewed to rise fast and fall slowly: pmos 1.5 times and nmos 0.75 times as wide
.subckt t8_inv8r a y vdd gnd
xn y a gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 m=1 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xp y a vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 m=1 ad=2.28p as=3.18p pd=13.52u ps=20.12u
.ends

* transmission gate, on while en is high
.subckt t8_tgate a y en enb vdd gnd
xn y en a gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp y enb a vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends

.subckt t8_tgate2 a y en enb vdd gnd
xn y en a gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp y enb a vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends

.subckt t8_nand2 a b y vdd gnd
xn1 y a mid gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2 mid b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends

.subckt t8_nor2 a b y vdd gnd
xn1 y a gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2 y b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp1 mid a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xp2 y b mid vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
.ends

* rising-edge flop
* the clock inverter and the forward gates are twice the keeper size so that the slave settles
* within the short high phase of ckfall at ss_hot
.subckt t8_dff d ck q vdd gnd
xc1 ck ckb vdd gnd t8_inv2
xt1 d m ckb ck vdd gnd t8_tgate2
xi1 m mb vdd gnd t8_inv2
xi2 mb mf vdd gnd t8_inv
xt2 mf m ck ckb vdd gnd t8_tgate
xt3 mb s ck ckb vdd gnd t8_tgate2
xi3 s q vdd gnd t8_inv2
xi4 q sf vdd gnd t8_inv
xt4 sf s ckb ck vdd gnd t8_tgate
.ends

* rising-edge flop, cleared while r is high (rb its complement)
* the master is forced to hold a zero as well, so q stays low when r falls with the clock high
.subckt t8_dffr d ck r rb q vdd gnd
xc1 ck ckb vdd gnd t8_inv2
xt1 d m ckb ck vdd gnd t8_tgate2
xg1 m rb mb vdd gnd t8_nand2
xi2 mb mf vdd gnd t8_inv
xt2 mf m ck ckb vdd gnd t8_tgate
xt3 mb s ck ckb vdd gnd t8_tgate2
xg3 s r q vdd gnd t8_nor2
xi4 q sf vdd gnd t8_inv
xt4 sf s ckb ck vdd gnd t8_tgate
.ends

* true single-phase flop on the rising edge, inverting (qb takes the complement of d), cleared while r is high
* r holds x low and y high as well as qb, so a release while ck is high waits for the next rising edge
.subckt t8_tspc d ck r rb qb vdd gnd
xp1 x1 r vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp2 x2 d x1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp3 x ck x2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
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

* input stages
* din and ck25 see the same inverter so that tree_load can copy one input capacitance
xin1 din dinb vdd gnd t8_inv2
xck1 ck25 ckb vdd gnd t8_inv2
xrs1 rst rstb vdd gnd t8_inv4

* clock and data delay
* the divider runs on ckb, ahead of every other flop by about its own delay to the ring output, so
* the retiming flop samples the ring half a period away from its edges at every corner
xck2 ckb ckd1 vdd gnd t8_inv
xck3 ckd1 ckd2 vdd gnd t8_inv2
xck4 ckd2 ckd3 vdd gnd t8_inv
xck5 ckd3 ckd vdd gnd t8_inv2
xck6 ckd ckrise vdd gnd t8_inv2

* shift clock
* its extra stages match the word clock's buffers, so the word register loads midway between
* shift updates at every corner
xck7 ckd ckd4 vdd gnd t8_inv
xck8 ckd4 ckd5 vdd gnd t8_inv2
xck9 ckd5 ckd6 vdd gnd t8_inv2
xck10 ckd6 ckd7 vdd gnd t8_inv2
xck11 ckd7 ckbuf vdd gnd t8_inv4
* the slaves of the shift register settle while ckfall is high, and the converter and this chain shorten
* that phase at the slow corners (to 135 ps with ss transistors at 95 C), so its drivers are skewed
xck12 ckbuf ckfall vdd gnd t8_inv8r
xck13 ckbuf ckfall vdd gnd t8_inv8r

* data
* the same stages as ckfall and three more put the sampling instant near mid-bit
xin2 dinb data1 vdd gnd t8_inv
xin3 data1 data2 vdd gnd t8_inv2
xin4 data2 data3 vdd gnd t8_inv
xin5 data3 data4 vdd gnd t8_inv2
xin6 data4 data5 vdd gnd t8_inv
xin7 data5 data6 vdd gnd t8_inv2
xin8 data6 data7 vdd gnd t8_inv2
xin9 data7 data8 vdd gnd t8_inv2
xin10 data8 data9 vdd gnd t8_inv2
xin11 data9 data10 vdd gnd t8_inv2
xin12 data10 data11 vdd gnd t8_inv2
xin13 data11 data12 vdd gnd t8_inv2
xin14 data12 data vdd gnd t8_inv2

* shift register on the falling edge of ck25 (mid-bit)
xs0 data ckfall shift0 vdd gnd t8_dff
xs1 shift0 ckfall shift1 vdd gnd t8_dff
xs2 shift1 ckfall shift2 vdd gnd t8_dff
xs3 shift2 ckfall shift3 vdd gnd t8_dff
xs4 shift3 ckfall shift4 vdd gnd t8_dff
xs5 shift4 ckfall shift5 vdd gnd t8_dff
xs6 shift5 ckfall shift6 vdd gnd t8_dff
xs7 shift6 ckfall shift7 vdd gnd t8_dff

* divide by 2, its output fed straight back
xd0 half ckb rst rstb half vdd gnd t8_tspc
xd1 half halfb vdd gnd t8_inv2

* two-flop ring at 1.25 GHz
xr0 ring1 halfb rst rstb ring0 vdd gnd t8_tspc
xr1 ring0 ring0b vdd gnd t8_inv
xr2 ring0b halfb rst rstb ring1 vdd gnd t8_tspc

* word clock retimed on the rising edge, midway between shift updates
xw ring1 ckrise rst rstb word vdd gnd t8_dffr
xw1 word word1 vdd gnd t8_inv2
xw2 word1 word2 vdd gnd t8_inv4
xw3 word2 wordn vdd gnd t8_inv8
xw4 wordn ck312 vdd gnd t8_inv4

* word register on the falling edge of ck312
* it loads between two shift register updates, and q0 takes the earliest bit
xq0 shift7 wordn q0 vdd gnd t8_dff
xq1 shift6 wordn q1 vdd gnd t8_dff
xq2 shift5 wordn q2 vdd gnd t8_dff
xq3 shift4 wordn q3 vdd gnd t8_dff
xq4 shift3 wordn q4 vdd gnd t8_dff
xq5 shift2 wordn q5 vdd gnd t8_dff
xq6 shift1 wordn q6 vdd gnd t8_dff
xq7 shift0 wordn q7 vdd gnd t8_dff

* wire loads
Cw1 ckfall gnd 8f
Cw2 ckrise gnd 4f
Cw3 wordn gnd 8f
Cw4 rst gnd 4f

.ends
