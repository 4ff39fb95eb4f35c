.subckt c2c_ck inp inn out vbn vbnh vcc vdd gnd

* level shift
* an hbt pair cannot reach the 1.2 v domain (its collector would sit 1 v under its base), so the
* input is moved down two base-emitter drops and steered by an hv pmos pair into loads on ground
* Self-heating is off on these four (selft=0), because their thermal node stops transients at ss_hot with a
* time step too small. Each follower dissipates 193 to 309 uW and each diode 189 to 243 uW over the corners, a
* static rise of 2.1 to 3.5 K that both sides share. The part that follows the data is the follower's vce moving
* with the input swing, 35 to 66 uW or 0.4 to 0.75 K, under 1.5 mV of vbe with a 4.9 ns time constant.
xq1 vcc inp fp gnd npn13G2 Nx=1 selft=0
xq2 vcc inn fn gnd npn13G2 Nx=1 selft=0
xq3 fp fp gp gnd npn13G2 Nx=1 selft=0
xq4 fn fn gn gnd npn13G2 Nx=1 selft=0
xm1 gp vbnh gnd gnd sg13_hv_nmos w=10u l=1u ng=1 m=3 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm2 gn vbnh gnd gnd sg13_hv_nmos w=10u l=1u ng=1 m=3 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* tail 300 ua
xm3 pb vbnh gnd gnd sg13_hv_nmos w=10u l=1u ng=1 m=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm4 pb pb vcc vcc sg13_hv_pmos w=20u l=1u ng=2 m=1 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xm5 tail pb vcc vcc sg13_hv_pmos w=20u l=1u ng=2 m=3 ad=3.8p as=6.8p pd=20.76u ps=41.36u

* pmos pair
* the pair is hv because its drains sit near 0.7 v while its sources reach 1.8 v
xm6 dn gp tail tail sg13_hv_pmos w=20u l=0.45u ng=4 m=1 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xm7 dp gn tail tail sg13_hv_pmos w=20u l=0.45u ng=4 m=1 ad=3.8p as=5.3p pd=21.52u ps=32.12u

* loads
* Resistors replace the mos diodes and their cross-coupled pair, whose mismatch set the duty. rhigh is used for
* its -2300 ppm/K, which offsets the bias core's rising tail current, so dp and dn stay where the push-pull nmos
* turns on from ss_cold to ss_hot. No length of rppd served both ends.
xr1 dp gnd gnd rhigh w=3u l=10.4u b=0
xr2 dn gnd gnd rhigh w=3u l=10.4u b=0

* push-pull mirrors
* the pmos diode is 0.6 of its mirror to even out the rise and fall delays
xm12 pu dn gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm13 pu pu vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xm14 x pu vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm15 x dp gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* output buffer
* as c2c's, so that the clock and data delays track over the corners
xm16 xb x gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm17 xb x vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm18 xd xb gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm19 xd xb vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4 m=1 ad=1.71p as=2.385p pd=10.52u ps=15.62u
xm20 out xd gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm21 out xd vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 m=1 ad=3.8p as=4.55p pd=23.04u ps=28.64u

.ends
