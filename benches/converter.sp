converter bench: four data converters and the clock converter on the trees' input loads, PRBS7 at 2.5 Gb/s

.include ../circuits/bias.sp
.include ../circuits/cml_latch.sp
.include ../circuits/c2c.sp
.include ../circuits/c2c_ck.sp
.include ../circuits/tree_rst.sp
.include ../circuits/tree_load.sp

* supplies and bias
vvcc vcc 0 {vdd}
vvdd vdd 0 {vddl}
iiref 0 iref 100u
riref iref 0 1meg
ciref iref 0 1p
xbias iref vbn vbnh vcas vcc vdd 0 bias

* clock and streams through 50 ohm into cml latches held transparent
* the demultiplexers' output latch (units=8) drives each data converter and div2's (units=16) the clock
* converter, so the converters see the levels, swing and edges of the cml deserializer at the corner
.include converter_source.inc
vdcm dcm 0 {vdd-0.15}
vtrk trk 0 {vdd-0.85}
vhld hld 0 {vdd-1.15}
rsckp sckp bckp 50
rsckn sckn bckn 50
xdrvk bckp bckn trk hld ckp ckn vbn vcc 0 cml_latch units=16
rs0p s0p b0p 50
rs0n s0n b0n 50
xdrv0 b0p b0n trk hld d0p d0n vbn vcc 0 cml_latch units=8
rs1p s1p b1p 50
rs1n s1n b1n 50
xdrv1 b1p b1n trk hld d1p d1n vbn vcc 0 cml_latch units=8
rs2p s2p b2p 50
rs2n s2n b2n 50
xdrv2 b2p b2n trk hld d2p d2n vbn vcc 0 cml_latch units=8
rs3p s3p b3p 50
rs3n s3n b3n 50
xdrv3 b3p b3n trk hld d3p d3n vbn vcc 0 cml_latch units=8

* routes from the cml deserializer
cwckp ckp 0 10f
cwckn ckn 0 10f
cwd0p d0p 0 10f
cwd0n d0n 0 10f
cwd1p d1p 0 10f
cwd1n d1n 0 10f
cwd2p d2p 0 10f
cwd2n d2n 0 10f
cwd3p d3p 0 10f
cwd3n d3n 0 10f

* converters
xcv0 d0p d0n dd0 vbn vbnh vcc vdd 0 c2c
xcv1 d1p d1n dd1 vbn vbnh vcc vdd 0 c2c
xcv2 d2p d2n dd2 vbn vbnh vcc vdd 0 c2c
xcv3 d3p d3n dd3 vbn vbnh vcc vdd 0 c2c
xcvk ckp ckn ck25 vbn vbnh vcc vdd 0 c2c_ck

* trees' inputs and the release flops, with rst_n held low
vrst srst 0 0
rrst srst rst_n 50
xrst rst_n ck25 rst0 rst1 rst2 rst3 vdd 0 tree_rst
xload0 dd0 ck25 rst0 vdd 0 tree_load
xload1 dd1 ck25 rst1 vdd 0 tree_load
xload2 dd2 ck25 rst2 vdd 0 tree_load
xload3 dd3 ck25 rst3 vdd 0 tree_load

* routes to the trees, as in cmos_deser
cw1 dd0 0 10f
cw2 dd1 0 10f
cw3 dd2 0 10f
cw4 dd3 0 10f
cw5 ck25 0 40f
cw6 rst0 0 10f
cw7 rst1 0 10f
cw8 rst2 0 10f
cw9 rst3 0 10f

* operating point started as in the tree bench
.option rshunt=1e9 noopiter
.nodeset v(iref)=1.05 v(xbias.qbase)=0.8 v(xbias.pcore)=1.3 v(vbn)=0.46 v(vbnh)=1.05
.nodeset v(xbias.xqunit.t)=0 v(xbias.xqwide1.t)=0 v(xbias.xqwide2.t)=0 v(xbias.xqwide3.t)=0
+ v(xbias.xqwide4.t)=0 v(xbias.xqwide5.t)=0 v(xbias.xqwide6.t)=0 v(xbias.xqwide7.t)=0
+ v(xbias.xqwide8.t)=0 v(xcv0.xq1.t)=0 v(xcv0.xq2.t)=0 v(xcv0.xq3.t)=0 v(xcv0.xq4.t)=0
+ v(xcv1.xq1.t)=0 v(xcv1.xq2.t)=0 v(xcv1.xq3.t)=0 v(xcv1.xq4.t)=0
+ v(xcv2.xq1.t)=0 v(xcv2.xq2.t)=0 v(xcv2.xq3.t)=0 v(xcv2.xq4.t)=0
+ v(xcv3.xq1.t)=0 v(xcv3.xq2.t)=0 v(xcv3.xq3.t)=0 v(xcv3.xq4.t)=0
+ v(xcvk.xq1.t)=0 v(xcvk.xq2.t)=0 v(xcvk.xq3.t)=0 v(xcvk.xq4.t)=0
+ v(xdrv0.xq1.t)=0 v(xdrv0.xq2.t)=0 v(xdrv0.xq3.t)=0 v(xdrv0.xq4.t)=0 v(xdrv0.xq5.t)=0 v(xdrv0.xq6.t)=0
+ v(xdrv1.xq1.t)=0 v(xdrv1.xq2.t)=0 v(xdrv1.xq3.t)=0 v(xdrv1.xq4.t)=0 v(xdrv1.xq5.t)=0 v(xdrv1.xq6.t)=0
+ v(xdrv2.xq1.t)=0 v(xdrv2.xq2.t)=0 v(xdrv2.xq3.t)=0 v(xdrv2.xq4.t)=0 v(xdrv2.xq5.t)=0 v(xdrv2.xq6.t)=0
+ v(xdrv3.xq1.t)=0 v(xdrv3.xq2.t)=0 v(xdrv3.xq3.t)=0 v(xdrv3.xq4.t)=0 v(xdrv3.xq5.t)=0 v(xdrv3.xq6.t)=0
+ v(xdrvk.xq1.t)=0 v(xdrvk.xq2.t)=0 v(xdrvk.xq3.t)=0 v(xdrvk.xq4.t)=0 v(xdrvk.xq5.t)=0 v(xdrvk.xq6.t)=0

.control
set wr_singlescale
set wr_vecnames
* 12 digits, because with 7 the steps next to a source corner after 17 ns printed equal times
set numdgt=12
* 10 ps steps: at tt they moved every figure by less than 0.2 ps against 5 ps, and took 2.2 minutes against 3
tran 10p 59.7n
wrdata converter.dat v(ckp) v(ckn) v(d0p) v(d0n) v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n)
+ v(ck25) v(dd0) v(dd1) v(dd2) v(dd3)
.endc

.end
