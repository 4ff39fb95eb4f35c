.include rx_chain.sp
.include ofs_amp.sp
.include win_cmp.sp

.subckt rx_afe inp inn o4p o4n s2p s2n t0 t1 t2 t3 t4 t5 loop_en ofs_hi ofs_lo iref vbn vbnh vcas vcc vdd gnd

xchain inp inn o4p o4n e4p e4n s2p s2n ctlp ctln t0 t1 t2 t3 t4 t5 iref vbn vbnh vcas vcc vdd gnd rx_chain

* offset loop
xofs e4p e4n ctlp ctln loop_en vbn vcc vdd gnd ofs_amp
xwin ctlp ctln ofs_hi ofs_lo vbn vcc vdd gnd win_cmp
cw_e4p e4p gnd 6f
cw_e4n e4n gnd 6f
cw_ctlp ctlp gnd 8f
cw_ctln ctln gnd 8f

.ends rx_afe
