demlarx chain small-signal gain and bandwidth, offset loop closed
.include ../circuits/rx_afe.sp
.include ../circuits/sd_rect.sp
.include ../circuits/cml_deser.sp
.include channel.sp

* supplies and reference
vsupply vcc 0 {vdd}
vsupplyl vdd 0 {vddl}
iiref vcc iref dc 100u
riref vcc iref 1meg
ciref vcc iref 1p

* source, 50 ohm a side, ac coupled
vsrcp srcp 0 dc 0 ac 0.5
vsrcn srcn 0 dc 0 ac 0.5 180
rsrcp srcp cp 50
rsrcn srcn cn 50
ccoupp cp inp 100n
ccoupn cn inn 100n
xplatep inp 0 padcap
xplaten inn 0 padcap

* trim code 32, loop closed
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vt4 t4 0 dc 0
vt5 t5 0 dc {vddl}
ven loop_en 0 dc {vddl}

xafe inp inn o4p o4n s2p s2n t0 t1 t2 t3 t4 t5 loop_en ofs_hi ofs_lo iref vbn vbnh vcas vcc vdd 0 rx_afe
xrect s2p s2n sig ref vbn vcc 0 sd_rect

* samplers with their clock path, the clock held high at the pads
* A held clock leaves one master tracking and the other holding, which is the load that stage 4 sees
* in either half of a clock period.
vckp ckgp 0 dc {0.725*vdd + 0.3}
vckn ckgn 0 dc {0.725*vdd - 0.3}
rckp ckgp ckp 50
rckn ckgn ckn 50
xcml o4p o4n ckp ckn aap aan abp abn bap ban bbp bbn c2op c2on vbn vbnh vcc 0 cml_deser

* synchroniser inputs
chi ofs_hi 0 2f
clo ofs_lo 0 2f

.control
ac dec 40 1e4 1e11
let pad = v(inp) - v(inn)
let h = (v(o4p) - v(o4n)) / pad
let h1 = (v(xafe.xchain.o1p) - v(xafe.xchain.o1n)) / pad
let h2 = (v(s2p) - v(s2n)) / (v(xafe.xchain.e1p) - v(xafe.xchain.e1n))
let h3 = (v(xafe.xchain.o3p) - v(xafe.xchain.o3n)) / (v(xafe.xchain.e2p) - v(xafe.xchain.e2n))
let h4 = (v(o4p) - v(o4n)) / (v(xafe.xchain.e3p) - v(xafe.xchain.e3n))
let hdb = db(h)
let h1db = db(h1)
let h2db = db(h2)
let h3db = db(h3)
let h4db = db(h4)
meas ac gain_db find hdb at=1e8
let lim = gain_db - 3
meas ac fl when hdb = lim rise=1
let fl_mhz = fl / 1e6
echo "fl_mhz = $&fl_mhz"
meas ac g1 find h1db at=1e8
meas ac g2 find h2db at=1e8
meas ac g3 find h3db at=1e8
meas ac g4 find h4db at=1e8
let lim1 = g1 - 3
let lim2 = g2 - 3
let lim3 = g3 - 3
let lim4 = g4 - 3
meas ac fh when hdb = lim fall=last
meas ac f1 when h1db = lim1 fall=last
meas ac f2 when h2db = lim2 fall=last
meas ac f3 when h3db = lim3 fall=last
meas ac f4 when h4db = lim4 fall=last
let bw_ghz = fh / 1e9
let bw_stage1_ghz = f1 / 1e9
let bw_stage2_ghz = f2 / 1e9
let bw_stage3_ghz = f3 / 1e9
let bw_stage4_ghz = f4 / 1e9
echo "bw_ghz = $&bw_ghz"
echo "gain_stage1_db = $&g1"
echo "gain_stage2_db = $&g2"
echo "gain_stage3_db = $&g3"
echo "gain_stage4_db = $&g4"
echo "bw_stage1_ghz = $&bw_stage1_ghz"
echo "bw_stage2_ghz = $&bw_stage2_ghz"
echo "bw_stage3_ghz = $&bw_stage3_ghz"
echo "bw_stage4_ghz = $&bw_stage4_ghz"
.endc
.end
