demlarx stage 1 bandwidth, drawn stage with its follower and stage 2 as load
.include ../circuits/rx_afe.sp
.include ../circuits/sd_rect.sp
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

* the samplers stand as their input capacitance, three stages past stage 1's load
csampp o4p 0 30f
csampn o4n 0 30f
chi ofs_hi 0 2f
clo ofs_lo 0 2f

.control
ac dec 40 1e6 2e11
let pad = v(inp) - v(inn)
let h1db = db((v(xafe.xchain.o1p) - v(xafe.xchain.o1n)) / pad)
meas ac gain_db find h1db at=1e8
let lim = gain_db - 3
meas ac fh when h1db = lim fall=last
let bw_ghz = fh / 1e9
echo "gain_db = $&gain_db"
echo "bw_ghz = $&bw_ghz"
.endc
.end
