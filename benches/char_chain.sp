demlarx characterisation: rx_afe trim codes and dc transfer

* supplies and reference
vvcc vcc 0 {vdd}
vvdd vdd 0 {vddl}
iiref 0 iref 100u
riref iref 0 1meg
ciref iref 0 1p

* source, 50 ohm a side, ac coupled
vsrcp srcp 0 dc 0 ac 0.5
vsrcn srcn 0 dc 0 ac 0.5 180
rsrcp srcp cp 50
rsrcn srcn cn 50
ccoupp cp padp 100n
ccoupn cn padn 100n
xplatep padp 0 padcap
xplaten padn 0 padcap

* input offset, 10 uA gives 1 mV across the two terminations
iofs padn padp dc 0

* trim code from one swept source, loop held
* A code near an integer is rounded, so that the sweep's arithmetic never drops a bit.
vcode code 0 dc 32
bt0 t0 0 v = {vddl} * (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2))
bt1 t1 0 v = {vddl} * (floor((floor(v(code) + 0.5)) / 2) - 2 * floor((floor(v(code) + 0.5)) / 4))
bt2 t2 0 v = {vddl} * (floor((floor(v(code) + 0.5)) / 4) - 2 * floor((floor(v(code) + 0.5)) / 8))
bt3 t3 0 v = {vddl} * (floor((floor(v(code) + 0.5)) / 8) - 2 * floor((floor(v(code) + 0.5)) / 16))
bt4 t4 0 v = {vddl} * (floor((floor(v(code) + 0.5)) / 16) - 2 * floor((floor(v(code) + 0.5)) / 32))
bt5 t5 0 v = {vddl} * floor((floor(v(code) + 0.5)) / 32)
ven loop_en 0 dc 0

xafe padp padn o4p o4n s2p s2n t0 t1 t2 t3 t4 t5 loop_en ofs_hi ofs_lo iref vbn vbnh vcas vcc vdd 0 rx_afe
xrect s2p s2n sig ref vbn vcc 0 sd_rect
xsd sig ref sd_raw vbn vcc vdd 0 sd_cmp

* sampler data pairs and synchroniser inputs; the ac deck carries the real samplers
csampp o4p 0 30f
csampn o4n 0 30f
chi ofs_hi 0 2f
clo ofs_lo 0 2f

.control
set wr_singlescale
set wr_vecnames
set numdgt=8
op
let s2cm = (v(s2p) + v(s2n)) / 2
echo "s2_cm = $&s2cm"
let o4cm = (v(o4p) + v(o4n)) / 2
echo "o4_cm = $&o4cm"
destroy all

* every code with the loop held, stage 1's output, stepping from one code to the next
dc vcode 0 63 1
let o1 = v(xafe.xchain.o1p) - v(xafe.xchain.o1n)
wrdata codes.dat o1
destroy all
alter vcode dc = 32

* transfer of every stage and follower, fine around zero and wide
dc iofs -20u 20u 0.2u
let pad = v(padp) - v(padn)
let o1 = v(xafe.xchain.o1p) - v(xafe.xchain.o1n)
let e1 = v(xafe.xchain.e1p) - v(xafe.xchain.e1n)
let s2 = v(s2p) - v(s2n)
let e2 = v(xafe.xchain.e2p) - v(xafe.xchain.e2n)
let o3 = v(xafe.xchain.o3p) - v(xafe.xchain.o3n)
let e3 = v(xafe.xchain.e3p) - v(xafe.xchain.e3n)
let o4 = v(o4p) - v(o4n)
let e4 = v(xafe.e4p) - v(xafe.e4n)
let e4cm = (v(xafe.e4p) + v(xafe.e4n)) / 2
wrdata dc_fine.dat pad o1 e1 s2 e2 o3 e3 o4 e4 e4cm
destroy all
* wide sweeps start from the balanced point, because an operating point at full input fails at ff_cold
dc iofs 0 2.4m 20u
let pad = v(padp) - v(padn)
let o1 = v(xafe.xchain.o1p) - v(xafe.xchain.o1n)
let e1 = v(xafe.xchain.e1p) - v(xafe.xchain.e1n)
let s2 = v(s2p) - v(s2n)
let e2 = v(xafe.xchain.e2p) - v(xafe.xchain.e2n)
let o3 = v(xafe.xchain.o3p) - v(xafe.xchain.o3n)
let e3 = v(xafe.xchain.e3p) - v(xafe.xchain.e3n)
let o4 = v(o4p) - v(o4n)
let e4 = v(xafe.e4p) - v(xafe.e4n)
let e4cm = (v(xafe.e4p) + v(xafe.e4n)) / 2
wrdata dc_wide_pos.dat pad o1 e1 s2 e2 o3 e3 o4 e4 e4cm
destroy all
dc iofs 0 -2.4m -20u
let pad = v(padp) - v(padn)
let o1 = v(xafe.xchain.o1p) - v(xafe.xchain.o1n)
let e1 = v(xafe.xchain.e1p) - v(xafe.xchain.e1n)
let s2 = v(s2p) - v(s2n)
let e2 = v(xafe.xchain.e2p) - v(xafe.xchain.e2n)
let o3 = v(xafe.xchain.o3p) - v(xafe.xchain.o3n)
let e3 = v(xafe.xchain.e3p) - v(xafe.xchain.e3n)
let o4 = v(o4p) - v(o4n)
let e4 = v(xafe.e4p) - v(xafe.e4n)
let e4cm = (v(xafe.e4p) + v(xafe.e4n)) / 2
wrdata dc_wide_neg.dat pad o1 e1 s2 e2 o3 e3 o4 e4 e4cm
destroy all

echo "chain_done = 1"
.endc
.end
