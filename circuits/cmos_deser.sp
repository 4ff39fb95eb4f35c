.subckt cmos_deser d0p d0n d1p d1n d2p d2n d3p d3n ckp ckn rst_n q0 q1 q2 q3 q4 q5 q6 q7 ck312
+ dd0 dd1 dd2 dd3 ck25 vbn vbnh vcc vdd vddt vddq gnd

* converters
xcv0 d0p d0n dd0 vbn vbnh vcc vdd gnd c2c
xcv1 d1p d1n dd1 vbn vbnh vcc vdd gnd c2c
xcv2 d2p d2n dd2 vbn vbnh vcc vdd gnd c2c
xcv3 d3p d3n dd3 vbn vbnh vcc vdd gnd c2c
xcvk ckp ckn ck25 vbn vbnh vcc vdd gnd c2c_ck

* reset release
xrst rst_n ck25 rst0 rst1 rst2 rst3 vdd gnd tree_rst

* tree 0 and the loads on their own supplies
xtree dd0 ck25 rst0 q0 q1 q2 q3 q4 q5 q6 q7 ck312 vddt gnd tree8
xload1 dd1 ck25 rst1 vddq gnd tree_load
xload2 dd2 ck25 rst2 vddq gnd tree_load
xload3 dd3 ck25 rst3 vddq gnd tree_load

* wire loads
* data 100 um to each tree, clock 400 um along the four trees and the release flops
Cw1 dd0 gnd 10f
Cw2 dd1 gnd 10f
Cw3 dd2 gnd 10f
Cw4 dd3 gnd 10f
Cw5 ck25 gnd 40f
Cw6 rst0 gnd 10f
Cw7 rst1 gnd 10f
Cw8 rst2 gnd 10f
Cw9 rst3 gnd 10f

.ends
