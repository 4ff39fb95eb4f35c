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
* Self-heating is off on all six HBTs (selft=0). Their thermal nodes overflowed to NaN in the operating point's
* gmin stepping and stopped transients at ss_hot when the clock restarted after a stop. Averaged over a running
* clock and PRBS7 data, each track or hold device dissipates 0.05 to 0.9 mW (0.5 to 10.2 K over the cells and
* corners), and each clock-pair device 0.16 to 1.47 mW (1.9 to 16.7 K), with about 2.5 K of ripple under the
* 4.9 ns thermal time constant. The clock-pair device whose collector sits higher runs about 2.6 times hotter
* than its partner, and the 4 to 10 K between them is 7 to 17 mV of base-emitter voltage that offsets the clock
* switch. Without self-heating the demux bench's setup margins grow by 0.9 to 1.7 ps and its hold margins shrink
* by 0.3 to 0.7 ps at the four corners.
xq1 qn dp et gnd npn13G2 Nx=1 selft=0
xq2 qp dn et gnd npn13G2 Nx=1 selft=0

* hold pair
xq3 qn qp eh gnd npn13G2 Nx=1 selft=0
xq4 qp qn eh gnd npn13G2 Nx=1 selft=0

* clock pair
xq5 et ckp tail gnd npn13G2 Nx=1 selft=0
xq6 eh ckn tail gnd npn13G2 Nx=1 selft=0

* tail, units x UNIT_LV folded in pairs
* Folding halves the drain area. The tail node dips at every clock crossing and its capacitance steals tail
* current just as the latch hands over, so it must stay small. units must be even.
xmt tail vbn gnd gnd sg13_lv_nmos w=20u l=1u ng=2 m={units/2} ad=3.8p as=6.8p pd=20.76u ps=41.36u

.ends cml_latch
