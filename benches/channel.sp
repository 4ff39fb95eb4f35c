* package trace and pad plate

.subckt channel_half in out
r0 in n1 0.05
l0 n1 n2 44.5p
r1 n2 n3 0.388
l1 n2 n3 123.5p
r2 n3 n4 0.141
l2 n3 n4 11.23p
r3 n4 n5 0.705
l3 n4 n5 14.02p
r4 n5 n6 0.936
l4 n5 n6 4.66p
r5 n6 out 3.757
l5 n6 out 4.67p
.ends channel_half

.subckt channel_shunt node
c0 node 0 60f
rd1 node d1 82.6k
cd1 d1 0 1.93f
rd2 node d2 30.5k
cd2 d2 0 1.05f
rd3 node d3 4.81k
cd3 d3 0 1.32f
rd4 node d4 899
cd4 d4 0 1.42f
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

* the ladder carries the loss and 57 ps, the ideal line the rest of the delay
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
