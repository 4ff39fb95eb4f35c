.subckt retime dp dn clkp clkn qp qn vbn vcc gnd

* open while the clock is high, so the output moves after the rising edge
xlt dp dn clkp clkn qp qn vbn vcc gnd cml_latch units=20

.ends retime
