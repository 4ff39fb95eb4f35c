cmos deserializer bench: five converters, reset release and tree 0 at 2.5 Gb/s

.include ../circuits/bias.sp
.include ../circuits/cml_latch.sp
.include ../circuits/c2c.sp
.include ../circuits/c2c_ck.sp
.include ../circuits/tree8.sp
.include ../circuits/tree_rst.sp
.include ../circuits/tree_load.sp
.include ../circuits/cmos_deser.sp

* supplies and bias
vvcc vcc 0 {vdd}
vvdd vdd 0 {vddl}
vvddt vddt 0 {vddl}
vvrtl vrtl 0 {vddl}
iiref 0 iref 100u
riref iref 0 1meg
ciref iref 0 1p
xbias iref vbn vbnh vcas vcc vdd 0 bias

* clock and streams through 50 ohm into cml latches held transparent
* the latches are the demultiplexers' own output latch (units=8) and div2's (units=16) on the same bias,
* so the converters see the levels, swing and edges that the cml deserializer gives them at the corner
.include tree_source.inc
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

* routes from the cml deserializer, as in cml_deser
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

* reset released at 2.3 ns, at least 150 ps from every falling ck25 edge at the tree at every corner
vrst srst 0 pwl(0 0 2.28n 0 2.32n {vddl})
rrst srst rst_n 50

* the tree loads share vdd in this bench, because with a source of their own the operating point at tt failed
* every stepping
xdeser d0p d0n d1p d1n d2p d2n d3p d3n ckp ckn rst_n q0 q1 q2 q3 q4 q5 q6 q7 ck312
+ dd0 dd1 dd2 dd3 ck25 vbn vbnh vcc vdd vddt vdd 0 cmos_deser

* rtl capture of the word
* each q bit runs 150 um to a capture flop, and ck312 runs 300 um to the root buffer of the rtl clock tree
xcap0 qr0 qb0 ckr q0 vrtl vrtl 0 sg13g2_dfrbp_1
xcap1 qr1 qb1 ckr q1 vrtl vrtl 0 sg13g2_dfrbp_1
xcap2 qr2 qb2 ckr q2 vrtl vrtl 0 sg13g2_dfrbp_1
xcap3 qr3 qb3 ckr q3 vrtl vrtl 0 sg13g2_dfrbp_1
xcap4 qr4 qb4 ckr q4 vrtl vrtl 0 sg13g2_dfrbp_1
xcap5 qr5 qb5 ckr q5 vrtl vrtl 0 sg13g2_dfrbp_1
xcap6 qr6 qb6 ckr q6 vrtl vrtl 0 sg13g2_dfrbp_1
xcap7 qr7 qb7 ckr q7 vrtl vrtl 0 sg13g2_dfrbp_1
cwq0 q0 0 15f
cwq1 q1 0 15f
cwq2 q2 0 15f
cwq3 q3 0 15f
cwq4 q4 0 15f
cwq5 q5 0 15f
cwq6 q6 0 15f
cwq7 q7 0 15f
cwck ck312 0 30f
xroot ckr ck312 vrtl 0 sg13g2_buf_8
* the clock tree below the root buffer, 32 flops and their wiring
ctree ckr 0 150f

