demlarx characterisation: rectifier curve, filter and dc block, comparator thresholds

* supplies and reference
vvcc vcc 0 {vdd}
vvdd vdd 0 {vddl}
iiref 0 iref 100u
riref iref 0 1meg
ciref iref 0 1p
xbias iref vbn vbnh vcas vcc vdd 0 bias

* 2.5 GHz square wave at stage 2's collector level, amplitude stepped up, then a dc step
* The source sits behind a stage-2 load resistance.
vcm s2cm 0 dc @S2_CM@
vdp drivep s2cm @DRIVE_P@
vdn driven s2cm @DRIVE_N@
rdp drivep s2p 114
rdn driven s2n 114
xrect s2p s2n sig ref vbn vcc 0 sd_rect
xcmp sig ref sd_raw vbn vcc vdd 0 sd_cmp
crtl sd_raw 0 5f

* comparator alone, its input swept about the reference of a quiet rectifier
xquiet s2cm s2cm sigq refq vbn vcc 0 sd_rect
vramp rampsig refq dc 0
xramp rampsig refq sd_ramp vbn vcc vdd 0 sd_cmp
cramp sd_ramp 0 5f

* Plain Newton iterations from zero meet a singular matrix in the quiet rectifier at ss_hot, so the
* operating point goes straight to gmin stepping from a nodeset near the bias core's own solution.
.option noopiter
.nodeset v(iref)=1.05 v(xbias.qbase)=0.8 v(xbias.pcore)=1.3 v(vbn)=0.46 v(vbnh)=1.05

.control
set wr_singlescale
set wr_vecnames

* thresholds from dc sweeps up and down, each point starting from the one before, so the hysteresis holds
dc vramp -80m 80m 0.2m
let rampraw = v(sd_ramp)
wrdata sd_up.dat rampraw
destroy all
dc vramp 80m -80m -0.2m
let rampraw = v(sd_ramp)
wrdata sd_down.dat rampraw
destroy all

tran 10p @STOP@ 0 10p
let rect = v(sig) - v(ref)
let block = v(xrect.rp) - v(xrect.rn)
let raw = v(sd_raw)
linearize rect block raw
wrdata sd.dat rect block raw
echo "sd_done = 1"
.endc
.end
