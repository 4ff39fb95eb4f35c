.subckt la_stage inp inn outp outn sump sumn vcas vbn vcc gnd

* collector loads
xrloadp vcc outp gnd rppd w=4u l=1.38u b=0
xrloadn vcc outn gnd rppd w=4u l=1.38u b=0

* cascodes, two a side to keep the pair's vbc down at full switching
xqcasp1 outp vcas sump gnd npn13G2 Nx=1
xqcasp2 outp vcas sump gnd npn13G2 Nx=1
xqcasn1 outn vcas sumn gnd npn13G2 Nx=1
xqcasn2 outn vcas sumn gnd npn13G2 Nx=1

* gain pair, four instances a side for matching
xqinp1 sumn inp tail gnd npn13G2 Nx=1
xqinp2 sumn inp tail gnd npn13G2 Nx=1
xqinp3 sumn inp tail gnd npn13G2 Nx=1
xqinp4 sumn inp tail gnd npn13G2 Nx=1
xqinn1 sump inn tail gnd npn13G2 Nx=1
xqinn2 sump inn tail gnd npn13G2 Nx=1
xqinn3 sump inn tail gnd npn13G2 Nx=1
xqinn4 sump inn tail gnd npn13G2 Nx=1

* tail, 25 units
xmtail tail vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=25 ad=3.4p as=3.4p pd=20.68u ps=20.68u

.ends la_stage
