.subckt div2 clkp clkn c2p c2n c2op c2on vbn vbnh vcc gnd

* divider loop, toggling on the falling edge of the 5 GHz clock
xlm c2on c2op clkp clkn mp mn vbn vcc gnd cml_latch units=16
xls mp mn clkn clkp c2op c2on vbn vcc gnd cml_latch units=16
Cwmp mp gnd 3f
Cwmn mn gnd 3f

* start offset
* The operating point can settle on the balanced state of the loop, which a simulation never leaves.
* About 25 uA from mp offsets the master by 3 mV, so the divider starts on the first clock edge.
xrstart mp gnd gnd rhigh w=0.5u l=32u b=0

* followers for the demux clock pairs
xqfp vcc c2op c2p gnd npn13G2 Nx=1
xqfn vcc c2on c2n gnd npn13G2 Nx=1
xmfp c2p vbnh gnd gnd sg13_hv_nmos w=10u l=1u ng=1 m=20 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmfn c2n vbnh gnd gnd sg13_hv_nmos w=10u l=1u ng=1 m=20 ad=3.4p as=3.4p pd=20.68u ps=20.68u

.ends div2
