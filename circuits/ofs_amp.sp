.subckt ofs_amp inp inn ctlp ctln loop_en vbn vcc vdd gnd

* input low-pass, about 5 MHz with the pair gates
xrlpp inp fp gnd rhigh w=0.5u l=12.3u
xrlpn inn fn gnd rhigh w=0.5u l=12.3u
xclpp fp gnd cap_cmim w=14u l=14u
xclpn fn gnd cap_cmim w=14u l=14u

* input pair, 280 um2 a side to hold the offset near 0.6 mV sigma
* inp drives the output side, so a positive chain offset pulls ctlp down
xm1 ctlp fp src gnd sg13_hv_nmos w=10u l=4u ng=1 m=7 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm2 mir fn src gnd sg13_hv_nmos w=10u l=4u ng=1 m=7 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* mirror load, long devices keep their share of the offset small
xm3 mir mir vcc vcc sg13_hv_pmos w=6u l=6u ng=1 m=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm4 ctlp mir vcc vcc sg13_hv_pmos w=6u l=6u ng=1 m=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* tail, 2.7 uA, cut off while the loop is held
xm5 src vbn ten gnd sg13_lv_nmos w=1u l=4u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm6 ten loop_en gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* integrator
xcint ctlp gnd cap_cmim w=52u l=52u

* clamp about 0.55 V above ctln, beyond full steering
* ctlp at vcc would lift the sum_pair and win_cmp tails to 1.3 V at ff_cold, the lv limit
xmclamp gnd ctap ctlp vcc sg13_hv_pmos w=1u l=0.45u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reference at 0.64 vcc for ctln, clamp tap at 0.54 vcc
xrreft vcc ctln gnd rhigh w=0.5u l=55.5u
xrrefm ctln ctap gnd rhigh w=0.5u l=15.4u
xrrefb ctap gnd gnd rhigh w=0.5u l=83.4u
xcref ctln gnd cap_cmim w=26u l=26u

* hold switch, its gate taken to vcc while the loop runs
* a gate at vdd would leave the pmos conducting once ctlp rises above about 1.8 V
xmhold ctlp hold ctln vcc sg13_hv_pmos w=1u l=0.45u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmenn enb loop_en gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmenp enb loop_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpull hold enb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrpull vcc hold gnd rhigh w=0.5u l=154u

.ends ofs_amp
