.subckt bias iref vbn vbnh vcas vcc vdd gnd

* delta-vbe core, 86 uA at 27 C
xqunit qbase qbase gnd gnd npn13G2 Nx=1
xqwide1 pcore qbase qemit gnd npn13G2 Nx=1
xqwide2 pcore qbase qemit gnd npn13G2 Nx=1
xqwide3 pcore qbase qemit gnd npn13G2 Nx=1
xqwide4 pcore qbase qemit gnd npn13G2 Nx=1
xqwide5 pcore qbase qemit gnd npn13G2 Nx=1
xqwide6 pcore qbase qemit gnd npn13G2 Nx=1
xqwide7 pcore qbase qemit gnd npn13G2 Nx=1
xqwide8 pcore qbase qemit gnd npn13G2 Nx=1
xrptat qemit gnd gnd rppd w=2u l=4.95u b=0
xmpcore pcore pcore vcc vcc sg13_hv_pmos w=40u l=2u ng=1 m=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u
xmpunit qbase pcore vcc vcc sg13_hv_pmos w=40u l=2u ng=1 m=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u

* start-up
* the core also holds a state of a few nA, where the hbt beta is too low for the loop to regenerate,
* so pcore is pulled down until a copy of the core current lifts sense past the skewed inverter
xmpsense sense pcore vcc vcc sg13_hv_pmos w=40u l=2u ng=1 m=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u
xrsense sense gnd gnd rppd w=1u l=36u b=0
xminvp kick sense vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminvn kick sense gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmstart pcore kick gnd gnd sg13_hv_nmos w=1u l=1u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* iref share, on hv devices because iref sits near 1 V
xmiref iref iref gnd gnd sg13_hv_nmos w=10u l=1u ng=1 m=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmicopy prefd iref gnd gnd sg13_hv_nmos w=3u l=1u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmprefd prefd prefd vcc vcc sg13_hv_pmos w=40u l=2u ng=1 m=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u

* lv reference, 30 uA of iref and three times the core current
xmpreflv lvref prefd vcc vcc sg13_hv_pmos w=40u l=2u ng=1 m=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u
xmptatlv lvref pcore vcc vcc sg13_hv_pmos w=40u l=2u ng=1 m=3 ad=13.6p as=13.6p pd=80.68u ps=80.68u
xmlv lvref lvref gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=3 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xrvbn lvref vbn gnd rppd w=1u l=4u b=0
xcvbn vbn gnd cap_cmim w=20u l=20u

* hv reference, same sum
xmprefhv vbnh prefd vcc vcc sg13_hv_pmos w=40u l=2u ng=1 m=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u
xmptathv vbnh pcore vcc vcc sg13_hv_pmos w=40u l=2u ng=1 m=3 ad=13.6p as=13.6p pd=80.68u ps=80.68u
xmhv vbnh vbnh gnd gnd sg13_hv_nmos w=10u l=1u ng=1 m=3 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xcvbnh vbnh gnd cap_cmim w=20u l=20u

* cascode base, one load drop below vcc
xrcas vcc vcas gnd rppd w=2u l=3u b=0
xmcas vcas vbnh gnd gnd sg13_hv_nmos w=10u l=1u ng=1 m=3 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xccas vcas vcc cap_cmim w=30u l=30u

.ends bias
