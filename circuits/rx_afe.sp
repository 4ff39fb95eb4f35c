.include rx_chain.sp
.include sum_pair.sp
.include trim_dac.sp
.include ofs_amp.sp
.include win_cmp.sp

.subckt rx_afe inp inn o4p o4n s2p s2n t0 t1 t2 t3 t4 t5 loop_en ofs_hi ofs_lo iref vbn vbnh vcas vcc vdd gnd

xchain inp inn o4p o4n e4p e4n s2p s2n sump sumn iref vbn vbnh vcas vcc vdd gnd rx_chain

* injection at stage 1 cascode emitters
xsum ctlp ctln sump sumn vbn vcc gnd sum_pair
xdac t0 t1 t2 t3 t4 t5 sump sumn vbn vdd vcc gnd trim_dac
cw_sump sump gnd 4f
cw_sumn sumn gnd 4f

* offset loop
xofs e4p e4n ctlp ctln loop_en vbn vcc vdd gnd ofs_amp
xwin ctlp ctln ofs_hi ofs_lo vbn vcc vdd gnd win_cmp
cw_e4p e4p gnd 6f
cw_e4n e4n gnd 6f
cw_ctlp ctlp gnd 8f
cw_ctln ctln gnd 8f

.ends rx_afe
