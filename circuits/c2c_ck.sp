.subckt c2c_ck inp inn out vbn vbnh vcc vdd gnd
* clock converter: c2c's input stages with a duty restorer ahead of its output buffer. Without it the
* mismatch of the near-latching loads moved ck25's high phase from 117 to 296 ps at ss_hot against the
* trees' 160 to 245 ps (design note on the clock converter's duty under mismatch)

* level shift
* an hbt pair cannot reach the 1.2 v domain (its collector would sit 1 v under its base), so the
* input is moved down two base-emitter drops and steered by an hv pmos pair into lv loads on ground
xq1 vcc inp fp gnd npn13G2 Nx=1
xq2 vcc inn fn gnd npn13G2 Nx=1
xq3 fp fp gp gnd npn13G2 Nx=1
xq4 fn fn gn gnd npn13G2 Nx=1
xm1 gp vbnh gnd gnd sg13_hv_nmos w=10u l=1u ng=1 m=3 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm2 gn vbnh gnd gnd sg13_hv_nmos w=10u l=1u ng=1 m=3 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* tail 300 ua
xm3 pb vbnh gnd gnd sg13_hv_nmos w=10u l=1u ng=1 m=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm4 pb pb vcc vcc sg13_hv_pmos w=20u l=1u ng=2 m=1 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xm5 tail pb vcc vcc sg13_hv_pmos w=20u l=1u ng=2 m=3 ad=3.8p as=6.8p pd=20.76u ps=41.36u

* pmos pair
* the pair is hv because its drains sit near 0.6 v while its sources reach 1.9 v
xm6 dn gp tail tail sg13_hv_pmos w=20u l=0.45u ng=4 m=1 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm7 dp gn tail tail sg13_hv_pmos w=20u l=0.45u ng=4 m=1 ad=3.8p as=5.3p pd=21.52u ps=32.12u

* diode loads
* the cross-coupled pair cancels three quarters of the diode conductance for more swing on dp and dn,
* and stays short of latching
xm8 dp dp gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm9 dn dn gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm10 dp dn gnd gnd sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xm11 dn dp gnd gnd sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u

* push-pull mirrors
* the pmos diode is 0.6 of its mirror to even out the rise and fall delays
xm12 pu dn gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm13 pu pu vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xm14 x pu vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm15 x dp gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* duty restorer
* x reaches the buffer through a capacitor, so the load and level-shift offsets that set x's dc level no
* longer set the decision point. rfb closes a dc loop from out (three inversions, so negative) that holds
* out's mean at the first inverter's threshold: a longer high phase at out pulls y down and shortens it.
* Taken from out, the loop also corrects the buffer's own skew. 0.5 by 5 um of rhigh (about 14 kohm) with
* the 6 by 6 um mim: with the clock starting at 0.4 ns, ck25's high phase was within 3 ps of its final value
* by 2.7 ns at the four corners; 15 um of rhigh took to 6.3 ns, and the loop taken from xb left 14 ps of
* spread over mismatch at ss_hot
xcac x y cap_cmim w=6u l=6u
xrfb out y gnd rhigh w=0.5u l=5u b=0

* output buffer
* as c2c's, three stages for the four trees' load
xm16 xb y gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm17 xb y vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm18 xd xb gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm19 xd xb vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4 m=1 ad=1.71p as=2.385p pd=10.52u ps=15.62u
* about 13 fF on xd brings the clock's delay back to the data converters', which the restorer had made
* up to 19 ps faster at ff_cold
xcxd xd gnd cap_cmim w=3u l=3u
xm20 out xd gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm21 out xd vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 m=1 ad=3.8p as=4.55p pd=23.04u ps=28.64u

.ends
