.subckt cml_latch dp dn ckp ckn qp qn vbn vcc gnd units=20 swing=0.21

* loads
* rppd at l=1u gives 329.4 ohm um / w. The tail runs about 8 % above its units, so swing=0.21 gives
* about 0.23 V, and an on transistor has Vbc equal to the swing, which must stay under 0.3 V.
xrp vcc qp gnd rppd w={3.294e-8*units/swing} l=1u b=0
xrn vcc qn gnd rppd w={3.294e-8*units/swing} l=1u b=0

* hold capacitor, 24 fF at 2 mA, scaled with the tail
* It carries the stored state through the dip in tail current at each clock crossing, and it slows the
* master output that a closing slave sees, which widens the master-slave race margin.
xch qp qn cap_cmim w={4u*sqrt(units/20)} l={4u*sqrt(units/20)}

* track pair
xq1 qn dp et gnd npn13G2 Nx=1
xq2 qp dn et gnd npn13G2 Nx=1

* hold pair
xq3 qn qp eh gnd npn13G2 Nx=1
xq4 qp qn eh gnd npn13G2 Nx=1

* clock pair
xq5 et ckp tail gnd npn13G2 Nx=1
xq6 eh ckn tail gnd npn13G2 Nx=1

* tail, units x UNIT_LV folded in pairs
* Folding halves the drain area. The tail node dips at every clock crossing and its capacitance steals tail
* current just as the latch hands over, so it must stay small. units must be even.
xmt tail vbn gnd gnd sg13_lv_nmos w=20u l=1u ng=2 m={units/2} ad=3.8p as=6.8p pd=20.76u ps=41.36u

.ends cml_latch
