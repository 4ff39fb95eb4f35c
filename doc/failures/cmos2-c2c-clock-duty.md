# c2c: clock converter lost its edges at ss_hot

In benches/tree.sp at ss_hot the clock converter gave no usable ck25. A unit bench of one clock and one data converter with their real loads showed that the output rose 250 ps and fell 387 ps after the input crossing, so the low phase of the 2.5 GHz clock shrank until ck25 stopped falling below 0.5 V. The data converter still worked because its runs are longer.

The diode loads under the hv PMOS pair swung only from 0.61 to 1.06 V at ss_hot, so the push-pull NMOS (xm15) never turned off and the push-pull node rose slowly against it. The following inverters had a P to N ratio of 2, which is too weak at ss_hot, and each stage added to the rise and fall difference.

The cross-coupled NMOS was raised from 0.5 to 0.75 of the diode width for more swing on dp and dn, the PMOS mirror diode was made 0.6 of its mirror, and the output inverters were given a P to N ratio of 2.5 to 3 with the middle stage widened to 3 um. In the unit bench at ss_hot the clock converter now rises in 316 ps and falls in 329 ps with full swing, and at tt both delays are 272 ps. The vcc current is unchanged.
