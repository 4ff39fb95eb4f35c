.subckt tree_load din ck25 rst vdd gnd

.subckt tload_inv a y vdd gnd
xn y a gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends

.subckt tload_inv2 a y vdd gnd
xn y a gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends

.subckt tload_inv4 a y vdd gnd
xn y a gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends

.subckt tload_nor2 a b y vdd gnd
xn1 y a gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2 y b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp1 mid a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xp2 y b mid vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
.ends

* reset devices of one t8_tspc, wired as an inverter
.subckt tload_tspc r y vdd gnd
xp1 y r vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xn2 y r gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn7 y r gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends

* copies of the tree8 input gates and their first loads
xin1 din dinb vdd gnd tload_inv2
xin2 dinb data1 vdd gnd tload_inv
xck1 ck25 ckb vdd gnd tload_inv2
xck2 ckb ckd1 vdd gnd tload_inv
xck3 ckb ckd2 vdd gnd tload_inv2
xck4 ckb ckd3 vdd gnd tload_inv2
xrs1 rst rstb vdd gnd tload_inv4
xrs2 rst spare1 vdd gnd tload_tspc
xrs3 rst spare2 vdd gnd tload_tspc
xrs4 rst spare3 vdd gnd tload_tspc
xrs5 gnd rst spare4 vdd gnd tload_nor2

* wire loads
Cw4 rst gnd 4f

.ends
