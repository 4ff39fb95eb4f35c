* package trace and pad plate
* written by benches/channel_ladder.py; edit the script, not this file
* 20 sections, 2 ohm at dc, skin term fitted for 3 dB at 5 GHz, tan delta 0.02

.subckt channel_half in out
r0 in n1 0.05
l0 n1 n2 58.75p
r1 n2 n3 0.2452
l1 n2 n3 312.3p
r2 n3 n4 0.03636
l2 n3 n4 11.57p
r3 n4 n5 0.5022
l3 n4 n5 39.97p
r4 n5 n6 0.6478
l4 n5 n6 12.89p
r5 n6 n7 1.189
l5 n6 n7 5.913p
r6 n7 out 6.786
l6 n7 out 8.437p
.ends channel_half

.subckt channel_shunt node
c0 node 0 47f
rd1 node d1 503.5k
cd1 d1 0 1.581f
rd2 node d2 217.9k
cd2 d2 0 0.7303f
rd3 node d3 29.44k
cd3 d3 0 1.081f
rd4 node d4 7.488k
cd4 d4 0 0.8502f
rd5 node d5 925.2
cd5 d5 0 1.376f
.ends channel_shunt

.subckt channel_section in out
xa in mid channel_half
xc mid channel_shunt
xb mid out channel_half
.ends channel_section

.subckt channel_line in out
x1 in s1 channel_section
x2 s1 s2 channel_section
x3 s2 s3 channel_section
x4 s3 s4 channel_section
x5 s4 s5 channel_section
x6 s5 s6 channel_section
x7 s6 s7 channel_section
x8 s7 s8 channel_section
x9 s8 s9 channel_section
x10 s9 s10 channel_section
x11 s10 s11 channel_section
x12 s11 s12 channel_section
x13 s12 s13 channel_section
x14 s13 s14 channel_section
x15 s14 s15 channel_section
x16 s15 s16 channel_section
x17 s16 s17 channel_section
x18 s17 s18 channel_section
x19 s18 s19 channel_section
x20 s19 s20 channel_section

* the ladder carries the loss and 47 ps, the ideal line the rest of the delay
tdelay s20 0 out 0 z0=50 td=25p rel=10
.ends channel_line

.subckt channel inp inn outp outn
xp inp outp channel_line
xn inn outn channel_line
.ends channel

* plate only, the esd diodes add 46 fF at 1.5 V
.subckt padcap pad gnd
cplate pad gnd 154f
.ends padcap
