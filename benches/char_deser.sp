demlarx characterisation: deserializer delay from the latch decision to the word on clk312

* supplies and reference
vvcc vcc 0 {vdd}
vvdd vdd 0 {vddl}
vvddt vddt 0 {vddl}
vvddq vddq 0 {vddl}
iiref 0 iref 100u
riref iref 0 1meg
ciref iref 0 1p
xbias iref vbn vbnh vcas vcc vdd 0 bias

* PRBS7 at stage 4's collector level through 114 ohm
vdcm dcm 0 dc @O4_CM@
vdp sdp dcm @DATA_P@
vdn sdn dcm @DATA_N@
rdp sdp o4p 114
rdn sdn o4n 114

* 5 GHz clock, 50 ohm a side, as the lane drives it
vckcm ckcm 0 {0.725*vdd}
vckp ckgp ckcm pulse(-0.3 0.3 @CLOCK_PHASE@p 33p 33p 67p 200p)
vckn ckgn ckcm pulse(0.3 -0.3 @CLOCK_PHASE@p 33p 33p 67p 200p)
rckp ckgp ckp 50
rckn ckgn ckn 50

vrst rst_n 0 pwl(0 0 @RELEASE@n 0 @RELEASE_END@n {vddl})

xcml o4p o4n ckp ckn aap aan abp abn bap ban bbp bbn c2op c2on vbn vbnh vcc 0 cml_deser
xcmos bbp bbn abp abn bap ban aap aan c2op c2on rst_n q0 q1 q2 q3 q4 q5 q6 q7 ck312
+ dd0 dd1 dd2 dd3 ck25 vbn vbnh vcc vdd vddt vddq 0 cmos_deser

* the lane's operating-point and integration options
.option rshunt=1e12 noopiter method=trap xmu=0.49
.nodeset v(iref)=1.05 v(xbias.qbase)=0.8 v(xbias.pcore)=1.3 v(vbn)=0.46 v(vbnh)=1.05

* Only the word's clock edge is timed, to a few ps, so the step may grow to 10 ps between edges.

.control
set wr_singlescale
set wr_vecnames
tran 2p @STOP@ 0 10p
let latch = v(xcml.clkp) - v(xcml.clkn)
linearize latch q0 q1 q2 q3 q4 q5 q6 q7 ck312
wrdata deser.dat latch q0 q1 q2 q3 q4 q5 q6 q7 ck312
echo "deser_done = 1"
.endc
.end
