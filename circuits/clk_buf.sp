.subckt clk_buf ckp ckn clkp clkn vbn vbnh vcc gnd

* input termination, 50 ohm a side to a decoupled tap near vcc - 0.7 V
xrtp ckp tap gnd rppd w=8u l=1.27u b=0
xrtn ckn tap gnd rppd w=8u l=1.27u b=0
xrdu vcc tap gnd rhigh w=1u l=4u b=0
xrdl tap gnd gnd rhigh w=1u l=11u b=0
xctap tap gnd cap_cmim w=20u l=20u

* stage 1, 2 mA
* The shared 100 ohm drops the stage-1 high level by 0.2 V, so that stage 2 keeps its Vbc under 0.3 V at full swing.
xrc1 vcc s1c gnd rppd w=4u l=1.27u b=0
xr1p s1c s1p gnd rppd w=4u l=2.04u b=0
xr1n s1c s1n gnd rppd w=4u l=2.04u b=0
xq1p s1n ckp e1 gnd npn13G2 Nx=1
xq1n s1p ckn e1 gnd npn13G2 Nx=1
xm1 e1 vbnh gnd gnd sg13_hv_nmos w=10u l=1u ng=1 m=20 ad=3.4p as=3.4p pd=20.68u ps=20.68u
Cws1p s1p gnd 3f
Cws1n s1n gnd 3f

* stage 2, 3 mA into 120 ohm
xr2p vcc s2p gnd rppd w=4u l=1.58u b=0
xr2n vcc s2n gnd rppd w=4u l=1.58u b=0
xq2p s2n s1p e2 gnd npn13G2 Nx=1
xq2n s2p s1n e2 gnd npn13G2 Nx=1
xm2 e2 vbnh gnd gnd sg13_hv_nmos w=10u l=1u ng=1 m=30 ad=3.4p as=3.4p pd=20.68u ps=20.68u
Cws2p s2p gnd 3f
Cws2n s2n gnd 3f

* output followers, 3 mA a side
xqfp vcc s2p clkp gnd npn13G2 Nx=1
xqfn vcc s2n clkn gnd npn13G2 Nx=1
xmfp clkp vbnh gnd gnd sg13_hv_nmos w=10u l=1u ng=1 m=30 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmfn clkn vbnh gnd gnd sg13_hv_nmos w=10u l=1u ng=1 m=30 ad=3.4p as=3.4p pd=20.68u ps=20.68u

.ends clk_buf
