demlarx characterisation: sum pair and window against the integrator, loop amplifier transfer, rails and integrator

* supplies and reference
vvcc vcc 0 {vdd}
vvdd vdd 0 {vddl}
iiref 0 iref 100u
riref iref 0 1meg
ciref iref 0 1p

* source, 50 ohm a side, ac coupled
vsrcp srcp 0 dc 0
vsrcn srcn 0 dc 0
rsrcp srcp cp 50
rsrcn srcn cn 50
ccoupp cp padp 100n
ccoupn cn padn 100n
xplatep padp 0 padcap
xplaten padn 0 padcap

* trim code 32, loop running
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vt4 t4 0 dc 0
vt5 t5 0 dc {vddl}
ven loop_en 0 dc {vddl}

* rx_afe's blocks, with the integrator forced by vctl
xchain padp padn o4p o4n e4p e4n s2p s2n ctlp ctln t0 t1 t2 t3 t4 t5 iref vbn vbnh vcas vcc vdd 0 rx_chain
xofs e4p e4n ctlp ctln loop_en vbn vcc vdd 0 ofs_amp
xwin ctlp ctln ofs_hi ofs_lo vbn vcc vdd 0 win_cmp
vctl ctlp ctln dc 0
csampp o4p 0 30f
csampn o4n 0 30f
chi ofs_hi 0 2f
clo ofs_lo 0 2f

* loop amplifier copies at the chain output's common mode
rcmp e4p e4mid 1g
rcmn e4n e4mid 1g
ecm e4cm 0 e4mid 0 1

* output current against input, output held at the reference
vdrive ap e4cm dc 0 ac 1
edrive an e4cm ap e4cm -1
xgm ap an ctlp2 ctln2 loop_en vbn vcc vdd 0 ofs_amp
vforce ctlp2 ctln2 dc 0

* integrator rails, inputs 50 mV either way
vhip hip e4cm dc 0.025
vhin e4cm hin dc 0.025
xrailhi hin hip ctlp3 ctln3 loop_en vbn vcc vdd 0 ofs_amp
vlop lop e4cm dc 0.025
vlon e4cm lon dc 0.025
xraillo lop lon ctlp4 ctln4 loop_en vbn vcc vdd 0 ofs_amp

* integrator capacitance, balanced input, output held at dc by 1 Gohm
xcap e4cm e4cm ctlp5 ctln5 loop_en vbn vcc vdd 0 ofs_amp
rhold ctlp5 ctln5 1g
iprobe 0 ctlp5 dc 0 ac 1u

.control
set wr_singlescale
set wr_vecnames
set numdgt=8
op
let rail_hi = v(ctlp3) - v(ctln3)
let rail_lo = v(ctlp4) - v(ctln4)
echo "rail_hi = $&rail_hi"
echo "rail_lo = $&rail_lo"
destroy all

* sum pair and window comparator against the forced integrator
dc vctl -0.8 0.8 5m
let ctl = v(ctlp) - v(ctln)
let o1 = v(xchain.o1p) - v(xchain.o1n)
let hi = v(ofs_hi)
let lo = v(ofs_lo)
wrdata loop_ctl.dat ctl o1 hi lo
destroy all

* loop amplifier current into its output
dc vdrive -0.15 0.15 0.5m
let vin = v(ap) - v(an)
let iout = i(vforce)
wrdata loop_gm.dat vin iout
destroy all

ac dec 20 1e4 1e9
let gm_re = real(i(vforce))
let gm_im = imag(i(vforce))
let z_re = real((v(ctlp5) - v(ctln5)) / 1u)
let z_im = imag((v(ctlp5) - v(ctln5)) / 1u)
wrdata loop_ac.dat gm_re gm_im z_re z_im
echo "loop_done = 1"
.endc
.end