* the dynamic nodes of the tree and release flops have no dc path while their gates are off, and a node
* between two off devices of a stack floats, so the operating point needs rshunt. It is 1 Gohm (2.6 nA a
* node at most), because with 1 Tohm every stepping failed with ss transistors at -20 C on the high
* supplies. Plain newton iterations wander until an hbt's self-heating node overflows, so the operating
* point goes straight to gmin stepping, from a start near the bias core's own solution (ss_cold does not
* converge without it)
.option rshunt=1e9 noopiter
.nodeset v(iref)=1.05 v(xbias.qbase)=0.8 v(xbias.pcore)=1.3 v(vbn)=0.46 v(vbnh)=1.05
* every hbt's thermal node starts at zero rise, because with the present tree_rst and c2c the
* gmin steps at tt otherwise drive the bias core's self-heating to nan
.nodeset v(xbias.xqunit.t)=0 v(xbias.xqwide1.t)=0 v(xbias.xqwide2.t)=0 v(xbias.xqwide3.t)=0
+ v(xbias.xqwide4.t)=0 v(xbias.xqwide5.t)=0 v(xbias.xqwide6.t)=0 v(xbias.xqwide7.t)=0
+ v(xbias.xqwide8.t)=0 v(xdeser.xcv0.xq1.t)=0 v(xdeser.xcv0.xq2.t)=0 v(xdeser.xcv0.xq3.t)=0
+ v(xdeser.xcv0.xq4.t)=0 v(xdeser.xcv1.xq1.t)=0 v(xdeser.xcv1.xq2.t)=0 v(xdeser.xcv1.xq3.t)=0
+ v(xdeser.xcv1.xq4.t)=0 v(xdeser.xcv2.xq1.t)=0 v(xdeser.xcv2.xq2.t)=0 v(xdeser.xcv2.xq3.t)=0
+ v(xdeser.xcv2.xq4.t)=0 v(xdeser.xcv3.xq1.t)=0 v(xdeser.xcv3.xq2.t)=0 v(xdeser.xcv3.xq3.t)=0
+ v(xdeser.xcv3.xq4.t)=0 v(xdeser.xcvk.xq1.t)=0 v(xdeser.xcvk.xq2.t)=0 v(xdeser.xcvk.xq3.t)=0
+ v(xdeser.xcvk.xq4.t)=0 v(xdrv0.xq1.t)=0 v(xdrv0.xq2.t)=0 v(xdrv0.xq3.t)=0 v(xdrv0.xq4.t)=0
+ v(xdrv0.xq5.t)=0 v(xdrv0.xq6.t)=0 v(xdrv1.xq1.t)=0 v(xdrv1.xq2.t)=0 v(xdrv1.xq3.t)=0
+ v(xdrv1.xq4.t)=0 v(xdrv1.xq5.t)=0 v(xdrv1.xq6.t)=0 v(xdrv2.xq1.t)=0 v(xdrv2.xq2.t)=0
+ v(xdrv2.xq3.t)=0 v(xdrv2.xq4.t)=0 v(xdrv2.xq5.t)=0 v(xdrv2.xq6.t)=0 v(xdrv3.xq1.t)=0
+ v(xdrv3.xq2.t)=0 v(xdrv3.xq3.t)=0 v(xdrv3.xq4.t)=0 v(xdrv3.xq5.t)=0 v(xdrv3.xq6.t)=0
+ v(xdrvk.xq1.t)=0 v(xdrvk.xq2.t)=0 v(xdrvk.xq3.t)=0 v(xdrvk.xq4.t)=0 v(xdrvk.xq5.t)=0
+ v(xdrvk.xq6.t)=0

.control
set wr_singlescale
set wr_vecnames
set numdgt=7
tran 5p 22.4n
wrdata tree.dat v(ckp) v(ckn) v(d0p) v(d0n) v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n)
+ v(ck25) v(dd0) v(dd1) v(dd2) v(dd3) v(rst_n) v(ck312) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(xdeser.xtree.ckb) v(xdeser.xtree.ckrise) v(xdeser.xtree.ckfall) v(xdeser.xtree.data)
+ v(xdeser.xtree.half) v(xdeser.xtree.halfb) v(xdeser.xtree.ring0b) v(xdeser.xtree.ring1)
+ v(xdeser.xtree.xd0.x) v(xdeser.xtree.xr0.x) v(xdeser.xtree.xr2.x) v(xdeser.xtree.wordn)
+ v(xdeser.rst0) v(xdeser.xtree.rstb)
+ v(xdeser.xtree.shift0) v(xdeser.xtree.shift1) v(xdeser.xtree.shift2) v(xdeser.xtree.shift3)
+ v(xdeser.xtree.shift4) v(xdeser.xtree.shift5) v(xdeser.xtree.shift6) v(xdeser.xtree.shift7)
+ i(vvcc) i(vvdd) i(vvddt)
.endc

.end
