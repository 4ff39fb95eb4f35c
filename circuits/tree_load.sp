.subckt tree_load din ck25 rst vdd gnd

.subckt tload_inv2 a y vdd gnd
xn y a gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends

.subckt tload_nor2 a b y vdd gnd
xn1 y a gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn2 y b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp1 mid a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp2 y b mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends

* copies of the tree8 input gates and their first loads
xin1 din dinb vdd gnd tload_inv2
xin2 dinb data1 vdd gnd tload_inv2
xck1 ck25 ckb vdd gnd tload_inv2
xck2 ckb ckrise vdd gnd tload_inv2
xck3 ckb ckbuf vdd gnd tload_inv2
xrs1 rst rstb vdd gnd tload_inv2
xrs2 gnd rst spare1 vdd gnd tload_nor2
xrs3 gnd rst spare2 vdd gnd tload_nor2
xrs4 gnd rst spare3 vdd gnd tload_nor2
xrs5 gnd rst spare4 vdd gnd tload_nor2

* wire loads
Cw4 rst gnd 4f

.ends
