.subckt sd_cmp sig ref sd_raw vbn vcc vdd gnd

* input pair, eight instances a side for matching
xqs1 cs sig es gnd npn13G2 Nx=1
xqs2 cs sig es gnd npn13G2 Nx=1
xqs3 cs sig es gnd npn13G2 Nx=1
xqs4 cs sig es gnd npn13G2 Nx=1
xqs5 cs sig es gnd npn13G2 Nx=1
xqs6 cs sig es gnd npn13G2 Nx=1
xqs7 cs sig es gnd npn13G2 Nx=1
xqs8 cs sig es gnd npn13G2 Nx=1
xqr1 cr ref er gnd npn13G2 Nx=1
xqr2 cr ref er gnd npn13G2 Nx=1
xqr3 cr ref er gnd npn13G2 Nx=1
xqr4 cr ref er gnd npn13G2 Nx=1
xqr5 cr ref er gnd npn13G2 Nx=1
xqr6 cr ref er gnd npn13G2 Nx=1
xqr7 cr ref er gnd npn13G2 Nx=1
xqr8 cr ref er gnd npn13G2 Nx=1
xres es tail gnd rppd w=2u l=3.6u b=0
xrer er tail gnd rppd w=2u l=3.6u b=0
xmtail tail vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* hv pmos loads, copied down into the 1.2 V domain
xmpls cs cs vcc vcc sg13_hv_pmos w=20u l=1u ng=1 m=4 ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmpcs ds cs vcc vcc sg13_hv_pmos w=20u l=1u ng=1 m=4 ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmplr cr cr vcc vcc sg13_hv_pmos w=20u l=1u ng=1 m=4 ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmpcr dr cr vcc vcc sg13_hv_pmos w=20u l=1u ng=1 m=4 ad=6.8p as=6.8p pd=40.68u ps=40.68u

* current comparison at out, sig side sources and ref side sinks
xmnds ds ds gnd gnd sg13_lv_nmos w=10u l=2u ng=1 m=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmnms ms ds gnd gnd sg13_lv_nmos w=10u l=2u ng=1 m=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmpms ms ms vdd vdd sg13_lv_pmos w=20u l=1u ng=1 m=2 ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmpout out ms vdd vdd sg13_lv_pmos w=20u l=1u ng=1 m=2 ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmndr dr dr gnd gnd sg13_lv_nmos w=10u l=2u ng=1 m=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmnout out dr gnd gnd sg13_lv_nmos w=10u l=2u ng=1 m=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* hysteresis, on while released
* A resistor sets the current from the inverter's threshold at out. A vbn copy would grow with temperature and
* push the hot assert level up, where the rectified level is already lowest.
xmsw out quiet hys gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrhys hys gnd gnd rppd w=1u l=68u b=0

* output inverters
xmpi1 quiet out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmni1 quiet out gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpi2 sd_raw quiet vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmni2 sd_raw quiet gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cw_out out gnd 2f

.ends sd_cmp
