.subckt sum_pair ctlp ctln outp outn vbn vcc gnd

* ctlp above ctln steers toward outn, the same sense as a higher trim code
xm1 outn ctlp s1 gnd sg13_hv_nmos w=4u l=0.45u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm2 outp ctln s2 gnd sg13_hv_nmos w=4u l=0.45u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* degeneration, 3.6 kohm a side, spreads full steering over about 0.5 V of control
xrs1 s1 tail gnd rppd w=1u l=13.6u b=0
xrs2 s2 tail gnd rppd w=1u l=13.6u b=0

* tail, eight trim units so that the range is 4 codes either way
xmt tail vbn gnd gnd sg13_lv_nmos w=2.7u l=4u ng=1 m=8 ad=0.918p as=0.918p pd=6.08u ps=6.08u

.ends sum_pair
