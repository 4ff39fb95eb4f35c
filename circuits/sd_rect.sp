.subckt sd_rect inp inn sig ref vbn vcc gnd

* taps on the stage-2 collectors
cw_inp inp gnd 3f
cw_inn inn gnd 3f
xqfp1 vcc inp fp gnd npn13G2 Nx=1
xqfp2 vcc inp fp gnd npn13G2 Nx=1
xqfn1 vcc inn fn gnd npn13G2 Nx=1
xqfn2 vcc inn fn gnd npn13G2 Nx=1
xrfp fp gnd gnd rppd w=1u l=31u b=0
xrfn fn gnd gnd rppd w=1u l=31u b=0

* ac coupling into the preamp, about 10 MHz
* The bases take the mean of fp and fn, so they keep the tap common mode but no chain offset.
xccip fp bp cap_cmim w=16u l=16u
xccin fn bn cap_cmim w=16u l=16u
xrmp fp cm gnd rhigh w=0.5u l=15u b=0
xrmn fn cm gnd rhigh w=0.5u l=15u b=0
xccm cm gnd cap_cmim w=20u l=20u
xrbp cm bp gnd rhigh w=0.5u l=15u b=0
xrbn cm bn gnd rhigh w=0.5u l=15u b=0
cw_bp bp gnd 2f
cw_bn bn gnd 2f

* preamp, four instances a side, gain set by the load to degeneration ratio
* Low values of both hold the full-input swing to 0.55 V (tt), which keeps the conducting side's vbc under 0.3 V
* at ss_hot. xrtop lowers both loads by 0.27 V so that the cut-off side stays under vce 1.6 V at ss_cold.
xqap1 pap bp eap gnd npn13G2 Nx=1
xqap2 pap bp eap gnd npn13G2 Nx=1
xqap3 pap bp eap gnd npn13G2 Nx=1
xqap4 pap bp eap gnd npn13G2 Nx=1
xqan1 pan bn ean gnd npn13G2 Nx=1
xqan2 pan bn ean gnd npn13G2 Nx=1
xqan3 pan bn ean gnd npn13G2 Nx=1
xqan4 pan bn ean gnd npn13G2 Nx=1
xreap eap tail gnd rppd w=8u l=1u b=0
xrean ean tail gnd rppd w=8u l=1u b=0
xmtail tail vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=6 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xrtop vcc top gnd rppd w=4u l=6.5u b=0
xrlp top pap gnd rppd w=2u l=6.48u b=0
xrln top pan gnd rppd w=2u l=6.48u b=0
cw_pap pap gnd 2f
cw_pan pan gnd 2f

* dc block, so that the preamp's own offset can never look like signal
xccp pap rp cap_cmim w=12u l=12u
xccn pan rn cap_cmim w=12u l=12u

* rectifier base bias, 0.88 vcc
xrbtop vcc vb gnd rhigh w=0.5u l=10u b=0
xrbbot vb gnd gnd rhigh w=0.5u l=74.3u b=0
xcvb vb gnd cap_cmim w=20u l=20u
xrrp vb rp gnd rhigh w=0.5u l=6.66u b=0
xrrn vb rn gnd rhigh w=0.5u l=6.66u b=0

* full-wave rectifier, four instances a side
xqr1 vcc rp rect gnd npn13G2 Nx=1
xqr2 vcc rp rect gnd npn13G2 Nx=1
xqr3 vcc rp rect gnd npn13G2 Nx=1
xqr4 vcc rp rect gnd npn13G2 Nx=1
xqr5 vcc rn rect gnd npn13G2 Nx=1
xqr6 vcc rn rect gnd npn13G2 Nx=1
xqr7 vcc rn rect gnd npn13G2 Nx=1
xqr8 vcc rn rect gnd npn13G2 Nx=1
xrrect rect gnd gnd rppd w=1u l=13.75u b=0
cw_rect rect gnd 2f

* replica at the rectifier's current density, its bias resistors matched to the rectifier's
xrrb1 vb rr gnd rhigh w=0.5u l=6.66u b=0
xrrb2 vb rr gnd rhigh w=0.5u l=6.66u b=0
xcrr rr gnd cap_cmim w=12u l=12u
xqq1 vcc rr repl gnd npn13G2 Nx=1
xqq2 vcc rr repl gnd npn13G2 Nx=1
xqq3 vcc rr repl gnd npn13G2 Nx=1
xqq4 vcc rr repl gnd npn13G2 Nx=1
xqq5 vcc rr repl gnd npn13G2 Nx=1
xqq6 vcc rr repl gnd npn13G2 Nx=1
xqq7 vcc rr repl gnd npn13G2 Nx=1
xqq8 vcc rr repl gnd npn13G2 Nx=1
xrrepl repl gnd gnd rppd w=1u l=13.75u b=0

* filters, 3 ns
* A falling level discharges the filter through the rectifier load too, so that load is kept below the filter
* resistor to settle in about 5 ns.
xrfs rect sig gnd rppd w=1u l=22.8u b=0
xcfs sig gnd cap_cmim w=18.4u l=18.4u
xrfr repl ref gnd rppd w=1u l=22.8u b=0
xcfr ref gnd cap_cmim w=18.4u l=18.4u

* release threshold, a current from vcc lifting ref across the filter resistor, less a vbn copy
* The difference falls by about a third from -20 to 95 C, because stage 2's signal and the rectifier's conversion
* are lowest when hot, most of all with bcs resistors. The rhigh keeps the lv copy's drain under 1.2 V, and its
* 4 um length holds the copy's current as that drain moves over the corners.
xrth vcc ref gnd rppd w=0.5u l=136u b=0
xmthr thr vbn gnd gnd sg13_lv_nmos w=2.8u l=4u ng=1 m=1 ad=0.952p as=0.952p pd=6.28u ps=6.28u
xrthr ref thr gnd rhigh w=0.5u l=30u b=0
cw_sig sig gnd 5f
cw_ref ref gnd 5f

.ends sd_rect
