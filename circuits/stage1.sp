.subckt stage1 inp inn outp outn ctlp ctln t0 t1 t2 t3 t4 t5 vcas vbn vdd vcc gnd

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

* summing pair on the cascode emitters, ctlp above ctln steers toward sumn as a higher code does
xmctlp sumn ctlp ssp gnd sg13_hv_nmos w=4u l=0.45u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmctln sump ctln ssn gnd sg13_hv_nmos w=4u l=0.45u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* degeneration, 3.6 kohm a side, spreads full steering over about 0.5 V of control
xrsp ssp stail gnd rppd w=1u l=13.6u b=0
xrsn ssn stail gnd rppd w=1u l=13.6u b=0

* summing tail, eight trim units so that the range is 4 codes either way
xmstail stail vbn gnd gnd sg13_lv_nmos w=2.7u l=4u ng=1 m=8 ad=0.918p as=0.918p pd=6.08u ps=6.08u

* trim DAC, its switch pairs on the cascode emitters
* input inverters, true and complement drive for each switch pair
xmi0n tb0 t0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi0p tb0 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmb0n tt0 tb0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmb0p tt0 tb0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmi1n tb1 t1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi1p tb1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmb1n tt1 tb1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmb1p tt1 tb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmi2n tb2 t2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi2p tb2 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmb2n tt2 tb2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmb2p tt2 tb2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmi3n tb3 t3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi3p tb3 t3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmb3n tt3 tb3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmb3p tt3 tb3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmi4n tb4 t4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi4p tb4 t4 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmb4n tt4 tb4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmb4p tt4 tb4 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmi5n tb5 t5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi5p tb5 t5 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmb5n tt5 tb5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmb5p tt5 tb5 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* switch pairs, a set bit steers its current to sumn
* npn switches because sump and sumn sit near 1.5 V, beyond what an lv gate may see
xqs0n sumn tt0 e0 gnd npn13G2 Nx=1
xqs0p sump tb0 e0 gnd npn13G2 Nx=1
xqs1n sumn tt1 e1 gnd npn13G2 Nx=1
xqs1p sump tb1 e1 gnd npn13G2 Nx=1
xqs2n sumn tt2 e2 gnd npn13G2 Nx=1
xqs2p sump tb2 e2 gnd npn13G2 Nx=1
xqs3n sumn tt3 e3 gnd npn13G2 Nx=1
xqs3p sump tb3 e3 gnd npn13G2 Nx=1
xqs4n sumn tt4 e4 gnd npn13G2 Nx=1
xqs4p sump tb4 e4 gnd npn13G2 Nx=1
xqs5n sumn tt5 e5 gnd npn13G2 Nx=1
xqs5p sump tb5 e5 gnd npn13G2 Nx=1

* one fixed unit on sump puts zero difference at code 32
xqfix sump vdd efix gnd npn13G2 Nx=1

* dummy collector on sumn balances the fixed unit's load
* Its base and emitter sit on efix, not ground, because sumn reaches 1.68 V at ff_cold and the model stops at 1.6 V.
xqdummy sumn efix efix gnd npn13G2 Nx=1

* emitter resistors bring every bit's source drain down to the msb level
* without them the msb bank sees 0.1 V less drain voltage and its units run 1 % low
xre0 e0 u0 gnd rppd w=0.5u l=25.7u b=0
xre1 e1 u1 gnd rppd w=0.5u l=10.4u b=0
xre2 e2 u2 gnd rppd w=0.5u l=4u b=0
xre3 e3 u3 gnd rppd w=1u l=2.7u b=0
xre4 e4 u4 gnd rppd w=2u l=1.4u b=0
xrefix efix ufix gnd rppd w=0.5u l=25.7u b=0

* binary unit sources, about 7.3 uA each
xmu0 u0 vbn gnd gnd sg13_lv_nmos w=2.7u l=4u ng=1 m=1 ad=0.918p as=0.918p pd=6.08u ps=6.08u
xmu1 u1 vbn gnd gnd sg13_lv_nmos w=2.7u l=4u ng=1 m=2 ad=0.918p as=0.918p pd=6.08u ps=6.08u
xmu2 u2 vbn gnd gnd sg13_lv_nmos w=2.7u l=4u ng=1 m=4 ad=0.918p as=0.918p pd=6.08u ps=6.08u
xmu3 u3 vbn gnd gnd sg13_lv_nmos w=2.7u l=4u ng=1 m=8 ad=0.918p as=0.918p pd=6.08u ps=6.08u
xmu4 u4 vbn gnd gnd sg13_lv_nmos w=2.7u l=4u ng=1 m=16 ad=0.918p as=0.918p pd=6.08u ps=6.08u
xmu5 e5 vbn gnd gnd sg13_lv_nmos w=2.7u l=4u ng=1 m=32 ad=0.918p as=0.918p pd=6.08u ps=6.08u
xmufix ufix vbn gnd gnd sg13_lv_nmos w=2.7u l=4u ng=1 m=1 ad=0.918p as=0.918p pd=6.08u ps=6.08u

.ends stage1
