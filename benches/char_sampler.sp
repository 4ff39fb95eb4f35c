demlarx characterisation: sampler decision instant and aperture against its latch clock

* supplies and reference
vvcc vcc 0 {vdd}
vvdd vdd 0 {vddl}
iiref 0 iref 100u
riref iref 0 1meg
ciref iref 0 1p
xbias iref vbn vbnh vcas vcc vdd 0 bias

* 5 GHz clock, 50 ohm a side, as the lane drives it, into one clock buffer for each copy
vckcm ckcm 0 {0.725*vdd}
vckp ckgp ckcm pulse(-0.3 0.3 @CLOCK_PHASE@p 33p 33p 67p 200p)
vckn ckgn ckcm pulse(0.3 -0.3 @CLOCK_PHASE@p 33p 33p 67p 200p)

* Each copy has its own clock buffer, loaded by its samplers and 30 fF a side in place of the retime latch
* and the divider, and takes a data step at its own time at stage 4's collector level through 114 ohm.
vdcm dcm 0 dc @O4_CM@
@COPIES@

.control
set wr_singlescale
set wr_vecnames
tran 0.5p @STOP@ 0 1p
linearize
wrdata sampler.dat @VECTORS@
echo "sampler_done = 1"
.endc
.end
