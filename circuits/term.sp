.subckt term inp inn vcc gnd

* 50 ohm a side, wide to keep the contact share and mismatch small
xrp inp tap gnd rppd w=10u l=1.66u b=0
xrn inn tap gnd rppd w=10u l=1.66u b=0

* tap at 4/7 vcc from seven equal units, 125 uA
* The tap sits below the follower level so that stage 1's conducting pair keeps vbc under 0.3 V at full input.
xrtop1 vcc top1 gnd rppd w=2u l=21.86u b=0
xrtop2 top1 top2 gnd rppd w=2u l=21.86u b=0
xrtop3 top2 tap gnd rppd w=2u l=21.86u b=0
xrbot1 tap bot1 gnd rppd w=2u l=21.86u b=0
xrbot2 bot1 bot2 gnd rppd w=2u l=21.86u b=0
xrbot3 bot2 bot3 gnd rppd w=2u l=21.86u b=0
xrbot4 bot3 gnd gnd rppd w=2u l=21.86u b=0

* tap decoupling, 5.4 pF
xct1 tap gnd cap_cmim w=30u l=30u
xct2 tap gnd cap_cmim w=30u l=30u
xct3 tap gnd cap_cmim w=30u l=30u
xct4 tap gnd cap_cmim w=30u l=30u

.ends term
