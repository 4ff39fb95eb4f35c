.include cml_latch.sp
.include clk_buf.sp
.include samplers.sp
.include retime.sp
.include div2.sp
.include demux_a.sp
.include demux_b.sp

.subckt cml_deser dp dn ckp ckn aap aan abp abn bap ban bbp bbn c2op c2on vbn vbnh vcc gnd

* clock
xclk ckp ckn clkp clkn vbn vbnh vcc gnd clk_buf
Cwclkp clkp gnd 15f
Cwclkn clkn gnd 15f

* half-rate sampling and retiming
xsamp dp dn clkp clkn rp rn fp fn vbn vcc gnd samplers
xret fp fn clkp clkn gp gn vbn vcc gnd retime
Cwrp rp gnd 5f
Cwrn rn gnd 5f
Cwfp fp gnd 3f
Cwfn fn gnd 3f
Cwgp gp gnd 5f
Cwgn gn gnd 5f

* 2.5 GHz clock
xdiv clkp clkn c2p c2n c2op c2on vbn vbnh vcc gnd div2
Cwc2p c2p gnd 15f
Cwc2n c2n gnd 15f
Cwc2op c2op gnd 10f
Cwc2on c2on gnd 10f

* demultiplexers
xdma rp rn c2p c2n aap aan abp abn vbn vcc gnd demux_a
xdmb gp gn c2p c2n bap ban bbp bbn vbn vcc gnd demux_b
Cwaap aap gnd 10f
Cwaan aan gnd 10f
Cwabp abp gnd 10f
Cwabn abn gnd 10f
Cwbap bap gnd 10f
Cwban ban gnd 10f
Cwbbp bbp gnd 10f
Cwbbn bbn gnd 10f

.ends cml_deser
