.subckt samplers dp dn clkp clkn rp rn fp fn vbn vcc gnd

* rising-edge flip-flop, master open while the clock is low
xmr dp dn clkn clkp mrp mrn vbn vcc gnd cml_latch units=20
xsr mrp mrn clkp clkn rp rn vbn vcc gnd cml_latch units=20
Cwmrp mrp gnd 3f
Cwmrn mrn gnd 3f

* falling-edge flip-flop
xmf dp dn clkp clkn mfp mfn vbn vcc gnd cml_latch units=20
xsf mfp mfn clkn clkp fp fn vbn vcc gnd cml_latch units=20
Cwmfp mfp gnd 3f
Cwmfn mfn gnd 3f

.ends samplers
