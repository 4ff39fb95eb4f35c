demlarx characterisation: stage responses with real loads, then the pad's pulse and the delays of the front end with PRBS7

* supplies and reference
vvcc vcc 0 {vdd}
vvdd vdd 0 {vddl}
iiref 0 iref 100u
riref iref 0 1meg
ciref iref 0 1p

* PRBS7 from the tia through 50 ohm, coupling and channel, its first edge as long as the others
vtiap tiap 0 @SOURCE_P@
vtian tian 0 @SOURCE_N@
rtiap tiap srcp 50
rtian tian srcn 50
ccoup srcp chp 100n
ccoun srcn chn 100n
xchannel chp chn padp padn channel
xplatep padp 0 padcap
xplaten padn 0 padcap

* small-signal drive for the ac analysis, idle in the transient
iac padn padp dc 0 ac 1m

* one bit of 20 mV differential emf through the ladder alone between 50 ohm ports
vladp ladsp 0 @PULSE_P@
vladn ladsn 0 @PULSE_N@
rladp ladsp lap 50
rladn ladsn lan 50
xladder lap lan ladp ladn channel
rloadp ladp 0 50
rloadn ladn 0 50

* trim code 32, loop closed
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vt4 t4 0 dc 0
vt5 t5 0 dc {vddl}
vloop loop_en 0 dc {vddl}

* 5 GHz clock, 50 ohm a side, as the lane drives it
vckcm ckcm 0 {0.725*vdd}
vckp ckgp ckcm pulse(-0.3 0.3 @CLOCK_PHASE@p 33p 33p 67p 200p)
vckn ckgn ckcm pulse(0.3 -0.3 @CLOCK_PHASE@p 33p 33p 67p 200p)
rckp ckgp ckp 50
rckn ckgn ckn 50

* slice as the lane has it up to the demultiplexers, whose loads do not reach the samplers' clock or data
xafe padp padn o4p o4n s2p s2n t0 t1 t2 t3 t4 t5 loop_en ofs_hi ofs_lo iref vbn vbnh vcas vcc vdd 0 rx_afe
xrect s2p s2n sig ref vbn vcc 0 sd_rect
xsd sig ref sd_raw vbn vcc vdd 0 sd_cmp
xcml o4p o4n ckp ckn aap aan abp abn bap ban bbp bbn c2op c2on vbn vbnh vcc 0 cml_deser

* the lane's operating-point and integration options, less rshunt, which only the trees need
* With rshunt at 1 Tohm the operating point of the extracted stage 1 failed every stepping at tt.
.option noopiter method=trap xmu=0.49
.nodeset v(iref)=1.05 v(xafe.xchain.xbias.qbase)=0.8 v(xafe.xchain.xbias.pcore)=1.3 v(vbn)=0.46 v(vbnh)=1.05

.control
set wr_singlescale
set wr_vecnames
set numdgt=8

* small signal of each block over its own input, every block loaded as in the lane
ac dec 20 1e8 1e11
let h_stage1 = (v(xafe.xchain.o1p) - v(xafe.xchain.o1n)) / (v(padp) - v(padn))
let h_follower1 = (v(xafe.xchain.e1p) - v(xafe.xchain.e1n)) / (v(xafe.xchain.o1p) - v(xafe.xchain.o1n))
let h_stage2 = (v(s2p) - v(s2n)) / (v(xafe.xchain.e1p) - v(xafe.xchain.e1n))
let h_follower2 = (v(xafe.xchain.e2p) - v(xafe.xchain.e2n)) / (v(s2p) - v(s2n))
let h_stage3 = (v(xafe.xchain.o3p) - v(xafe.xchain.o3n)) / (v(xafe.xchain.e2p) - v(xafe.xchain.e2n))
let h_follower3 = (v(xafe.xchain.e3p) - v(xafe.xchain.e3n)) / (v(xafe.xchain.o3p) - v(xafe.xchain.o3n))
let h_stage4 = (v(o4p) - v(o4n)) / (v(xafe.xchain.e3p) - v(xafe.xchain.e3n))
let h_follower4 = (v(xafe.e4p) - v(xafe.e4n)) / (v(o4p) - v(o4n))
let stage1_re = real(h_stage1)
let stage1_im = imag(h_stage1)
let follower1_re = real(h_follower1)
let follower1_im = imag(h_follower1)
let stage2_re = real(h_stage2)
let stage2_im = imag(h_stage2)
let follower2_re = real(h_follower2)
let follower2_im = imag(h_follower2)
let stage3_re = real(h_stage3)
let stage3_im = imag(h_stage3)
let follower3_re = real(h_follower3)
let follower3_im = imag(h_follower3)
let stage4_re = real(h_stage4)
let stage4_im = imag(h_stage4)
let follower4_re = real(h_follower4)
let follower4_im = imag(h_follower4)
wrdata ac.dat stage1_re stage1_im follower1_re follower1_im stage2_re stage2_im follower2_re follower2_im stage3_re stage3_im follower3_re follower3_im stage4_re stage4_im follower4_re follower4_im
destroy all

* the transient at the lane's tolerance. At 1e-4, with stage 2 to 4's loads drawn short at ss_cold, the damped
* trapezoidal rule had not reached 0.6 ns after 10 minutes, and at 1e-3 it did so in 49 s
option reltol=1e-3
tran 1p @STOP@ 0 4p
let pad = v(padp) - v(padn)
let s2 = v(s2p) - v(s2n)
let o4 = v(o4p) - v(o4n)
let clock = v(ckp) - v(ckn)
let latch = v(xcml.clkp) - v(xcml.clkn)
let ladder = v(ladp) - v(ladn)
linearize pad s2 o4 clock latch ladder
wrdata lane.dat pad s2 o4 clock latch ladder
echo "lane_done = 1"
.endc
.end
