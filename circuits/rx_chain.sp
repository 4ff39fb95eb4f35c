.include pad_esd.sp
.include term.sp
.include la_stage.sp
.include stage1.sp
.include ef_buf.sp
.include bias.sp

.subckt rx_chain inp inn o4p o4n e4p e4n s2p s2n ctlp ctln t0 t1 t2 t3 t4 t5 iref vbn vbnh vcas vcc vdd gnd

* input
xpadp inp vcc gnd pad_esd
xpadn inn vcc gnd pad_esd
xterm inp inn vcc gnd term
cw_inp inp gnd 5f
cw_inn inn gnd 5f

* stage 1 with the summing pair and trim DAC, and follower
xstage1 inp inn o1p o1n ctlp ctln t0 t1 t2 t3 t4 t5 vcas vbn vdd vcc gnd stage1
xef1 o1p o1n e1p e1n vbnh vcc gnd ef_buf
cw_e1p e1p gnd 4f
cw_e1n e1n gnd 4f

* stage 2 and follower
xstage2 e1p e1n s2p s2n sump2 sumn2 vcas vbn vcc gnd la_stage
cw_s2p s2p gnd 4f
cw_s2n s2n gnd 4f
xef2 s2p s2n e2p e2n vbnh vcc gnd ef_buf
cw_e2p e2p gnd 4f
cw_e2n e2n gnd 4f

* stage 3 and follower
xstage3 e2p e2n o3p o3n sump3 sumn3 vcas vbn vcc gnd la_stage
cw_o3p o3p gnd 2f
cw_o3n o3n gnd 2f
xef3 o3p o3n e3p e3n vbnh vcc gnd ef_buf
cw_e3p e3p gnd 4f
cw_e3n e3n gnd 4f

* stage 4 and the offset-sense follower
xstage4 e3p e3n o4p o4n sump4 sumn4 vcas vbn vcc gnd la_stage
cw_o4p o4p gnd 5f
cw_o4n o4n gnd 5f
xef4 o4p o4n e4p e4n vbnh vcc gnd ef_buf
cw_e4p e4p gnd 3f
cw_e4n e4n gnd 3f

xbias iref vbn vbnh vcas vcc vdd gnd bias

.ends rx_chain
