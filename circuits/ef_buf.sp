.subckt ef_buf inp inn outp outn vbnh vcc gnd

* followers, four instances a side for matching
xqp1 vcc inp outp gnd npn13G2 Nx=1
xqp2 vcc inp outp gnd npn13G2 Nx=1
xqp3 vcc inp outp gnd npn13G2 Nx=1
xqp4 vcc inp outp gnd npn13G2 Nx=1
xqn1 vcc inn outn gnd npn13G2 Nx=1
xqn2 vcc inn outn gnd npn13G2 Nx=1
xqn3 vcc inn outn gnd npn13G2 Nx=1
xqn4 vcc inn outn gnd npn13G2 Nx=1

* sinks, 15 units a side
xmsinkp outp vbnh gnd gnd sg13_hv_nmos w=10u l=1u ng=1 m=15 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmsinkn outn vbnh gnd gnd sg13_hv_nmos w=10u l=1u ng=1 m=15 ad=3.4p as=3.4p pd=20.68u ps=20.68u

.ends ef_buf
