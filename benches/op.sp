demlarx slice operating point, zero input and overdriven
.include ../circuits/rx_afe.sp
.include ../circuits/sd_rect.sp
.include ../circuits/sd_cmp.sp
.include ../circuits/cml_deser.sp
.include ../circuits/c2c.sp
.include ../circuits/c2c_ck.sp
.include ../circuits/tree8.sp
.include ../circuits/tree_rst.sp
.include ../circuits/tree_load.sp
.include ../circuits/cmos_deser.sp

* supplies and reference
vvcc vcc 0 {vdd}
vvdd vdd 0 {vddl}
vvddt vddt 0 {vddl}
vvddq vddq 0 {vddl}
iiref 0 iref 100u
riref iref 0 1meg
ciref iref 0 1p

* data pads, 50 ohm and ac coupled
vsrcp srcp 0 0
vsrcn srcn 0 0
rsrcp srcp cp 50
rsrcn srcn cn 50
ccoupp cp padp 100n
ccoupn cn padn 100n

* dc drive for the second operating point
* 4 mA into the termination gives about 400 mV, far past the offset loop's range, so every stage
* switches fully. The drive lifts padn, the side the samplers take at zero input, because with padp
* high the op of the demux latches did not converge while their clock stops at a crossing.
idrive padp padn dc 0

* clock pads, 50 ohm and ac coupled, at rest
vckp ckgp 0 0
vckn ckgn 0 0
cckp ckgp ckcp 100n
cckn ckgn ckcn 100n
rckp ckcp ckp 50
rckn ckcn ckn 50

* controls, trim code 32
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vddl}
vloop loop_en 0 {vddl}
vrst rst_n 0 0

* slice
xafe padp padn o4p o4n s2p s2n t0 t1 t2 t3 t4 t5 loop_en ofs_hi ofs_lo iref vbn vbnh vcas vcc vdd 0 rx_afe
xrect s2p s2n sig ref vbn vcc 0 sd_rect
xsd sig ref sd_raw vbn vcc vdd 0 sd_cmp
xcml o4p o4n ckp ckn aap aan abp abn bap ban bbp bbn c2op c2on vbn vbnh vcc 0 cml_deser
xcmos bbp bbn abp abn bap ban aap aan c2op c2on rst_n q0 q1 q2 q3 q4 q5 q6 q7 ck312
+ dd0 dd1 dd2 dd3 ck25 vbn vbnh vcc vdd vddt vddq 0 cmos_deser

* the tree's dynamic latch nodes have no dc path while their gates are off, and a node between two off
* devices of a stack floats. rshunt is 1 Gohm (at most 2.6 nA a node), because with 1 Tohm the overdriven
* operating point failed gmin stepping, source stepping and the transient fallback at ff_cold.
* Plain Newton iterations from zero can overflow an HBT's self-heating node, so the operating point goes
* straight to gmin stepping from a nodeset near the bias core's own solution.
.option rshunt=1e9 noopiter
.nodeset v(iref)=1.05 v(xafe.xchain.xbias.qbase)=0.8 v(xafe.xchain.xbias.pcore)=1.3 v(vbn)=0.46 v(vbnh)=1.05

.control
set numdgt=10

* zero input
op
listing e > op_listing.txt
print all > op_zero.txt

* overdriven
alter idrive dc = 4m
op
print all > op_drive.txt
.endc

.end
